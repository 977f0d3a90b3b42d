# SPDX-License-Identifier: Apache-2.0
"""Template cells: well tap, fill and decap. No logic; rails and wells as every row cell."""
from __future__ import annotations

from ...tech.geom import Cell
from ...tech.rules import GRID, Rules
from ...tech.template import Template
from .mos import diff_row, npc_band, poly_pad, rails_and_wells, tap_implants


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
    """Well tap, one site: an n+ tap in the nwell to VPWR, a p+ tap to VGND, each inside
    its own implant (tap_implants), as tall as licon.7 asks and as low/high as the implant
    spans let it sit."""
    c = Cell(name, T.site_w, T.height)
    xc = T.site_w // 2
    s = R["licon.size"]
    h = s + 2 * R["tap.licon_enclose_1dir"]
    # as wide as lets a neighbouring tap or cell diffusion (half difftap.3 in from its
    # edge) keep difftap.3; licon.7 asks for enclosure only along the column
    half = xc - R["diff.space"] // 2
    if 2 * half < s:
        raise ValueError(f"{name}: site {T.site_w} nm too narrow for a contacted tap")
    rails_and_wells(c, R, T, implants=False)
    span = tap_implants(c, R, T)
    p0, n1 = span.p[0], span.n[1]
    for what, have, want in (
            ("p+ tap in its psdm", span.p[1] - p0, h),
            ("n+ tap in its nsdm", n1 - span.n[0], h),
            ("p+ tap below the nwell (difftap.11)", T.nwell_y0 - (p0 + h), R["nwell.to_ptap"]),
            ("n+ tap inside the nwell (difftap.10)", n1 - h - T.nwell_y0, R["nwell.enclose_ntap"]),
            ("n+ tap inside the nwell sideways (difftap.10)",
             T.nwell_overhang + xc - half, R["nwell.enclose_ntap"])):
        if have < want:
            raise ValueError(f"{name}: {what}: {have} nm < {want} nm")
    _tap_stack(c, R, xc, half, p0, p0 + h, "p", 0)
    _tap_stack(c, R, xc, half, n1 - h, n1, "n", T.height)
    return c


def fill(name: str, R: Rules, T: Template, size: dict | None = None, sites: int = 1) -> Cell:
    """Fill: rails and nwell only, `sites` wide."""
    c = Cell(name, sites * T.site_w, T.height)
    rails_and_wells(c, R, T, contacts=False)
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
    npc_band(c, R, y_in)
    c.add("locali", lx0, y_in, lx1, T.height)
    rails_and_wells(c, R, T)
    return c
