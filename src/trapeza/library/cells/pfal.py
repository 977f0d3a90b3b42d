# SPDX-License-Identifier: Apache-2.0
"""PFAL gate layout generator (seed 000 Fig. 4a; resettable buffers after seed 001 Fig. 5b).

Every PFAL gate is one latch core plus two nfet evaluation networks:
  core   cross-coupled pfet_01v8 P1 (PC->Y, gate Y_N), P2 (PC->Y_N, gate Y) and
         nfet_01v8 N1 (Y->VGND, gate Y_N), N2 (Y_N->VGND, gate Y);
  left   the network PC->Y (conducts when Y is 1), drawn leftward from the core's Y column;
  right  the network PC->Y_N, drawn rightward from the core's Y_N column.

Columns along x, for the buffer (left chain "A @PC", right chain "A_N @PC"):

    PC  | A  |  Y  |  Y_N  | VGND |  Y  | Y_N | A_N |  PC     nfet row
              Y  |  Y_N  |  PC  |  Y  | Y_N                   pfet row
   <- left chain  ca  G1     cb     G2   cc  right chain ->

A chain is a sequence of tokens read outward from the core: an input rail (a gate), a
contact '@NET' (PC, VGND, Y or Y_N) or '/' (a diffusion break). Two gates in a row are in
series. Y contacts other than the core's are strapped back to it in li1 below the input pads
(and Y_N likewise), so Y contacts may only be on the left and Y_N contacts on the right.

Every evaluation gate has one poly pad on the template's input track, reaching outward, so
no two pads share a gap; an input used by several gates gets an mcon and a met1 stub on each
pad and a met2 wire across the cell above the phase tracks. The core gates' pads sit on the
cross-couple tracks; li1 straps there close the latch. PC is met1: a bar over the nfet PC
contacts and a riser in column cb to the pfet PC contact; the tiler drops a via1 where the
riser crosses the cell's phase track.
"""
from __future__ import annotations

from dataclasses import dataclass

from ...tech.geom import Cell
from ...tech.rules import GRID, Rules
from ...tech.template import Template
from .mos import diff_row, li_pad_extension, mcon, npc_band, poly_pad, rails_and_wells

OUT = {"left": "Y", "right": "Y_N"}


def _grid(v: int) -> int:
    return -(-v // GRID) * GRID


def _plan_side(R: Rules, chain: tuple[str, ...], L: int) -> list[tuple]:
    """Place a chain outward from the core column (u = 0). Returns items
    ('g', net, u_in) for gates (occupying [u_in, u_in + L]) and ('c', net, u) for contact
    centres, plus ('end', u_diff_end, u_pad_end) for each diffusion end."""
    s, pe, g2c = R["licon.size"], R["poly.enclose_licon"], R["licon.to_gate"] + R["licon.size"] // 2
    pad_gap = s + R["poly.space"]        # a pad reaching into a gap must clear the next poly
    enc = s // 2 + R["diff.enclose_licon_1dir"]
    # u: centre of the last contact, or inner edge of the last gate
    items, u, prev, pad_end, last_gate = [], 0, "core", 0, None
    for tok in chain:
        if tok == "/":
            if prev != "c":
                raise ValueError(f"chain {chain}: a break must follow a contact")
            items.append(("end", u + enc, pad_end))
            prev = "break"
            continue
        if tok.startswith("@"):
            if prev == "g":
                u = u + L + max(g2c, _grid(pad_gap // 2))
            elif prev == "break":
                u = u + 2 * enc + R["diff.space"]
            else:
                raise ValueError(f"chain {chain}: two contacts in a row")
            items.append(("c", tok[1:], u))
            prev = "c"
            continue
        if prev == "core":
            u_in = max(g2c, pe + R["li.space"] + s // 2 - L)   # pad li clears the core column
        elif prev == "c":
            u_in = u + g2c
        elif prev == "g":
            u_in = u + L
        else:
            raise ValueError(f"chain {chain}: a gate must follow a contact after a break")
        if last_gate is not None:  # the previous pad reaches into this gap: clear its poly
            u_in = max(u_in, last_gate + L + pad_gap)
        items.append(("g", tok, u_in))
        u, prev, last_gate = u_in, "g", u_in
        pad_end = u_in + L + s
    if prev != "c":
        raise ValueError(f"chain {chain}: must end with a contact")
    items.append(("end", u + enc, pad_end))
    return items


@dataclass
class _Plan:
    """Where everything goes along x: the core's columns and gates, each chain's items read
    outward ('g'/'c'/'end', see _plan_side), the static inverter island (or None), the cell
    width."""
    core: dict
    sides: dict
    island: dict | None
    width: int

    def x(self, side: str, u: int, width: int = 0) -> int:
        """Outward distance u -> x of the left edge of a [u, u + width] span."""
        return self.core["ca"] - u - width if side == "left" else self.core["cc"] + u


def pfal_gate(name: str, R: Rules, T: Template, size: dict, left: tuple[str, ...],
              right: tuple[str, ...], pin_order: tuple[str, ...] | None = None,
              supply: str = "PC", static_inv: tuple[str, str] | None = None) -> Cell:
    """Args:
        name: cell name.  R: rule table.  T: template.
        size: {'wn','ln','wp','lp'} in nm (all nfets share wn/ln; the core gates run n->p,
              so lp must equal ln).
        left, right: evaluation chains (see the module docstring).
        supply: the pfet sources' net. "PC" for PFAL; "VPWR" turns the core into a static
              latch whose chains pull Y / Y_N to VGND (the adiabatic-to-static restorer).
        static_inv: (in, out): a static CMOS inverter on VPWR/VGND at the far left, its input
              and output wired like shared inputs (the static-to-adiabatic input driver).
    """
    wn, ln, wp, lp = size["wn"], size["ln"], size["wp"], size["lp"]
    if lp != ln:
        raise ValueError(f"{name}: the latch gates are shared by both rows, lp must equal ln")
    if supply not in ("PC", "VPWR"):
        raise ValueError(f"{name}: supply {supply!r} is not PC or VPWR")
    P = _plan_x(R, T, ln, left, right, static_inv)
    c = Cell(name, P.width, T.height)
    ncols, gates, contacts = _nfet_row(c, R, T, P, wn, ln)
    pcols = diff_row(c, R, "p", T.pdiff_y0, wp, [(P.core["g1"], lp), (P.core["g2"], lp)],
                     [P.core["ca"], P.core["cb"], P.core["cc"]])
    xi, icols = _island_rows(c, R, T, P, wn, wp, ln, ncols) if P.island else (None, None)
    s = R["licon.size"]
    y_in, y_x1, y_x2 = T.track_y(T.in_track), T.track_y(T.x1_track), T.track_y(T.x2_track)
    licon_top = max(ys[-1] for ys in ncols.values()) + s // 2
    li_top = licon_top + R["li.enclose_licon_1dir"]
    y_strap = _grid(li_top + R["li.space"] + s // 2)
    ntop = T.ndiff_y0 + wn
    _check_rows(R, T, ntop, T.pdiff_y0 + wp, li_top, y_strap, y_in, y_x1, y_x2, licon_top)

    pads = _eval_gates(c, R, gates, ln, ntop, y_in)
    _core_gates(c, R, T, P, ln, ntop, wp)
    if P.island:
        _island_gate(c, R, T, ln, ntop, wp, y_in, xi, icols, ncols, static_inv, pads)
    _latch_straps(c, R, T, P, ln, ncols, pcols)
    yb, pc_x = _chain_contacts(c, R, P, name, contacts, ncols, y_strap)
    _shared_inputs(c, R, T, name, pads, y_in)
    if supply == "VPWR":   # static latch: pfet sources straight up to the VPWR rail
        if pc_x:
            raise ValueError(f"{name}: PC contacts in a VPWR-supplied cell")
        cb = P.core["cb"]
        c.add("locali", cb - s // 2, pcols[cb][0], cb + s // 2, T.height)
        rails_and_wells(c, R, T)
        _signal_pins(c, R, T, P.core, pads, pin_order, y_in)
        return c
    riser = _pc_wiring(c, R, P, pc_x, yb, pcols)
    rails_and_wells(c, R, T)
    _signal_pins(c, R, T, P.core, pads, pin_order, y_in)
    c.pin("PC", "metal1", *riser, "input", "clock")
    c.props["pc_x"] = P.core["cb"]
    return c


def _plan_x(R: Rules, T: Template, ln: int, left, right, static_inv) -> _Plan:
    """The x plan: the core, each chain outward from it, the island beyond the left chain;
    the cell is a whole number of sites wide with the content centred on the grid."""
    s, pe = R["licon.size"], R["poly.enclose_licon"]
    g2c = R["licon.to_gate"] + s // 2
    pad2col = pe + R["li.space"] + s // 2
    core = {"ca": 0}
    core["g1"] = max(g2c, pad2col - ln)                   # G1 pad reaches right, away from ca
    core["g2"] = core["g1"] + ln + s + R["poly.space"]    # G2 pad reaches left, away from cc
    core["cb"] = (core["g1"] + ln + core["g2"]) // 2
    core["cc"] = core["g2"] + max(ln + g2c, pad2col)
    sides = {"left": _plan_side(R, left, ln), "right": _plan_side(R, right, ln)}
    island = _plan_island(R, sides["left"], ln) if static_inv else None
    P = _Plan(core, sides, island, 0)
    half_sp, poly_half = R["diff.space"] // 2, R["poly.space"] // 2
    left_edge = min(P.x("left", max(it[1] + half_sp, it[2] + poly_half))
                    for it in sides["left"] if it[0] == "end")
    right_edge = max(P.x("right", max(it[1] + half_sp, it[2] + poly_half))
                     for it in sides["right"] if it[0] == "end")
    P.width = T.sites(right_edge - left_edge) * T.site_w
    shift = -left_edge + (P.width - (right_edge - left_edge)) // 2 // GRID * GRID
    for k in core:
        core[k] += shift
    return P


def _plan_island(R: Rules, left_items: list[tuple], ln: int) -> dict:
    """The static inverter beyond the left chain, [VPWR/VGND | gate | out] read inward:
    outward distances of its output column, gate and rail column; its end is added to the
    left chain's items."""
    s, pe, li_sp = R["licon.size"], R["poly.enclose_licon"], R["li.space"]
    g2c, pad2col = R["licon.to_gate"] + s // 2, pe + li_sp + s // 2
    enc = s // 2 + R["diff.enclose_licon_1dir"]
    ends = [it for it in left_items if it[0] == "end"]
    d_end, p_end = max(e[1] for e in ends), max(e[2] for e in ends)
    u_out = max(d_end + R["diff.space"] + enc, p_end - pe + li_sp + s // 2)
    via_w = R["via.size"] + 2 * R["m1.enclose_via"]
    u_g = max(u_out + max(g2c, pad2col - ln), p_end + R["poly.space"],
              # the input pad's met1 stub and the output column's stand side by side
              u_out + via_w + R["m1.space"] - ln - (s // 2 - pe))
    u_rail = u_g + ln + max(g2c, _grid((s + R["poly.space"]) // 2))
    left_items.append(("end", u_rail + enc, u_g + ln + s))
    return {"out": u_out, "g": u_g, "rail": u_rail}


def _nfet_row(c: Cell, R: Rules, T: Template, P: _Plan, wn: int, ln: int):
    """The nfet row, left chain (read right to left), core, right chain, split into
    diffusion segments where two contacts meet. Returns the contact columns' licon rows
    and the chains' gates and contacts as (net, x, side)."""
    seqs = {side: [(it[0], it[1], P.x(side, it[2], ln if it[0] == "g" else 0))
                   for it in P.sides[side] if it[0] != "end"] for side in P.sides}
    core = P.core
    core_seq = [("c", "Y", core["ca"]), ("g", "Y_N", core["g1"]), ("c", "VGND", core["cb"]),
                ("g", "Y", core["g2"]), ("c", "Y_N", core["cc"])]
    row = [(k, n, x, "left") for k, n, x in reversed(seqs["left"])] + \
          [(k, n, x, "core") for k, n, x in core_seq] + \
          [(k, n, x, "right") for k, n, x in seqs["right"]]
    segs, cur = [], []
    for it in row:
        if cur and it[0] == "c" and cur[-1][0] == "c":
            segs.append(cur)
            cur = []
        cur.append(it)
    segs.append(cur)
    ncols = {}
    for seg in segs:
        ncols.update(diff_row(c, R, "n", T.ndiff_y0, wn,
                              [(x, ln) for k, _, x, _ in seg if k == "g"],
                              [x for k, _, x, _ in seg if k == "c"]))
    gates = [(n, x, side) for k, n, x, side in row if k == "g" and side != "core"]
    contacts = [(n, x, side) for k, n, x, side in row if k == "c" and side != "core"]
    return ncols, gates, contacts


def _island_rows(c: Cell, R: Rules, T: Template, P: _Plan, wn: int, wp: int, ln: int,
                 ncols: dict):
    """The inverter's nfet and pfet, their rail column tied to VGND and VPWR in li1.
    Returns the island's x positions and its pfet contact rows (its nfet's join ncols)."""
    s = R["licon.size"]
    xi = {k: P.x("left", u, ln if k == "g" else 0) for k, u in P.island.items()}
    for kind, y0, w in (("n", T.ndiff_y0, wn), ("p", T.pdiff_y0, wp)):
        cols = diff_row(c, R, kind, y0, w, [(xi["g"], ln)], [xi["rail"], xi["out"]])
        if kind == "n":
            ncols.update(cols)
            c.add("locali", xi["rail"] - s // 2, 0, xi["rail"] + s // 2, cols[xi["rail"]][0])
        else:
            icols = cols
            c.add("locali", xi["rail"] - s // 2, cols[xi["rail"]][0], xi["rail"] + s // 2,
                  T.height)
    return xi, icols


def _eval_gates(c: Cell, R: Rules, gates, ln: int, ntop: int, y_in: int) -> dict:
    """Evaluation gates: poly up to the input track, a pad reaching outward. Returns
    {input rail: [(licon x0, x1)]}."""
    pads = {}
    for net, x, side in gates:
        c.add("poly", x, ntop, x + ln, y_in)
        lic = poly_pad(c, R, x, ln, y_in, "l" if side == "left" else "r")
        pads.setdefault(net, []).append(lic)
    npc_band(c, R, y_in)   # every input pad sits on the input track
    return pads


def _core_gates(c: Cell, R: Rules, T: Template, P: _Plan, ln: int, ntop: int, wp: int) -> None:
    """The latch gates run n -> p, with their endcap above the pfet row."""
    ptop = T.pdiff_y0 + wp
    for g in ("g1", "g2"):
        c.add("poly", P.core[g], ntop, P.core[g] + ln, T.pdiff_y0)
        c.add("poly", P.core[g], ptop, P.core[g] + ln, ptop + R["poly.endcap"])


def _island_gate(c: Cell, R: Rules, T: Template, ln: int, ntop: int, wp: int, y_in: int,
                 xi: dict, icols: dict, ncols: dict, static_inv, pads: dict) -> None:
    """The inverter's gate runs n -> p; its input pad and output column join the shared
    inputs (pads)."""
    s, ptop = R["licon.size"], T.pdiff_y0 + wp
    c.add("poly", xi["g"], ntop, xi["g"] + ln, T.pdiff_y0)
    c.add("poly", xi["g"], ptop, xi["g"] + ln, ptop + R["poly.endcap"])
    pads.setdefault(static_inv[0], []).append(poly_pad(c, R, xi["g"], ln, y_in, "l"))
    x = xi["out"]
    c.add("locali", x - s // 2, ncols[x][0], x + s // 2, icols[x][-1])
    pads.setdefault(static_inv[1], []).append((x - s // 2, x + s // 2))


def _latch_straps(c: Cell, R: Rules, T: Template, P: _Plan, ln: int, ncols: dict,
                  pcols: dict) -> None:
    """The core gates' pads on the cross-couple tracks, li1 straps that close the latch,
    and the Y / Y_N columns from the nfet contacts to the pfet contacts."""
    s, core = R["licon.size"], P.core
    y_x1, y_x2 = T.track_y(T.x1_track), T.track_y(T.x2_track)
    g1_lic = poly_pad(c, R, core["g1"], ln, y_x1, "r")
    g2_lic = poly_pad(c, R, core["g2"], ln, y_x2, "l")
    c.add("locali", g1_lic[0], y_x1 - s // 2, core["cc"] + s // 2, y_x1 + s // 2)
    c.add("locali", core["ca"] - s // 2, y_x2 - s // 2, g2_lic[1], y_x2 + s // 2)
    for col in ("ca", "cc"):
        c.add("locali", core[col] - s // 2, ncols[core[col]][0], core[col] + s // 2,
              pcols[core[col]][-1])


def _chain_contacts(c: Cell, R: Rules, P: _Plan, name: str, contacts, ncols: dict,
                    y_strap: int) -> tuple[int, list[int]]:
    """The chains' contacts: PC gets an mcon for the met1 bar, VGND li1 down to the rail,
    Y / Y_N a strap back to the core's column; then the core's VGND. Returns the bar's
    height (the lowest licon row) and the PC contacts' x."""
    s, core = R["licon.size"], P.core
    yb = ncols[core["ca"]][0]
    pc_x = [x for n, x, _ in contacts if n == "PC"]
    for net, x, side in contacts:
        if net == "PC":
            mcon(c, R, x, yb)
        elif net == "VGND":
            c.add("locali", x - s // 2, 0, x + s // 2, ncols[x][0])
        elif net == OUT[side]:
            core_x = core["ca"] if side == "left" else core["cc"]
            c.add("locali", x - s // 2, ncols[x][0], x + s // 2, y_strap + s // 2)
            c.add("locali", min(x, core_x) - s // 2, y_strap - s // 2,
                  max(x, core_x) + s // 2, y_strap + s // 2)
        else:
            raise ValueError(f"{name}: contact @{net} not allowed on the {side} chain")
    c.add("locali", core["cb"] - s // 2, 0, core["cb"] + s // 2, ncols[core["cb"]][0])
    return yb, pc_x


def _shared_inputs(c: Cell, R: Rules, T: Template, name: str, pads: dict, y_in: int) -> None:
    """Inputs used by several gates: a met1 stub on each pad up to a met2 wire across the
    cell above the phase tracks (every other free track first: via landings stay apart)."""
    s = R["licon.size"]
    via = R["via.size"] + 2 * R["m1.enclose_via"]   # Magic draws via1 with its metal cover
    dup = sorted(n for n, p in pads.items() if len(p) > 1)
    e1 = R["m1.enclose_via_1dir"] - R["m1.enclose_via"]   # met1 beyond Magic's via1 cover
    top_ok = [k for k in range(max(T.pc_tracks) + 2, T.n_tracks)       # stub clears VPWR
              if T.track_y(k) + via // 2 + e1 + R["m1.space"] <= T.height - T.rail_w // 2]
    free = top_ok[::2] + top_ok[1::2]
    if len(dup) > len(free):
        raise ValueError(f"{name}: {len(dup)} shared inputs, only {len(free)} met2 tracks")
    e2 = R["m2.enclose_via_1dir"] - R["m2.enclose_via"]
    for net, k in zip(dup, free):
        yt = T.track_y(k)
        xs = [(a + b) // 2 for a, b in pads[net]]
        for x in xs:
            c.box("viali", x, y_in, s, s)
            c.add("metal1", x - via // 2, y_in - s // 2 - R["m1.enclose_mcon_1dir"],
                  x + via // 2, yt + via // 2 + e1)
            c.box("via1", x, yt, via, via)
            c.add("metal2", x - via // 2 - e2, yt - via // 2, x + via // 2 + e2, yt + via // 2)
        c.add("metal2", min(xs), yt - R["m2.width"] // 2, max(xs), yt + R["m2.width"] // 2)


def _pc_wiring(c: Cell, R: Rules, P: _Plan, pc_x: list[int], yb: int, pcols: dict) -> tuple:
    """PC in met1: a bar over every nfet PC contact and a riser in cb up to the pfet PC
    contact (an IECRL gate has no nfet PC contact: its networks pull down to VGND; the
    riser remains). Returns the riser, the PC pin's shape."""
    s, cb = R["licon.size"], P.core["cb"]
    m1e, m1e1 = R["m1.enclose_mcon"], R["m1.enclose_mcon_1dir"]
    if pc_x:
        bar_x0 = min(pc_x + [cb]) - s // 2 - m1e1
        bar_x1 = max(pc_x + [cb]) + s // 2 + m1e1
        c.add("metal1", bar_x0, yb - s // 2 - m1e, bar_x1, yb + s // 2 + m1e)
    ytop = pcols[cb][0]
    mcon(c, R, cb, ytop)
    rw = R["via.size"] + 2 * R["m1.enclose_via"]
    riser = (cb - rw // 2, yb - s // 2 - m1e, cb + rw // 2, ytop + s // 2 + m1e1)
    c.add("metal1", *riser)
    return riser


def _signal_pins(c: Cell, R: Rules, T: Template, core: dict, pads: dict, pin_order, y_in: int):
    s, ext = R["licon.size"], li_pad_extension(R)
    for net in (pin_order or sorted(pads)):
        x0, x1 = pads[net][0]
        c.pin(net, "locali", x0, y_in - s // 2 - ext, x1, y_in + s // 2 + ext, "input")
    y_out = T.track_y(T.out_track)
    for net, col in (("Y", "ca"), ("Y_N", "cc")):
        c.pin(net, "locali", core[col] - s // 2, y_out - s // 2, core[col] + s // 2,
              y_out + s // 2, "output")


def _check_rows(R, T, ntop, ptop, li_top, y_strap, y_in, y_x1, y_x2, licon_top):
    """The template's fixed tracks must leave rule room for this sizing."""
    s = R["licon.size"]
    ext = li_pad_extension(R)
    enc = R["sdm.enclose_diff"]
    need = [
        ("nfet diffusion inside nsdm, below implant_y (psdm.5a)", T.implant_y - ntop, enc),
        ("pfet diffusion inside psdm, above implant_y (psdm.5a)", T.pdiff_y0 - T.implant_y, enc),
        ("cross-couple poly licon below psdm (licon.9)", T.implant_y - (y_x2 + s // 2),
         R["polylicon.to_psdm"]),
        ("input-track npc band above the nfet contacts (licon.4)",
         y_in - s // 2 - R["npc.enclose_polylicon"] - licon_top, R["npc.to_difflicon"]),
        ("input pad above nfet diffusion (licon.14)", y_in - s // 2 - ntop, R["polylicon.to_diff"]),
        ("output strap below input pads (li.3)", (y_in - s // 2 - ext) - (y_strap + s // 2),
         R["li.space"]),
        ("cross-couple pad above input pads (npc.2)",
         (y_x1 - y_in) - s - 2 * R["npc.enclose_polylicon"], R["npc.space"]),
        ("cross-couple pads apart (npc.2)", (y_x2 - y_x1) - s - 2 * R["npc.enclose_polylicon"],
         R["npc.space"]),
        ("pfet diffusion above cross-couple pad (licon.14)", T.pdiff_y0 - (y_x2 + s // 2),
         R["polylicon.to_diff"]),
        ("pfet contact li above cross-couple pad li (li.3)",
         T.pdiff_y0 + R["diff.enclose_licon_1dir"] - R["li.enclose_licon_1dir"]
         - (y_x2 + s // 2 + ext), R["li.space"]),
        ("nwell above nfet diffusion (difftap.9)", T.nwell_y0 - ntop, R["nwell.to_ndiff"]),
        ("nwell below pfet diffusion (difftap.8)", T.pdiff_y0 - T.nwell_y0, R["nwell.enclose_pdiff"]),
        ("pfet diffusion below the cell top (difftap.3 across rows)", T.height - ptop,
         R["diff.space"] // 2),
        ("pfet gate endcap below the cell top (poly.2 across rows)",
         T.height - ptop - R["poly.endcap"], R["poly.space"] // 2),
    ]
    for what, have, want in need:
        if have < want:
            raise ValueError(f"sizing does not fit the template: {what}: {have} nm < {want} nm")
