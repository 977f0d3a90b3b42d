# SPDX-License-Identifier: Apache-2.0
"""The tiler: places a macro plan in rows of abutting cells, one row per CRC slice.

Row r holds slice r's polynomial-unit gates, then its four slice gates in phase order.
Taps go at both row ends and wherever the next cell would end farther than the latch-up
distance from the last tap; rows are filled on the right to a common width so the rails
and the four met2 phase tracks run unbroken. Odd rows are flipped (MX) and share a rail.

Each distinct row is written once as a tile .mag (placed cell instances, the row's phase
tracks and one via1 per cell onto its phase track); the macro's top .mag places the tiles.
"""
from __future__ import annotations

import hashlib
from dataclasses import dataclass
from pathlib import Path

from ..library import harness
from ..library.cells import CELLS, LIB, TAP
from ..tech.geom import Cell
from .plan import Plan
from ..tech.rules import Rules
from ..tech.template import Template
from ..formats.mag import write_mag

LATCHUP = 15000   # nm, LU.2/LU.3: any diffusion within 15 um of a tap in its row
FILLS = (4, 2, 1)


@dataclass(frozen=True)
class Placed:
    name: str        # instance name (plan instance, or tap/fill name)
    cell: str
    x: int           # nm, lower-left of the placed box
    row: int
    phase: int | None


def rows_of(pl: Plan) -> list[list]:
    rows: dict[int, list] = {}
    for i in pl.insts:
        rows.setdefault(i.row, []).append(i)
    order = lambda i: (0 if i.gate.startswith("p") else 1, i.phase)  # noqa: E731
    return [sorted(rows[r], key=order) for r in sorted(rows)]


GAP_SITES = 2   # fill between logic cells: pin access for the router (li1 pins, crowded met1)


def place(pl: Plan, R: Rules, T: Template, sizing: dict,
          gap_sites: int = GAP_SITES) -> tuple[list[Placed], int]:
    """Returns the placement and the row width (nm)."""
    width = {c: CELLS[c].build(R, T, sizing).width for c in {i.cell for i in pl.insts}}
    tap_w = CELLS[TAP].build(R, T, sizing).width
    placed, row_w = [], []
    for r, insts in enumerate(rows_of(pl)):
        x, last_tap, k = 0, 0, 0

        def tap():
            nonlocal x, last_tap, k
            placed.append(Placed(f"tap_r{r}_{k}", TAP, x, r, None))
            last_tap = x + tap_w // 2
            x += tap_w
            k += 1
        tap()
        for i in insts:
            gap = gap_sites * T.site_w if placed[-1].cell != TAP else 0
            if x + gap + width[i.cell] - last_tap > LATCHUP:
                tap()
                gap = 0
            if gap:
                placed.append(Placed(f"gap_r{r}_{x}", f"{LIB}__fill_{gap_sites}", x, r, None))
                x += gap
            placed.append(Placed(i.name, i.cell, x, r, i.pc))
            x += width[i.cell]
        tap()
        row_w.append(x)
    full = max(row_w)
    for r, w in enumerate(row_w):   # fill each row to the common width, before its last tap
        gap = full - w
        if not gap:
            continue
        last = max((p for p in placed if p.row == r), key=lambda p: p.x)
        placed.remove(last)
        x = last.x
        for s in FILLS:
            while gap >= s * T.site_w:
                placed.append(Placed(f"fill_r{r}_{x}", f"{LIB}__fill_{s}", x, r, None))
                x += s * T.site_w
                gap -= s * T.site_w
        placed.append(Placed(last.name, last.cell, x, r, None))
    placed.sort(key=lambda p: (p.row, p.x))
    return placed, full


def _row_key(row: list) -> str:
    """Rows with the same cells on the same phases share one tile."""
    return hashlib.sha1(repr([(p.cell, p.phase) for p in row]).encode()).hexdigest()[:8]


def tile_paths(placed: list) -> dict[str, str]:
    """Each placed instance's path in the cell of tiles, 'row<r>/<name>': a shared tile
    keeps the instance names of the first row that made it."""
    first: dict[str, list] = {}
    out = {}
    for r in sorted({p.row for p in placed}):
        row = [p for p in placed if p.row == r]
        names = first.setdefault(_row_key(row), [p.name for p in row])
        out.update({p.name: f"row{r}/{n}" for p, n in zip(row, names)})
    return out


def tiles_cell(pl: Plan, R: Rules, T: Template, sizing: dict, placed: list, full: int,
               lib: dict | None = None) -> tuple[Cell, dict]:
    """The cell of tiles: one tile per distinct row (placed cells, the row's phase tracks,
    one via1 per cell onto its phase track), placed row over row (odd rows MX)."""
    lib = dict(lib or {})
    for p in placed:
        if p.cell not in lib:
            lib[p.cell] = CELLS[p.cell].build(R, T, sizing)
    tiles: dict[str, Cell] = {}
    rows = max(p.row for p in placed) + 1
    top = Cell(pl.name + "_tiles", full, T.height * rows)
    for r in range(rows):
        row = [p for p in placed if p.row == r]
        name = f"{pl.name}_tile_{_row_key(row)}"
        if name not in tiles:
            t = Cell(name, full, T.height)
            harness.place_row(t, R, T, [(lib[p.cell], "N", p.phase) for p in row], 0,
                              names=[p.name for p in row])
            harness.pc_tracks(t, R, T, 1)
            tiles[name] = t
        top.place(tiles[name], f"row{r}", 0, r * T.height, "MX" if r % 2 else "N")
    return top, tiles


def write_tiles(pl: Plan, R: Rules, T: Template, sizing: dict, out: Path) -> tuple[Cell, list]:
    """Tile .mag per distinct row and the macro's top .mag of tiles (no signal routing).
    Returns (top cell, placement)."""
    placed, full = place(pl, R, T, sizing)
    top, _ = tiles_cell(pl, R, T, sizing, placed, full)
    write_mag(top, out)
    return top, placed
