# SPDX-License-Identifier: Apache-2.0
"""Magic .mag writer (magscale 1 2: one Magic unit is 5 nm). The only nm -> Magic conversion."""
from __future__ import annotations

from pathlib import Path

from ..tech.geom import Cell

UNIT = 5  # nm per Magic internal unit under magscale 1 2

# Magic port class/direction strings per our pin use/direction
_USE = {"signal": "signal", "clock": "clock", "power": "power", "ground": "ground"}
_DIR = {"input": "input", "output": "output", "inout": "bidirectional"}


def _u(v: int) -> int:
    if v % UNIT:
        raise ValueError(f"coordinate {v} nm is off the {UNIT} nm grid")
    return v // UNIT


# Layers Magic has no paint type for: it derives them on GDS output (implants from the
# diffusions, npc from poly contacts) and ORs in the cell's MASKHINTS_<layer> property,
# so that is where a drawn implant or npc goes.
MASK_HINTS = {"nsdm": "NSDM", "psdm": "PSDM", "npc": "NPC"}


def mag_text(c: Cell) -> str:
    out = ["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
    by_layer: dict[str, list] = {}
    for r in c.rects:
        by_layer.setdefault(r.layer, []).append(r)
    for layer in sorted(set(by_layer) - set(MASK_HINTS)):
        out.append(f"<< {layer} >>")
        for r in by_layer[layer]:
            out.append(f"rect {_u(r.x0)} {_u(r.y0)} {_u(r.x1)} {_u(r.y1)}")
    for i in c.instances:
        w, h = _u(i.cell.width), _u(i.cell.height)
        out.append(f"use {i.cell.name}  {i.name}")
        out.append("timestamp 0")
        a, b, cx, d, e, f = i.transform()
        out.append(f"transform {a} {b} {_u(cx)} {d} {e} {_u(f)}")
        out.append(f"box 0 0 {w} {h}")
    if c.pins:
        out.append("<< labels >>")
        order = {}
        for p in c.pins:
            n = order.setdefault(p.name, len(order) + 1)
            out.append(f"rlabel {p.layer} s {_u(p.x0)} {_u(p.y0)} {_u(p.x1)} {_u(p.y1)} 0 {p.name}")
            out.append(f"port {n} nsew {_USE[p.use]} {_DIR[p.direction]}")
    out.append("<< properties >>")
    out.append(f"string FIXED_BBOX 0 0 {_u(c.width)} {_u(c.height)}")
    for layer, cif in sorted(MASK_HINTS.items()):
        if layer in by_layer:
            boxes = " ".join(f"{_u(r.x0)} {_u(r.y0)} {_u(r.x1)} {_u(r.y1)}" for r in by_layer[layer])
            out.append(f"string MASKHINTS_{cif} {boxes}")
    for k, v in c.props.get("mag", {}).items():
        out.append(f"string {k} {v}")
    out.append("<< end >>")
    return "\n".join(out) + "\n"


def write_mag(c: Cell, directory: Path) -> Path:
    """Write c (and, first, every cell it places) as <name>.mag in directory."""
    directory.mkdir(parents=True, exist_ok=True)
    for i in c.instances:
        write_mag(i.cell, directory)
    path = directory / f"{c.name}.mag"
    tmp = path.with_suffix(".mag.tmp")
    tmp.write_text(mag_text(c))
    tmp.replace(path)
    return path
