# SPDX-License-Identifier: Apache-2.0
"""The macro's routed layout (issue 6): the tiler's tiles, signal routing drawn by
trapeza.router, power and phase straps, edge pins. Checked by Magic drc(full), the kit's
KLayout deck and netgen LVS against the plan's schematic (written from the plan, not from
layout); extracted with R and C for the end-to-end ngspice proof.

Floorplan (x grows right):  left pins | VPWR, VGND met2 straps | rows of tiles |
routing margin | PC0..PC3 met4 straps | right pins. Each port sits on the edge nearer
its pins: CRC outputs and load values right, polynomial bits left. Every phase stripe (met2, in the
tiles) runs out to its strap and lands on it through via2 and via3.
"""
from __future__ import annotations

import json
import random
import re
import shutil
import time
from pathlib import Path

from .. import TrapezaError
from . import router, tiler
from ..library.cells import CELLS, LIB
from ..tech.geom import Cell
from .plan import PHASES, Plan, inst_pins, write_schematic
from ..library.build import cell_dir
from .router import Grid, Obstacles, RouteError
from ..library.sizing import DEFAULT_SIZING, load_sizing
from ..tech.rules import Rules, default_rules
from ..tech.template import DEFAULT, Template
from ..tools import check_tools
from ..library import abutment
from ..tools import klayout, magic, netgen
from ..formats.mag import write_mag
from ..formats.lef import read_file as read_lef

LEFT_COLS = 8        # grid columns left of the cells: input pins, then the power straps
RIGHT_COLS = 14      # right of the cells: routing, four PC straps, output pins
# Where pin stacks prefer their via1 (row-local nm): inputs just above the phase stripes,
# outputs near the top of their li1 columns, so adjacent input and output pins stack apart.
IN_VIA_Y, OUT_VIA_Y = 3300, 4100
GAP_SITES = 4         # fill between logic cells: met3/met4 room for the pin landings


def _flip(T: Template, r: int, y: int) -> int:
    return r * T.height + (T.height - y if r % 2 else y)


def _obstacles(pl: Plan, placed: list, lib: dict, insts: dict, rows: int, W: int, R: Rules,
               T: Template) -> tuple[Obstacles, dict]:
    """Every cell's shapes as obstacles, owned by the net of its pin (or by itself), the
    phase stripes and the tiles' PC vias; and each instance pin's li1 (pin_li)."""
    obs = Obstacles()
    H = T.height

    pin_li = {}     # (inst, pin) -> (pin rect, [li rects of its component])
    for p in placed:
        c = lib[p.cell]
        rects = router.flat_rects(c, p.x, p.row * H, "MX" if p.row % 2 else "N")
        comp = router.components(rects)
        names = {}
        conns = inst_pins(insts[p.name]) if p.name in insts else {}
        for pin in c.pins:
            if pin.layer != "locali":
                continue
            pr = router.flat_rects(Cell("p", c.width, c.height, [pin_rect(pin)]), p.x,
                                   p.row * H, "MX" if p.row % 2 else "N")[0][1]
            for k, (l, r) in enumerate(rects):
                if l == "locali" and router.overlap(r, pr):
                    names[comp[k]] = conns.get(pin.name, pin.name if pin.name in
                                               ("VPWR", "VGND") else f"{p.name}.{pin.name}")
                    if pin.name in conns:
                        pin_li[(p.name, pin.name)] = (pr, [rr for kk, (ll, rr) in enumerate(rects)
                                                           if ll == "locali" and comp[kk] == comp[k]])
                    break
        for k, (l, r) in enumerate(rects):
            if l in router.SPACE:
                obs.add(l, r, names.get(comp[k], f"{p.name}#{comp[k]}"))
    # phase stripes and the tiles' PC vias (met2 / via1)
    via1 = R["via.size"] + 2 * R["m1.enclose_via"]
    for r in range(rows):
        for ph in range(PHASES):
            y = _flip(T, r, T.pc_track_y(ph))
            obs.add("metal2", (0, y - T.pc_track_w // 2, W, y + T.pc_track_w // 2), f"PC{ph}")
    for p in placed:
        c = lib[p.cell]
        if "pc_x" in c.props and p.phase is not None:
            x, y = p.x + c.props["pc_x"], _flip(T, p.row, T.pc_track_y(p.phase))
            obs.add("via1", (x - via1 // 2, y - via1 // 2, x + via1 // 2, y + via1 // 2),
                    f"PC{p.phase}")

    return obs, pin_li


def _phase_straps(G: Grid, W: int, rows: int, T: Template) -> dict[int, int]:
    """The grid columns of the met4 phase straps at the right, taken, with the nodes of
    each stripe's via2+via3 pad; {phase: column}."""
    px = Grid.px
    i_cells_end = LEFT_COLS + -(-W // px)
    pc_col = {ph: i_cells_end + 3 + 2 * ph for ph in range(PHASES)}
    for ph, i in pc_col.items():
        for j in range(G.ny):
            G.take(i, j, 1, f"PC{ph}")
        for r in range(rows):
            y = _flip(T, r, T.pc_track_y(ph))     # between two nodes: its pad needs four
            for dj in (-1, 0, 1, 2):
                G.take(i, (y - G.y0) // G.py + dj, 0, f"PC{ph}")

    return pc_col


def _pin_access(pl: Plan, G: Grid, obs: Obstacles, pin_li: dict, placed: list, R: Rules,
                T: Template, keep_going: bool) -> tuple[list, dict, list]:
    """A via stack from every instance pin up to the routing grid; (stacks, nets: their
    grid nodes per net, the pins without access when keep_going)."""
    nets: dict[str, list] = {}
    stacks = []
    # Per instance, all its pins; a pin that finds no clear stack undoes the instance's
    # stacks and the next pin order is tried (outputs have one li1 column, shared inputs
    # pads on both chains, so which goes first matters).
    p_row = {p.name: p.row for p in placed}
    no_access = []
    for i in pl.insts:
        ins_ = [n for p in sorted(CELLS[i.cell].inputs) for n in (p, p + "_N")]
        order = ["Y", "Y_N"] + ins_
        tries = 40
        rnd = random.Random(i.name)     # deterministic per instance
        for k in range(tries):   # a pin that failed goes first; later, shuffled orders
            done = []
            try:
                for name in order:
                    if (i.name, name) not in pin_li:
                        raise TrapezaError(f"{i.name}: pin {name} not found on li1")
                    pr, li = pin_li[(i.name, name)]
                    net = inst_pins(i)[name]
                    pref = _flip(T, p_row[i.name], OUT_VIA_Y if name in ("Y", "Y_N") else IN_VIA_Y)
                    a = router.choose_access(R, G, obs, net, pr, li, prefer_y=pref)
                    for l, rr in a.rects:
                        obs.add(l, rr, net)
                    G.take(*a.node, 0, net)
                    G.take(*a.partner, 0, net)
                    done.append(a)
                break
            except RouteError as e:
                for a in done:
                    for l, rr in a.rects:
                        obs.remove(l, rr, a.net)
                    del G.owner[(*a.node, 0)]
                    del G.owner[(*a.partner, 0)]
                if k == tries - 1:
                    if not keep_going:
                        raise TrapezaError(f"{pl.name}: {i.name}.{name}: {e}") from None
                    no_access.append(f"{i.name}.{name}")
                    done = []
                    break
                order.remove(name)
                order.insert(0, name)
                if k >= len(order):
                    rnd.shuffle(order)
        stacks += done
        for a in done:
            nets.setdefault(a.net, []).extend([a.node, a.partner])
    return stacks, nets, no_access


def _route(pl: Plan, G: Grid, nets: dict, W: int, progress) -> tuple[dict, dict, set]:
    """Route every net, ports to the nearer edge; (paths, each port's edge node, inputs)."""
    px = Grid.px
    ins = {r for n in pl.inputs for r in pl.rails(n)}
    outs = {r for n in pl.outputs for r in pl.rails(n)}
    left = [(0, j) for j in range(0, G.ny)]
    right = [(G.nx - 1, j) for j in range(0, G.ny)]
    # each port on the edge nearer its pins: the load values b_i feed the slice's last gate
    # and would otherwise cross every row from the left (n = 16 did not route that way)
    mid = LEFT_COLS + -(-W // px) / 2
    side = {n: sum(i for i, _ in nodes) / len(nodes) > mid for n, nodes in nets.items()}
    edges = {n: (right if side[n] else left) for n in nets if n in ins or n in outs}
    try:
        paths = router.route_all(G, nets, edges, progress=progress)
    except RouteError as e:
        raise TrapezaError(f"{pl.name}: routing failed: {e}") from None
    edge_pin = {}
    for n in edges:      # the edge node the net's tree reached
        col = G.nx - 1 if edges[n] is right else 0
        edge_pin[n] = next(p[-1][:2] for p in paths[n] if p[-1][0] == col and p[-1][:2] in edges[n])
    missing = sorted((ins | outs) - set(edge_pin))
    if missing:
        raise TrapezaError(f"{pl.name}: ports without a pin: {', '.join(missing)}")
    progress(f"{pl.name}: {len(paths)} nets routed")

    return paths, edge_pin, ins


def _draw_wires(R: Rules, G: Grid, top: Cell, stacks: list, paths: dict, edge_pin: dict,
                ins: set, x_lo: int, x_hi: int) -> None:
    """The pin stacks, the routed wires (gaps closed) and the port pins into `top`."""
    for a in stacks:
        for l, rr in a.rects:
            top.add(l, *rr)
    pad = router.node_pad(R) // 2
    w3 = R["m3.width"] // 2
    per_net: dict[str, dict[str, list]] = {}
    for n, ps in paths.items():
        per_net[n] = router.path_rects(R, G, ps)
    for a in stacks:     # landing pad and its stub to the partner node: never a lone pad (m3.6)
        x, y = G.xy(*a.node)
        xq = G.xy(*a.partner)[0]
        m3 = per_net.setdefault(a.net, {"metal3": [], "metal4": [], "via3": []})["metal3"]
        m3 += [(x - pad, y - pad, x + pad, y + pad), (min(x, xq) - w3, y - w3, max(x, xq) + w3, y + w3)]
    for n, by in per_net.items():
        for layer, rects in by.items():
            if layer == "via3":
                for r in rects:
                    top.add(layer, *r)
                continue
            for r in router.close_gaps(rects, R["m3.space" if layer == "metal3" else "m4.space"]):
                top.add(layer, *r)
    for n, (i, j) in edge_pin.items():
        x, y = G.xy(i, j)
        x0, x1 = (x_lo, x + pad) if i == 0 else (x - pad, x_hi)
        top.add("metal3", x0, y - w3, x1, y + w3)
        top.pin(n, "metal3", x0, y - w3, x1, y + w3, "input" if n in ins else "output")


def _draw_straps(R: Rules, G: Grid, T: Template, top: Cell, pc_col: dict, rows: int,
                 W: int) -> None:
    """The met4 phase straps with their stripe pads, and the met2 power straps at the left
    with each rail run out to its strap."""
    H, px = T.height, Grid.px
    pad = router.node_pad(R) // 2
    w3 = R["m3.width"] // 2
    via1 = R["via.size"] + 2 * R["m1.enclose_via"]
    v2 = R["via2.size"] + 2 * R["m2.enclose_via2"]
    v3 = R["via3.size"] + 2 * R["m3.enclose_via3"]
    for ph, i in pc_col.items():
        x = G.xy(i, 0)[0]
        top.add("metal4", x - w3, 0, x + w3, rows * H)
        top.pin(f"PC{ph}", "metal4", x - w3, rows * H - 2 * w3, x + w3, rows * H, "input", "clock")
        for r in range(rows):
            y = _flip(T, r, T.pc_track_y(ph))
            top.add("metal2", W, y - T.pc_track_w // 2, x + v2 // 2 + 45, y + T.pc_track_w // 2)
            top.add("via2", x - v2 // 2, y - v2 // 2, x + v2 // 2, y + v2 // 2)
            ph_h = -(-R["m3.area"] // (2 * pad)) // 2 // 5 * 5 + 10   # tall enough for m3.6
            top.add("metal3", x - pad, y - ph_h, x + pad, y + ph_h)
            top.add("via3", x - v3 // 2, y - v3 // 2, x + v3 // 2, y + v3 // 2)
            top.add("metal4", x - pad, y - pad, x + pad, y + pad)
    # power straps (met2) on the left, each rail run out to its strap with via1s
    sw = 600
    straps = {"VGND": -2 * px, "VPWR": -4 * px}    # strap centre x
    for net, xc in straps.items():
        top.add("metal2", xc - sw // 2, -T.rail_w // 2, xc + sw // 2, rows * H + T.rail_w // 2)
        top.pin(net, "metal2", xc - sw // 2, rows * H - sw, xc + sw // 2, rows * H, "inout",
                "ground" if net == "VGND" else "power")
    for k in range(rows + 1):
        net = "VGND" if k % 2 == 0 else "VPWR"
        xc, y = straps[net], k * H
        top.add("metal1", xc - sw // 2, y - T.rail_w // 2, 0, y + T.rail_w // 2)
        for dx in (-via1 // 2 - 40, via1 // 2 + 40):
            top.add("via1", xc + dx - via1 // 2, y - via1 // 2, xc + dx + via1 // 2, y + via1 // 2)


def layout(pl: Plan, R: Rules, T: Template, sizing: dict, progress=print,
           keep_going: bool = False) -> tuple[Cell, dict]:
    """The routed top cell (tiles as subcells, routing and straps in the top) and a summary.
    keep_going: record pins without access in the summary (["no_access"]) and stop before
    routing, instead of raising at the first."""
    placed, W = tiler.place(pl, R, T, sizing, gap_sites=GAP_SITES)
    rows = max(p.row for p in placed) + 1
    H = T.height
    lib = {c: CELLS[c].build(R, T, sizing) for c in {p.cell for p in placed}}
    px = Grid.px
    G = Grid(x0=-LEFT_COLS * px + px // 2, y0=0,
             nx=LEFT_COLS + -(-W // px) + RIGHT_COLS, ny=rows * T.n_tracks + 1)
    insts = {i.name: i for i in pl.insts}
    obs, pin_li = _obstacles(pl, placed, lib, insts, rows, W, R, T)
    pc_col = _phase_straps(G, W, rows, T)
    stacks, nets, no_access = _pin_access(pl, G, obs, pin_li, placed, R, T, keep_going)
    progress(f"{pl.name}: {len(stacks)} pin stacks")
    if no_access:
        return None, {"pin_stacks": len(stacks), "no_access": no_access}
    paths, edge_pin, ins = _route(pl, G, nets, W, progress)
    x_lo = G.xy(0, 0)[0] - px // 2
    x_hi = G.xy(G.nx - 1, 0)[0] + px // 2
    top = Cell(pl.name, x_hi - x_lo, rows * H)
    tiles_cell, _ = tiler.tiles_cell(pl, R, T, sizing, placed, W, lib)
    top.place(tiles_cell, "tiles", 0, 0)
    _draw_wires(R, G, top, stacks, paths, edge_pin, ins, x_lo, x_hi)
    _draw_straps(R, G, T, top, pc_col, rows, W)
    info = {"rows": rows, "row_width_um": W / 1000, "pin_stacks": len(stacks),
            "nets_routed": len(paths),
            "wire_nodes": sum(len(p) for ps in paths.values() for p in ps),
            "die_um": [round((x_hi - x_lo) / 1000, 3), round(rows * H / 1000, 3)],
            "origin_um": [x_lo / 1000, 0],
            # each plan instance's path in the extraction (extracted_nodes)
            "inst_paths": {n: "tiles/" + q for n, q in tiler.tile_paths(placed).items()
                           if n in insts}}
    return top, info


def extracted_nodes(d: Path, top: str, inst_paths: dict[str, str]):
    """A `nodes(inst, pin)` for a design's transistor-level proof (designs/crc/plan.simulate_macro): the net of an instance pin in the flat
    extraction (flat_extract; inst_paths: layout.json's). Flattening keeps each cell's pin
    labels as <path>.<pin>; Magic names a net after one of its labels and lists the others
    as `equiv` lines of the .ext, so an output rail can carry any of them."""
    ext = d / "flat" / "ext" / f"{top}.ext"
    if not ext.exists():
        raise TrapezaError(f"{ext} missing: extract the layout with flat_extract")
    text = ext.read_text()
    name = {n: n for n in re.findall(r'^(?:node|substrate) "([^"]+)"', text, re.M)}
    for a, b in re.findall(r'^equiv "([^"]+)" "([^"]+)"', text, re.M):
        if a in name or b in name:
            name[a] = name[b] = name.get(a) or name[b]
        else:
            raise TrapezaError(f"{ext}: equiv {a} {b} names no node")

    def nodes(inst, pin):
        label = f"{inst_paths[inst.name]}.{pin}"
        if label not in name:
            raise TrapezaError(f"{ext}: no net carries the label {label}")
        return name[label]
    return nodes


def flat_extract(d: Path, top: str, paths: list[Path]) -> Path:
    """Flat extraction of the routed top in d/flat/: <top>.c.spice (wire C) and
    <top>.rc.spice (wire R and C, each capacitance once: tools.magic.rc_netlist), each a
    subckt named <top>; returns d/flat. Flat, because extresist resolves only the cell it
    runs in and Magic's hierarchical netlist loses coupling between parent and child
    (docs/extraction.md). The cells' bulk labels (VNB on the p-well, VPB on the n-well) are
    dropped from the flat copy: with them, Magic may name the merged ground-and-substrate
    net after a VNB label and extresist then leaves the nfet sources on that node with no
    resistor to the VGND port (a floating ground; docs/extraction.md). The bulks stay
    connected through the taps and the wells."""
    flat = f"{top}_flat"
    (d / f"{flat}.mag").unlink(missing_ok=True)
    magic.run_tcl(d, "flatten", magic.flatten_tcl(top, flat), paths)
    mag = d / f"{flat}.mag"
    if not mag.exists():
        raise TrapezaError(f"magic wrote no {mag.name}")
    out, drop = [], False
    for ln in mag.read_text().splitlines():
        if ln.startswith("rlabel") and re.search(r"[./](VNB|VPB)$", ln):
            drop = True
            continue
        if not (drop and ln.startswith("port")):
            out.append(ln)
        drop = False
    fd = d / "flat"
    shutil.rmtree(fd, ignore_errors=True)
    fd.mkdir()
    # the flat copy under the top's own name, alone in its folder: its netlists' subckt is
    # <top>, like the plan's
    (fd / f"{top}.mag").write_text("\n".join(out) + "\n")
    mag.unlink()
    magic.run_tcl(fd, "extract", f"load {top}\n{magic.extract_tcl('ext')}{magic.rc_tcl(top, 'ext')}")
    magic.rc_netlist(fd, top, fd / f"{top}.rc.spice")
    return fd


def rewritten_drc(d: Path, top: str, leaves: dict[str, Path]) -> dict:
    """The routed GDS rewritten by KLayout from the cells' own GDS, with no patch of Magic's
    in a parent (abutment.rewrite_gds), in d/rewrite/: both decks on it."""
    rd = d / "rewrite"
    shutil.rmtree(rd, ignore_errors=True)
    rd.mkdir()
    gds = rd / f"{top}.gds"
    res = abutment.rewrite_gds(d / f"{top}.gds", leaves, gds)
    k = klayout.drc(gds, top)
    m = magic.gds_drc(gds, top)
    return {"klayout_drc": k["count"], "klayout_drc_why": k["why"], "magic_drc": m["count"],
            "magic_drc_why": m["why"], "dropped": res["dropped"]}


def pin_rect(pin):
    from ..tech.geom import Rect
    return Rect(pin.layer, pin.x0, pin.y0, pin.x1, pin.y1)


def build_layout(pl: Plan, build: Path, out: Path, T: Template = DEFAULT,
                 pex: bool = False, progress=print) -> dict:
    """Routed top .mag, GDS, Magic + KLayout DRC, LVS; returns the report (layout.json).
    pex: also the flat extraction (flat_extract): flat/<top>.c.spice (wire C) and
    flat/<top>.rc.spice (wire R and C)."""
    check_tools()
    R = default_rules()
    sizing = load_sizing(DEFAULT_SIZING, R)
    t0, times = time.time(), {}

    def lap(k):
        times[k] = round(time.time() - t0 - sum(times.values()), 1)
        progress(f"[{time.time() - t0:6.1f}s] {pl.name}: {k}")
    top, info = layout(pl, R, T, sizing, progress)
    lap("route")
    d = out.resolve()
    d.mkdir(parents=True, exist_ok=True)
    write_mag(top, d)
    def leaves(c):
        return {c.name} if not c.instances else set().union(*(leaves(i.cell) for i in c.instances))
    names = sorted(leaves(top))
    for n in names:
        if not (cell_dir(build.resolve(), n) / f"{n}.mag").exists():
            raise TrapezaError(f"cell {n} not built in {build / LIB}")
    top_name = pl.name
    paths = [cell_dir(build.resolve(), n) for n in names]
    log = magic.run_tcl(d, "check", magic.drc_tcl(top_name) + f"gds write {top_name}.gds\n"
                        f"lef write {top_name}.lef -hide\n" + magic.extract_tcl("ext") +
                        magic.lvs_tcl(f"{top_name}.lvs.spice"), paths)
    drc = magic.parse_drc(log, str(d / "check.log"))
    lap("magic drc, gds, extraction")
    if pex:
        flat_extract(d, top_name, paths)
        lap("flat C and R+C extraction")
    kdrc = klayout.drc(d / f"{top_name}.gds", top_name)
    lap("klayout drc")
    rewrite = rewritten_drc(d, top_name, {n: cell_dir(build.resolve(), n) / f"{n}.gds"
                                          for n in names})
    lap("klayout rewrite, both decks")
    sch = write_schematic(pl, d / f"{top_name}.sch.spice",
                                lambda c: cell_dir(build.resolve(), c) / f"{c}.cdl")
    lvs = netgen.lvs(d / f"{top_name}.lvs.spice", sch, top_name, d)
    lap("lvs")
    lef = d / f"{top_name}.lef"
    lef_pins = sorted(p for m in read_lef(lef).values() for p in m.pins) if lef.exists() else []
    rep = {"name": top_name, **info, "lef_pins": lef_pins, "magic_drc": drc["count"],
           "magic_drc_why": drc["why"], "magic_drc_at": drc["at"][:20],
           "klayout_drc": kdrc["count"], "klayout_drc_why": kdrc["why"],
           "lvs": "match" if lvs["match"] else lvs["final"], "flat": "flat" if pex else None,
           "rewrite": rewrite,
           "seconds": times}
    (d / "layout.json").write_text(json.dumps(rep, indent=1) + "\n")
    return rep
