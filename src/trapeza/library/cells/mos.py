# SPDX-License-Identifier: Apache-2.0
"""Shared drawing steps for the cell generators: a diffusion row, its contacts, poly pads,
and the frame every row cell shares (rails, nwell, implants, npc bands).

All values come from the rule table; positions are in nm.
"""
from __future__ import annotations

from dataclasses import dataclass

from ...tech.geom import Cell
from ...tech.rules import GRID, Rules
from ...tech.template import Template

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


def rails_and_wells(c: Cell, R: Rules, T: Template, contacts: bool = True,
                    implants: bool = True) -> None:
    """met1 rails, nwell, implants, bulk labels; with `contacts`, an li1 strip along each
    rail and an mcon at every site centre. Rows that share a rail are offset by whole sites,
    so their rail contacts land on the same spots and merge (the cell's li stubs end on the
    strip, never with a contact of their own off the site grid).

    Every layer that must merge with a neighbour's is drawn to the cell's edges, the same in
    every cell, so that any abutment (R0/MY side by side, MX across a rail) is clean with no
    patch in the parent: the nwell reaches nwell_overhang past the top and both sides, the
    implants are `row_implants` (the tap draws its own, `tap_implants`)."""
    H, W, hw = T.height, c.width, T.rail_w // 2
    c.add("metal1", 0, -hw, W, hw)
    c.add("metal1", 0, H - hw, W, H + hw)
    if contacts:
        m = R["mcon.size"]
        for y in (0, H):
            c.add("locali", 0, y - m // 2, W, y + m // 2)
            for x in range(T.site_w // 2, W, T.site_w):
                mcon(c, R, x, y)
    o = T.nwell_overhang
    if W + 2 * o < R["nwell.width"]:
        raise ValueError(f"{c.name}: nwell {W + 2 * o} nm wide < nwell.1 {R['nwell.width']} nm")
    c.add("nwell", -o, T.nwell_y0, W + o, H + o)
    if implants:
        row_implants(c, R, T)
    c.pin("VGND", "metal1", 0, -hw, W, hw, "inout", "ground")
    c.pin("VPWR", "metal1", 0, H - hw, W, H + hw, "inout", "power")
    # Bulk labels, as the kit's cells carry them: VPB on the nwell, VNB on the p-substrate.
    k = R["licon.size"]
    c.pin("VPB", "nwell", 0, H - k, k, H, "inout", "power")
    c.add("pwell", 0, 0, k, k)
    c.pin("VNB", "pwell", 0, 0, k, k, "inout", "ground")


def implant_strip(R: Rules) -> int:
    """How far the implants reach past a rail: half a min implant width, so that the tap's
    strip of the other implant along each rail is one min width tall when alone."""
    return max(R["nsdm.width"], R["psdm.width"]) // 2


def row_implants(c: Cell, R: Rules, T: Template) -> None:
    """nsdm from the VGND strip up to implant_y, psdm from there past VPWR, edge to edge."""
    e = implant_strip(R)
    c.add("nsdm", 0, -e, c.width, T.implant_y)
    c.add("psdm", 0, T.implant_y, c.width, T.height + e)


def tap_implants(c: Cell, R: Rules, T: Template) -> Tap:
    """The tap's implants, inverted from a row cell's: psdm over the p+ tap and nsdm over
    the n+ tap, each a min implant space short of implant_y so that neither comes near a
    neighbour's implant of its own kind; along each rail a strip of the neighbours' implant,
    so that the row's strips run unbroken past the tap. Returns the spans the taps may use."""
    e, H, W = implant_strip(R), T.height, c.width
    p_top = T.implant_y - R["psdm.space"]
    n_bot = T.implant_y + R["nsdm.space"]
    c.add("nsdm", 0, -e, W, e)
    c.add("psdm", 0, e, W, p_top)
    c.add("nsdm", 0, n_bot, W, H - e)
    c.add("psdm", 0, H - e, W, H + e)
    enc = R["sdm.enclose_diff"]
    return Tap(p=(e + enc, p_top - enc), n=(n_bot + enc, H - e - enc))


@dataclass(frozen=True)
class Tap:
    p: tuple[int, int]   # y span a p+ tap may occupy inside its psdm
    n: tuple[int, int]   # y span an n+ tap may occupy inside its nsdm


def npc_band(c: Cell, R: Rules, y: int) -> None:
    """NPC across the whole cell over the poly licons centred on track height y, so that a
    neighbour's band on the same track merges with it instead of leaving an npc.2 gap."""
    h = R["licon.size"] // 2 + R["npc.enclose_polylicon"]
    if 2 * h < R["npc.width"]:
        raise ValueError(f"{c.name}: npc band {2 * h} nm < npc.1 {R['npc.width']} nm")
    c.add("npc", 0, y - h, c.width, y + h)
