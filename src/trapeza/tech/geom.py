# SPDX-License-Identifier: Apache-2.0
"""Rectangles, labels and a cell container, in integer nanometres. Nothing else."""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Rect:
    layer: str  # Magic paint layer name (nwell, ndiff, poly, locali, metal1, ...)
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty rect {self}")


@dataclass(frozen=True)
class Pin:
    name: str
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    direction: str  # input | output | inout
    use: str = "signal"  # signal | power | ground | clock


ORIENTS = ("N", "MX", "MY", "R180")  # MX flips about the x axis (alternate rows), MY left-right


@dataclass(frozen=True)
class Instance:
    """A placed cell; (x, y) is the lower-left corner of its placed bounding box."""
    cell: "Cell"
    name: str
    x: int
    y: int
    orient: str = "N"

    def __post_init__(self):
        if self.orient not in ORIENTS:
            raise ValueError(f"orientation {self.orient!r} is not one of {ORIENTS}")

    def transform(self) -> tuple[int, int, int, int, int, int]:
        """(a, b, c, d, e, f): x' = a x + b y + c, y' = d x + e y + f, in nm."""
        fx = self.orient in ("MY", "R180")
        fy = self.orient in ("MX", "R180")
        return (-1 if fx else 1, 0, self.x + (self.cell.width if fx else 0),
                0, -1 if fy else 1, self.y + (self.cell.height if fy else 0))


@dataclass
class Cell:
    name: str
    width: int
    height: int
    rects: list[Rect] = field(default_factory=list)
    pins: list[Pin] = field(default_factory=list)
    instances: list[Instance] = field(default_factory=list)
    props: dict = field(default_factory=dict)

    def add(self, layer: str, x0: int, y0: int, x1: int, y1: int) -> Rect:
        r = Rect(layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.rects.append(r)
        return r

    def box(self, layer: str, xc: int, yc: int, w: int, h: int) -> Rect:
        """A w x h rect centred on (xc, yc); w and h must be even on the 5 nm grid."""
        return self.add(layer, xc - w // 2, yc - h // 2, xc + w // 2, yc + h // 2)

    def pin(self, name, layer, x0, y0, x1, y1, direction, use="signal") -> Pin:
        p = Pin(name, layer, x0, y0, x1, y1, direction, use)
        self.pins.append(p)
        return p

    def place(self, cell: "Cell", name: str, x: int, y: int, orient: str = "N") -> Instance:
        i = Instance(cell, name, x, y, orient)
        self.instances.append(i)
        return i
