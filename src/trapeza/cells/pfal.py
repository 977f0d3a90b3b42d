# SPDX-License-Identifier: Apache-2.0
"""PFAL buffer / inverter layout generator (seed 000, Fig. 4a).

Circuit: cross-coupled pfet_01v8_hvt pair P1 (PC->Y, gate Y_N), P2 (PC->Y_N, gate Y);
cross-coupled nfet_01v8 pair N1 (Y->VGND, gate Y_N), N2 (Y_N->VGND, gate Y);
evaluation nfets NE1 (PC->Y, gate A) and NE2 (PC->Y_N, gate A_N). The inverter is the
same drawing with the evaluation gates labelled the other way round.

Columns along x (nfet row / pfet row):

    c0    gA    ca     G1     cb     G2    cc    gAN    c4
    PC  | A  |  Y  |  Y_N  | VGND |  Y  | Y_N | A_N |  PC     nfets
              Y  |  Y_N  |  PC  |  Y  | Y_N                   pfets

The gates G1/G2 are shared by the nfet and pfet rows. Their poly pads sit on the
template's cross-couple tracks and reach away from the Y/Y_N li columns; li straps on those
tracks cross over the other gate to close the latch. PC is met1: a bar over the nfet
PC contacts and a riser in column cb to the pfet PC contact; the tiler drops a via1 where
the riser crosses the chosen met2 phase track.
"""
from __future__ import annotations

from ..geom import Cell
from ..tech.rules import GRID, Rules
from ..template import Template
from .mos import diff_row, li_pad_extension, mcon, poly_pad


def pfal_buf(name: str, R: Rules, T: Template, size: dict, invert: bool = False) -> Cell:
    """Args:
        name: cell name.  R: rule table.  T: template.
        size: {'wn','ln','wp','lp'} in nm.  invert: label the evaluation gates for Y = !A.
    """
    wn, ln, wp, lp = size["wn"], size["ln"], size["wp"], size["lp"]
    s = R["licon.size"]
    li_sp = R["li.space"]
    # --- x plan (gate left edges, contact column centres) from the rules -------------
    pe = R["poly.enclose_licon"]
    g2c = R["licon.to_gate"] + s // 2            # gate edge -> diff contact centre
    pad2col = pe + li_sp + s // 2                 # gate left edge -> column beside a pad reaching away
    latch_gap = s + R["poly.space"]               # a pad's poly must clear the other latch gate
    end = s // 2 + R["diff.enclose_licon_1dir"] + R["diff.space"] // 2

    def plan(gA):
        ca = max(gA + ln + g2c, gA + pad2col)          # A pad reaches left, away from ca
        g1 = max(ca + g2c, ca + pad2col - ln)          # G1 pad reaches right, away from ca
        g2 = g1 + ln + latch_gap
        cb = (g1 + ln + g2) // 2
        cc = max(g2 + ln + g2c, g2 + pad2col)          # G2 pad reaches left
        gAN = max(cc + g2c, cc + pad2col - ln)         # A_N pad reaches right
        return dict(c0=gA - g2c, gA=gA, ca=ca, g1=g1, cb=cb, g2=g2, cc=cc,
                    gAN=gAN, c4=gAN + ln + g2c)
    p = plan(0)
    left = p["c0"] - end
    right = p["c4"] + end
    width = T.sites(right - left) * T.site_w
    shift = -left + (width - (right - left)) // 2 // GRID * GRID
    p = {k: v + shift for k, v in p.items()}
    H = T.height
    c = Cell(name, width, H)

    # --- nfet row ------------------------------------------------------------------
    ny0 = T.ndiff_y0
    ncols = diff_row(c, R, "n", ny0, wn,
                     [(p["gA"], ln), (p["g1"], ln), (p["g2"], ln), (p["gAN"], ln)],
                     [p["c0"], p["ca"], p["cb"], p["cc"], p["c4"]])
    # --- pfet row ------------------------------------------------------------------
    py0 = T.pdiff_y0
    pcols = diff_row(c, R, "p", py0, wp, [(p["g1"], lp), (p["g2"], lp)],
                     [p["ca"], p["cb"], p["cc"]])
    if lp != ln:
        raise ValueError("pfal_buf: shared latch gates need lp == ln")
    ntop = ny0 + wn
    ptop = py0 + wp
    endcap = R["poly.endcap"]
    y_in, y_x1, y_x2 = T.track_y(T.in_track), T.track_y(T.x1_track), T.track_y(T.x2_track)
    _check_rows(R, T, ntop, ptop, ncols, y_in, y_x1, y_x2)

    # --- gates: evaluation gates rise to their input pads, latch gates run n->p ----
    for g in ("gA", "gAN"):
        c.add("poly", p[g], ntop, p[g] + ln, y_in)
    for g in ("g1", "g2"):
        c.add("poly", p[g], ntop, p[g] + ln, py0)
        c.add("poly", p[g], ptop, p[g] + ln, ptop + endcap)
    a_lic = poly_pad(c, R, p["gA"], ln, y_in, "l")
    an_lic = poly_pad(c, R, p["gAN"], ln, y_in, "r")
    g1_lic = poly_pad(c, R, p["g1"], ln, y_x1, "r")
    g2_lic = poly_pad(c, R, p["g2"], ln, y_x2, "l")
    # li straps closing the latch: G1 (Y_N) -> cc column, G2 (Y) -> ca column
    c.add("locali", g1_lic[0], y_x1 - s // 2, p["cc"] + s // 2, y_x1 + s // 2)
    c.add("locali", p["ca"] - s // 2, y_x2 - s // 2, g2_lic[1], y_x2 + s // 2)
    # Y / Y_N columns from the nfet contacts to the pfet contacts
    for col in ("ca", "cc"):
        c.add("locali", p[col] - s // 2, ncols[p[col]][0], p[col] + s // 2, pcols[p[col]][-1])

    # --- VGND: cb nfet column down to the rail --------------------------------------
    c.add("locali", p["cb"] - s // 2, 0, p["cb"] + s // 2, ncols[p["cb"]][0])
    mcon(c, R, p["cb"], 0)
    # --- PC in met1: bar over the nfet PC contacts, riser in cb to the pfet PC contact
    yb = ncols[p["c0"]][0]
    for col in ("c0", "c4"):
        mcon(c, R, p[col], yb)
    ytop = pcols[p["cb"]][0]
    mcon(c, R, p["cb"], ytop)
    m1e, m1e1 = R["m1.enclose_mcon"], R["m1.enclose_mcon_1dir"]
    c.add("metal1", p["c0"] - s // 2 - m1e1, yb - s // 2 - m1e, p["c4"] + s // 2 + m1e1, yb + s // 2 + m1e)
    rw = R["via.size"] + 2 * R["m1.enclose_via"]
    riser = (p["cb"] - rw // 2, yb - s // 2 - m1e, p["cb"] + rw // 2, ytop + s // 2 + m1e1)
    c.add("metal1", *riser)
    # --- rails, wells -----------------------------------------------------------------
    _rails_and_wells(c, R, T)

    # --- pins ---------------------------------------------------------------------------
    ext = li_pad_extension(R)
    ins = ("A_N", "A") if invert else ("A", "A_N")
    c.pin(ins[0], "locali", a_lic[0], y_in - s // 2 - ext, a_lic[1], y_in + s // 2 + ext, "input")
    c.pin(ins[1], "locali", an_lic[0], y_in - s // 2 - ext, an_lic[1], y_in + s // 2 + ext, "input")
    y_out = T.track_y(T.out_track)
    c.pin("Y", "locali", p["ca"] - s // 2, y_out - s // 2, p["ca"] + s // 2, y_out + s // 2, "output")
    c.pin("Y_N", "locali", p["cc"] - s // 2, y_out - s // 2, p["cc"] + s // 2, y_out + s // 2, "output")
    c.pin("PC", "metal1", *riser, "input", "clock")
    c.props["pc_x"] = p["cb"]
    return c


def _check_rows(R, T, ntop, ptop, ncols, y_in, y_x1, y_x2):
    """The template's fixed tracks must leave rule room for this sizing."""
    s = R["licon.size"]
    ext = li_pad_extension(R)
    need = [
        ("input pad above nfet diffusion (licon.14)", y_in - s // 2 - ntop, R["polylicon.to_diff"]),
        ("input pad li above nfet contact li (li.3)",
         (y_in - s // 2 - ext) - (ncols[min(ncols)][-1] + s // 2 + R["li.enclose_licon_1dir"]), R["li.space"]),
        ("cross-couple pad above input pads (npc.2)", (y_x1 - y_in) - s - 2 * R["npc.enclose_polylicon"], R["npc.space"]),
        ("cross-couple pads apart (npc.2)", (y_x2 - y_x1) - s - 2 * R["npc.enclose_polylicon"], R["npc.space"]),
        ("pfet diffusion above cross-couple pad (licon.14)", T.pdiff_y0 - (y_x2 + s // 2), R["polylicon.to_diff"]),
        ("pfet contact li above cross-couple pad li (li.3)",
         T.pdiff_y0 + R["diff.enclose_licon_1dir"] - R["li.enclose_licon_1dir"] - (y_x2 + s // 2 + ext), R["li.space"]),
        ("nwell above nfet diffusion (difftap.9)", T.nwell_y0 - ntop, R["nwell.to_ndiff"]),
        ("nwell below pfet diffusion (difftap.8)", T.pdiff_y0 - T.nwell_y0, R["nwell.enclose_pdiff"]),
        ("pfet diffusion below the cell top (difftap.3 across rows)", T.height - ptop, R["diff.space"] // 2),
    ]
    for what, have, want in need:
        if have < want:
            raise ValueError(f"sizing does not fit the template: {what}: {have} nm < {want} nm")


def _rails_and_wells(c: Cell, R: Rules, T: Template) -> None:
    H, W, hw = T.height, c.width, T.rail_w // 2
    c.add("metal1", 0, -hw, W, hw)
    c.add("metal1", 0, H - hw, W, H + hw)
    c.add("nwell", 0, T.nwell_y0, W, H + T.nwell_overhang)
    c.pin("VGND", "metal1", 0, -hw, W, hw, "inout", "ground")
    c.pin("VPWR", "metal1", 0, H - hw, W, H + hw, "inout", "power")
    # Bulk labels, as the kit's cells carry them: VPB on the nwell, VNB on the p-substrate.
    k = R["licon.size"]
    c.pin("VPB", "nwell", 0, H - k, k, H, "inout", "power")
    c.add("pwell", 0, 0, k, k)
    c.pin("VNB", "pwell", 0, 0, k, k, "inout", "ground")
