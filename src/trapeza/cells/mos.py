# SPDX-License-Identifier: Apache-2.0
"""Shared drawing steps for the cell generators: a diffusion row, its contacts, poly pads.

All values come from the rule table; positions are in nm.
"""
from __future__ import annotations

from ..geom import Cell
from ..tech.rules import GRID, Rules

DIFF = {"n": ("ndiff", "ndiffc", "nmos"), "p": ("pdiff", "pdiffc", "pmos")}   # pmos: pfet_01v8 (circuits.PFET)


def licon_ys(R: Rules, y0: int, w: int) -> list[int]:
    """Centres of the licons that fit in a contact column of a diffusion W tall."""
    s, sp, enc = R["licon.size"], R["licon.space"], R["diff.enclose_licon_1dir"]
    n = max(1, (w - 2 * enc + sp) // (s + sp))
    return [y0 + enc + s // 2 + i * (s + sp) for i in range(n)]


def diff_row(c: Cell, R: Rules, kind: str, y0: int, w: int,
             gates: list[tuple[int, int]], contacts: list[int]) -> dict[int, list[int]]:
    """One diffusion strip, `w` tall from y0, with gates [(x_left, L)] and contact columns
    centred at `contacts` (x). The first and last contacts end the strip. Returns
    {contact x: [licon y centres]}; li over each column is drawn here, 0 beyond the licons
    sideways and li.5 beyond them top and bottom."""
    diff, diffc, gate = DIFF[kind]
    s = R["licon.size"]
    x0 = contacts[0] - s // 2 - R["diff.enclose_licon_1dir"]
    x1 = contacts[-1] + s // 2 + R["diff.enclose_licon_1dir"]
    c.add(diff, x0, y0, x1, y0 + w)
    for xl, L in gates:
        c.add(gate, xl, y0, xl + L, y0 + w)
        c.add("poly", xl, y0 - R["poly.endcap"], xl + L, y0)          # bottom endcap
    ys = licon_ys(R, y0, w)
    out = {}
    for xc in contacts:
        for yc in ys:
            c.box(diffc, xc, yc, s, s)
        e = R["li.enclose_licon_1dir"]
        c.add("locali", xc - s // 2, ys[0] - s // 2 - e, xc + s // 2, ys[-1] + s // 2 + e)
        out[xc] = ys
    return out


def mcon(c: Cell, R: Rules, xc: int, yc: int) -> None:
    """An mcon with its li landing (li.1 square) and met1 cover (m1.4/m1.5)."""
    s = R["mcon.size"]
    c.box("viali", xc, yc, s, s)
    c.box("locali", xc, yc, s, s)
    e, e1 = R["m1.enclose_mcon"], R["m1.enclose_mcon_1dir"]
    c.box("metal1", xc, yc, s + 2 * e, s + 2 * e1)


def li_pad_extension(R: Rules) -> int:
    """How far li over a lone licon reaches above and below it: li.5, and more if
    li.6 (min area, strictly above) asks for it."""
    s, g = R["licon.size"], GRID
    e = R["li.enclose_licon_1dir"]
    while s * (s + 2 * e) <= R["li.area"]:
        e += g
    return e


def poly_pad(c: Cell, R: Rules, gate_left: int, L: int, yc: int, side: str) -> tuple[int, int]:
    """A poly contact pad on a vertical gate at height yc, reaching out to `side`
    ('l' or 'r') so its li keeps li.3 from the diffusion column on the other side.
    Returns the (x0, x1) of the licon; li over it is drawn 0 beside and li.5 above/below."""
    s = R["licon.size"]
    pe, pe1 = R["poly.enclose_licon"], R["poly.enclose_licon_1dir"]
    if side == "l":
        lx1 = gate_left + pe
        lx0 = lx1 - s
        c.add("poly", lx0 - pe, yc - s // 2 - pe1, gate_left + L, yc + s // 2 + pe1)
    else:
        lx0 = gate_left + L - pe
        lx1 = lx0 + s
        c.add("poly", gate_left, yc - s // 2 - pe1, lx1 + pe, yc + s // 2 + pe1)
    c.add("polycont", lx0, yc - s // 2, lx1, yc + s // 2)
    e = li_pad_extension(R)
    c.add("locali", lx0, yc - s // 2 - e, lx1, yc + s // 2 + e)
    return lx0, lx1
