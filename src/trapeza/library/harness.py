# SPDX-License-Identifier: Apache-2.0
"""Verification wrappers: a cell between tap cells, and an abutment array.

Both carry the row's four met2 power-clock tracks and a via1 from each cell's PC riser to
its phase track, as the tiler will place them, so the phase hookup is checked too.
"""
from __future__ import annotations

from ..tech.geom import Cell
from ..tech.rules import Rules
from ..tech.template import Template


def pc_tracks(c: Cell, R: Rules, T: Template, rows: int) -> None:
    """The four met2 phase tracks across every row of wrapper/tile c (rows alternate MX)."""
    for r in range(rows):
        for ph in range(len(T.pc_tracks)):
            y = _row_y(T, r, T.pc_track_y(ph))
            c.box("metal2", c.width // 2, y, c.width, T.pc_track_w)


def _row_y(T: Template, row: int, y: int) -> int:
    """Row r's local y -> wrapper y; odd rows are flipped (MX) and share the rail below."""
    return row * T.height + (T.height - y if row % 2 else y)


def pc_via(c: Cell, R: Rules, T: Template, x: int, row: int, phase: int) -> None:
    """A via1 where a cell's PC riser (at wrapper x) crosses phase track `phase`."""
    size = R["via.size"] + 2 * R["m1.enclose_via"]   # Magic draws via1 with its metal cover
    c.box("via1", x, _row_y(T, row, T.pc_track_y(phase)), size, size)


def place_row(c: Cell, R: Rules, T: Template, cells: list[tuple], row: int,
              phase: int = 0, names: list[str] | None = None) -> None:
    """Abut `cells` [(cell, 'N' or 'MY'[, phase])] left to right in row `row`; a cell with a
    PC riser gets its via1 on its own phase track, or on `phase`."""
    x = 0
    for k, item in enumerate(cells):
        cell, orient = item[0], item[1]
        ph = item[2] if len(item) > 2 and item[2] is not None else phase
        if row % 2:
            orient = {"N": "MX", "MY": "R180"}[orient]
        c.place(cell, names[k] if names else f"r{row}c{k}", x, row * T.height, orient)
        if "pc_x" in cell.props:
            px = cell.props["pc_x"]
            if orient in ("MY", "R180"):
                px = cell.width - px
            pc_via(c, R, T, x + px, row, ph)
        x += cell.width


def between_taps(cell: Cell, tap: Cell, R: Rules, T: Template) -> Cell:
    w = Cell(f"{cell.name}__taps", 2 * tap.width + cell.width, T.height)
    place_row(w, R, T, [(tap, "N"), (cell, "N"), (tap, "N")], 0)
    pc_tracks(w, R, T, 1)
    return w


def abutment_array(cell: Cell, tap: Cell, R: Rules, T: Template) -> Cell:
    """Two rows sharing the VPWR rail (the upper one flipped), each
    tap | cell | cell mirrored left-right | tap."""
    row = [(tap, "N"), (cell, "N"), (cell, "MY"), (tap, "N")]
    w = Cell(f"{cell.name}__array", 2 * tap.width + 2 * cell.width, 2 * T.height)
    for r in range(2):
        place_row(w, R, T, row, r, phase=r)
    pc_tracks(w, R, T, 2)
    return w
