# SPDX-License-Identifier: Apache-2.0
"""The cell registry: one entry per library cell. Tests sweep over it, so a new cell
needs no new test code: add a CellSpec here and a sizing entry in sizing/*.toml."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from functools import partial
from typing import Callable

from .. import TrapezaError, circuits
from ..geom import Cell
from ..tech.rules import Rules
from ..template import Template
from . import pfal, tap

LIB = "trapeza_pfal"


@dataclass(frozen=True)
class CellSpec:
    name: str                      # full cell name, e.g. trapeza_pfal__buf_1
    layout: Callable[..., Cell]    # (name, rules, template, size) -> Cell
    circuit: Callable[..., circuits.Circuit]  # (name, size) -> Circuit
    sizing: str | None             # key in the sizing table, or None
    kind: str                      # "logic" | "template"
    # Logic function of the true output rail, in Verilog operator syntax over the true input
    # rails (~ & | ^ and parentheses), e.g. "(S & B) | (~S & A)". Every logic input X comes
    # with its complement rail X_N and every output Y with Y_N = ~Y (dual rail).
    function: dict = field(default_factory=dict)

    @property
    def inputs(self) -> list[str]:
        """True-rail logic inputs, in order of first appearance."""
        names = []
        for expr in self.function.values():
            for tok in re.findall(r"[A-Z][A-Z0-9]*", expr):
                if tok not in names:
                    names.append(tok)
        return names

    def evaluate(self, values: dict[str, int]) -> dict[str, int]:
        """Outputs (true rails) for 0/1 inputs: ints with ~ are two's complement, so mask."""
        env = {k: int(v) for k, v in values.items()}
        return {out: eval(expr, {"__builtins__": {}}, env) & 1  # noqa: S307 (registry literal)
                for out, expr in self.function.items()}

    def build(self, R: Rules, T: Template, sizing: dict) -> Cell:
        return self.layout(self.name, R, T, self.size(sizing))

    def size(self, sizing: dict) -> dict | None:
        if self.sizing is None:
            return None
        if self.sizing not in sizing:
            raise TrapezaError(f"sizing: no entry [{self.sizing}] for cell {self.name}")
        return sizing[self.sizing]

    def schematic(self, sizing: dict) -> circuits.Circuit:
        return self.circuit(self.name, self.size(sizing))


def _specs() -> list[CellSpec]:
    n = lambda s: f"{LIB}__{s}"  # noqa: E731
    out = [
        CellSpec(n("buf_1"), pfal.pfal_buf, circuits.pfal_buf, "pfal_buf_1", "logic",
                 {"Y": "A"}),
        CellSpec(n("inv_1"), partial(pfal.pfal_buf, invert=True),
                 partial(circuits.pfal_buf, invert=True), "pfal_inv_1", "logic", {"Y": "~A"}),
        CellSpec(n("tap_1"), tap.tap, circuits.no_devices, None, "template"),
        CellSpec(n("decap_4"), partial(tap.decap, sites=4), circuits.decap, "decap_4", "template"),
    ]
    for k in (1, 2, 4):
        out.append(CellSpec(n(f"fill_{k}"), partial(tap.fill, sites=k), circuits.no_devices,
                            None, "template"))
    return out


CELLS: dict[str, CellSpec] = {s.name: s for s in _specs()}
TAP = f"{LIB}__tap_1"


def get(name: str) -> CellSpec:
    if name not in CELLS:
        raise TrapezaError(f"unknown cell {name!r} (known: {', '.join(CELLS)})")
    return CELLS[name]
