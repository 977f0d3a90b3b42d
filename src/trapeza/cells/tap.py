# SPDX-License-Identifier: Apache-2.0
"""Template cells: well tap, fill and decap. No logic; rails and wells as every row cell."""
from __future__ import annotations

from ..geom import Cell
from ..tech.rules import GRID, Rules
from ..template import Template
from .mos import diff_row, li_pad_extension, mcon, poly_pad
from .pfal import _rails_and_wells


def _tap_stack(c: Cell, R: Rules, xc: int, half: int, y_lo: int, y_hi: int, kind: str,
               rail_y: int) -> None:
    """A tap diffusion [xc-half, xc+half] x [y_lo, y_hi] with one licon, li to the rail
    and an mcon on it."""
    s = R["licon.size"]
    diff, cont = ("psubdiff", "psubdiffcont") if kind == "p" else ("nsubdiff", "nsubdiffcont")
    c.add(diff, xc - half, y_lo, xc + half, y_hi)
    yc = (y_lo + y_hi) // 2
    c.box(cont, xc, yc, s, s)
    e = R["li.enclose_licon_1dir"]  # li.5 past the licon on both ends of the column
    c.add("locali", xc - s // 2, min(yc - e, rail_y) - s // 2, xc + s // 2, max(yc + e, rail_y) + s // 2)


def tap(name: str, R: Rules, T: Template, size: dict | None = None) -> Cell:
    """Well tap, one site: an n+ tap in the nwell to VPWR, a p+ tap to VGND."""
    c = Cell(name, T.site_w, T.height)
    xc = T.site_w // 2
    s = R["licon.size"]
    h = s + 2 * R["tap.licon_enclose_1dir"]
    top = T.height - R["diff.space"] // 2      # tap diffusions clear the mirrored row's
    bot = R["diff.space"] // 2
    # as wide as lets a neighbouring tap or cell diffusion (half difftap.3 in from its
    # edge) keep difftap.3; licon.7 asks for enclosure only along the column
    half = xc - R["diff.space"] // 2
    if 2 * half < s:
        raise ValueError(f"{name}: site {T.site_w} nm too narrow for a contacted tap")
    _tap_stack(c, R, xc, half, bot, bot + h, "p", 0)
    _tap_stack(c, R, xc, half, top - h, top, "n", T.height)
    _rails_and_wells(c, R, T)
    # the nwell reaches past both sides so it encloses the n+ tap (difftap.10) even at a
    # row end; neighbours carry nwell over the same span, so it only merges with theirs
    o = R["nwell.enclose_ntap"]
    c.add("nwell", -o, T.nwell_y0, c.width + o, T.height + T.nwell_overhang)
    return c


def fill(name: str, R: Rules, T: Template, size: dict | None = None, sites: int = 1) -> Cell:
    """Fill: rails and nwell only, `sites` wide."""
    c = Cell(name, sites * T.site_w, T.height)
    _rails_and_wells(c, R, T, contacts=False)
    return c


def decap(name: str, R: Rules, T: Template, size: dict, sites: int = 4) -> Cell:
    """Decap: one nfet_01v8, gate to VPWR, source/drain to VGND, `sites` wide."""
    c = Cell(name, sites * T.site_w, T.height)
    s = R["licon.size"]
    wn, ln = size["wn"], size["ln"]
    g2c = R["licon.to_gate"] + s // 2
    xl = (c.width - ln) // 2 // GRID * GRID
    cols = [xl - g2c, xl + ln + g2c]
    if cols[0] - s // 2 - R["diff.enclose_licon_1dir"] < R["diff.space"] // 2:
        raise ValueError(f"{name}: ln = {ln} nm does not fit in {sites} sites")
    y0 = T.ndiff_y0
    ys = diff_row(c, R, "n", y0, wn, [(xl, ln)], cols)
    for xc in cols:
        c.add("locali", xc - s // 2, 0, xc + s // 2, ys[xc][0])
    y_in = T.track_y(T.in_track)
    c.add("poly", xl, y0 + wn, xl + ln, y_in)
    lx0, lx1 = poly_pad(c, R, xl, ln, y_in, "r")
    c.add("locali", lx0, y_in, lx1, T.height)
    _rails_and_wells(c, R, T)
    return c
