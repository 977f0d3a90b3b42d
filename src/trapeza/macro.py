# SPDX-License-Identifier: Apache-2.0
"""The CRC macro's logical plan and its transistor-level proof.

The plan maps the slice model (slice_model.build_datapath) gate by gate onto library cells,
every net dual rail (NET / NET_N), each instance clocked by its gate's phase:

    buf -> buf_1   rbuf -> rbuf0_1 (A, R)   xor -> xor2_1   and -> and2_1
    mux -> mux2_2 (S = sel, A = in0, B = in1; x2: it drives the register net); a mux whose in0 is the constant 0 is
           sel & in1 -> and2_1 (A = sel, B = in1), so no constant rails are needed.

Programmable (default, the paper's unit): the polynomial bits G[i] and initial value bits
B[i] are static dual-rail pins. Fixed: they are folded into the logic at generation —
g_i = 1 makes the AND a buffer of R0, g_i = 0 removes the polynomial gates and makes the
slice XOR a buffer; b_i = 0 / 1 makes the load MUX a reset-low / reset-high buffer of R3.

Rows (the tiler's plan): one per slice, [poly AND, poly MUX, slice gates by phase], taps
at both ends and every 15 um. The schematic netlist written here is the LVS reference: it
comes from this plan, never from the layout.
"""
from __future__ import annotations

import re
import time
from dataclasses import dataclass, field, replace as _replace
from pathlib import Path
from string import Template as StrTemplate

from . import TrapezaError
from .cells import CELLS, LIB
from .crc import check_params, lfsr
from .sim import BENCHES, corner, deck_head, pc_pwl, run_probes, subckt_ports
from .tech.corners import REF_LOAD, REF_RAMP
from .slice_model import EXTERNAL_PHASE, ZERO, build_datapath, simulate

MAX_WIDTH = 32
PHASES = 4


@dataclass(frozen=True)
class Inst:
    name: str          # e.g. s3_xor
    cell: str          # library cell
    phase: int
    conns: dict        # logical pin (A, B, R, S, Y) -> logical net
    gate: str          # slice-model gate name it implements
    row: int           # slice row it is placed in
    tap: int | None = None   # the phase track its PC pin is tapped to (None: its phase)

    @property
    def pc(self) -> int:
        return self.phase if self.tap is None else self.tap


@dataclass
class Plan:
    width: int
    poly: int
    init: int
    fixed: bool
    name: str
    insts: list[Inst] = field(default_factory=list)
    inputs: list[str] = field(default_factory=list)    # logical input nets (dual rail)
    outputs: list[str] = field(default_factory=list)   # CR0..CR(n-1)

    def rails(self, net: str) -> tuple[str, str]:
        return _rail(net), _rail(net) + "_N"

    def ports(self) -> list[str]:
        """Top ports: dual-rail inputs, dual-rail CRC outputs, phases, rails."""
        p = [r for n in self.inputs for r in self.rails(n)]
        p += [r for n in self.outputs for r in self.rails(n)]
        return p + [f"PC{k}" for k in range(PHASES)] + ["VPWR", "VGND"]


def _rail(net: str) -> str:
    """Logical net -> SPICE/Verilog-safe rail name (s3.d -> s3_d)."""
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def _cell(base: str) -> str:
    return f"{LIB}__{base}"


def plan(width: int = 16, poly: int = 0x1021, init: int = 0x6363, fixed: bool = False,
         name: str | None = None, wrong_phase: str | None = None) -> Plan:
    """wrong_phase: a damaged copy for tests, the named instance's power-clock tap moved to
    the next phase track (its logical phase, which the model uses, is unchanged)."""
    if not 2 <= width <= MAX_WIDTH:
        raise TrapezaError(f"macro width {width} is outside what the tiler supports "
                           f"(2..{MAX_WIDTH})")
    try:
        check_params(width, poly, init)
    except ValueError as e:
        raise TrapezaError(str(e)) from None
    if fixed and not poly & 1:
        raise TrapezaError(f"fixed polynomial {poly:#x} has no x^0 term; the fixed tiler "
                           "needs g0 = 1 (use the programmable unit)")
    name = name or (f"trapeza_crc{width}_{poly:0{(width + 3) // 4}x}_{init:0{(width + 3) // 4}x}"
                    + ("_fixed" if fixed else ""))
    dp = build_datapath(width)
    pl = Plan(width, poly, init, fixed, name)
    # fixed polynomial: g_i = 0 removes PA_i and PG_i (and the gates that make them)
    removed = {f"{k}{i}" for i in range(width) if fixed and not (poly >> i) & 1
               for k in ("PA", "PG")}
    for g in dp.gates:
        row = g.slice if g.slice is not None else int(g.name[1:].split(".")[0])
        inst_name = _rail(g.name)
        ins = list(g.inputs)
        if fixed and g.kind == "and" and g.name.startswith("p"):
            i = int(g.name[1:].split(".")[0])
            if (poly >> i) & 1:
                pl.insts.append(Inst(inst_name, _cell("buf_1"), g.phase, {"A": "R0", "Y": g.output},
                                     g.name, row))
            continue
        if g.output in removed:
            continue
        if fixed and g.kind == "xor" and ins[1] in removed:
            pl.insts.append(Inst(inst_name, _cell("buf_1"), g.phase, {"A": ins[0], "Y": g.output},
                                 g.name, row))
            continue
        if fixed and g.kind == "mux" and ins[2].startswith("b"):
            bit = (init >> int(ins[2][1:])) & 1
            pl.insts.append(Inst(inst_name, _cell(f"rbuf{bit}_1"), g.phase,
                                 {"A": ins[1], "R": ins[0], "Y": g.output}, g.name, row))
            continue
        if g.kind == "buf":
            conns = {"A": ins[0]}
        elif g.kind == "rbuf":
            conns = {"A": ins[0], "R": ins[1]}
            cell = "rbuf0_1"
        elif g.kind in ("xor", "and"):
            conns = {"A": ins[0], "B": ins[1]}
        elif g.kind == "mux" and ins[1] == ZERO:
            conns, cell = {"A": ins[0], "B": ins[2]}, "and2_1"
        elif g.kind == "mux":
            # the register mux drives the routed register net, the next slice and the
            # output pin: x2 trees, or the previous cycle's idle residual wins (docs/macro.md)
            conns, cell = {"S": ins[0], "A": ins[1], "B": ins[2]}, "mux2_2"
        else:
            raise TrapezaError(f"no cell for gate {g.name} ({g.kind})")
        if g.kind in ("buf", "xor", "and"):
            cell = {"buf": "buf_1", "xor": "xor2_1", "and": "and2_1"}[g.kind]
        conns["Y"] = g.output
        pl.insts.append(Inst(inst_name, _cell(cell), g.phase, conns, g.name, row))
    driven = {i.conns["Y"] for i in pl.insts}
    seen: dict[str, None] = {}
    for i in pl.insts:
        for pin, net in i.conns.items():
            if pin != "Y" and net not in driven:
                seen.setdefault(net)
    pl.inputs = sorted(seen, key=_port_key)
    pl.outputs = [f"CR{i}" for i in range(width)]
    if wrong_phase:
        if wrong_phase not in {i.name for i in pl.insts}:
            raise TrapezaError(f"wrong_phase: no instance {wrong_phase}")
        pl.insts = [i if i.name != wrong_phase else
                    _replace(i, tap=(i.phase + 1) % PHASES) for i in pl.insts]
    for i in pl.insts:
        if i.cell not in CELLS:
            raise TrapezaError(f"plan uses {i.cell}, which is not in the library")
    return pl


def _port_key(net: str):
    m = re.fullmatch(r"([A-Za-z]+)(\d*)", net)
    return (m.group(1), int(m.group(2) or -1)) if m else (net, 0)


def inst_pins(inst: Inst) -> dict[str, str]:
    """Cell pin -> top-level rail for one instance."""
    out = {}
    for pin, net in inst.conns.items():
        t, f = _rail(net), _rail(net) + "_N"
        out[pin], out[f"{pin}_N"] = t, f
    out.update({"PC": f"PC{inst.pc}", "VPWR": "VPWR", "VGND": "VGND", "VPB": "VPWR",
                "VNB": "VGND"})
    return out


def write_schematic(pl: Plan, path: Path, cdl_of) -> Path:
    """The LVS reference netlist: top subckt of cell instances, with the cells' CDL.
    `cdl_of(cell)` returns the path of a cell's CDL (or, for simulation, its netlist)."""
    cells = sorted({i.cell for i in pl.insts})
    lines = [f"* {pl.name}: generated by trapeza from the logical plan, do not edit"]
    lines += [f".include {cdl_of(c)}" for c in cells]
    lines.append(f".subckt {pl.name} {' '.join(pl.ports())}")
    order = {c: subckt_ports(cdl_of(c), c) for c in cells}
    for i in pl.insts:
        pins = inst_pins(i)
        lines.append(f"X{i.name} {' '.join(pins[p] for p in order[i.cell])} {i.cell}")
    lines.append(f".ends {pl.name}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def write_verilog(pl: Plan, path: Path) -> Path:
    """Structural Verilog of the plan (cell instances, dual-rail nets, power pins)."""
    ports = pl.ports()
    lines = [f"// {pl.name}: generated by trapeza from the logical plan, do not edit",
             f"module {pl.name} ({', '.join(ports)});"]
    ins = [r for n in pl.inputs for r in pl.rails(n)] + [f"PC{k}" for k in range(PHASES)]
    outs = [r for n in pl.outputs for r in pl.rails(n)]
    lines += [f"  input {p};" for p in ins] + [f"  output {p};" for p in outs]
    lines += ["  inout VPWR;", "  inout VGND;"]
    wires = sorted({r for i in pl.insts for r in inst_pins(i).values()} - set(ports))
    lines += [f"  wire {w};" for w in wires]
    for i in pl.insts:
        conn = ", ".join(f".{p}({n})" for p, n in inst_pins(i).items())
        lines.append(f"  {i.cell} {i.name} ({conn});")
    lines.append("endmodule")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------ transistor-level proof
@dataclass
class Stimulus:
    bits: list[int]
    reset_cycles: int = 1

    @property
    def cycles(self) -> int:
        return self.reset_cycles + len(self.bits)


def _schedule(pl: Plan, st: Stimulus) -> list[dict]:
    """Per cycle: the levels of m and R0..R3 as the slice model consumes them."""
    sch = [{"R0": 0, "R1": 1, "R2": 1, "R3": 1, "m": 0} for _ in range(st.reset_cycles)]
    sch += [{"R0": 1, "R1": 0, "R2": 0, "R3": 0, "m": b} for b in st.bits]
    return sch


LEAD = 1   # an idle power-clock cycle before the model's cycle 0 (sources of phase 3
           # for model cycle 0 evaluate in it)


def sources(pl: Plan, st: Stimulus, T: float, vdd: float) -> list[str]:
    """Power-clocks, the dual-rail control/message trapezoids on their driving phase, and the
    static G/B levels. Model cycle c is power-clock cycle c + LEAD. A net read by phase
    (p + 1) mod 4 in model cycle c is driven by phase p = EXTERNAL_PHASE[net] in the cycle
    whose hold covers that read: the same cycle, or the one before when p = 3."""
    n_cyc = st.cycles + LEAD
    out = [f"VPC{k} PC{k} 0 {pc_pwl(k, T, vdd, n_cyc + 1)}" for k in range(PHASES)]
    sch = _schedule(pl, st)
    for net in pl.inputs:
        base = net if net in EXTERNAL_PHASE else re.match(r"[A-Za-z]+", net).group(0)
        t, f = pl.rails(net)
        if base in ("g", "b"):
            bit = ((pl.poly if base == "g" else pl.init) >> int(net[1:])) & 1
            out += [f"V{t} {t} 0 {vdd * bit:g}", f"V{f} {f} 0 {vdd * (1 - bit):g}"]
            continue
        ph = EXTERNAL_PHASE[base]
        back = 1 if ph == PHASES - 1 else 0
        level = [0] * n_cyc
        for c, lv in enumerate(sch):
            level[c + LEAD - back] = lv[base]
        out.append(f"V{t} {t} 0 {pc_pwl(ph, T, vdd, n_cyc, level)}")
        out.append(f"V{f} {f} 0 {pc_pwl(ph, T, vdd, n_cyc, [1 - v for v in level])}")
    return out


def simulate_macro(pl: Plan, netlist: Path, st: Stimulus, corner_name: str, workdir: Path,
                   T: float = REF_RAMP, subckt: str | None = None, probe_gates: bool = True,
                   cload: float = REF_LOAD, nodes=None) -> dict:
    """Run the macro netlist in ngspice and read, mid-hold, every gate output of the plan
    (per phase) and the CRC register after each cycle. `nodes(inst, pin)` names the net of
    an instance pin where the netlist's names differ from the plan's (an extraction).
    Returns {'trace': {(cycle, inst): (v_true, v_false)}, 'vdd': v}."""
    c = corner(corner_name)
    top = subckt or pl.name
    ports = subckt_ports(netlist, top)
    lines = deck_head(pl.name, c, netlist, ports)
    lines += sources(pl, st, T, c.vdd)
    lines.append(f"Xmacro {' '.join(ports)} {top}")
    for net in pl.outputs:   # the register outputs carry the bench's 10 fF load
        for r in pl.rails(net):
            lines.append(f"Cl_{r} {r} 0 {cload:g}")
    probes = []
    for cyc in range(st.cycles):
        for i in pl.insts:
            if not probe_gates and i.conns["Y"] not in pl.outputs:
                continue
            t_mid = (4 * (cyc + LEAD) + i.phase + 1.5) * T
            y = _rail(i.conns["Y"])
            pair = (y, y + "_N") if nodes is None else (nodes(i, "Y"), nodes(i, "Y_N"))
            for k, node in enumerate(pair):
                # a top port is visible as is, an internal net inside Xmacro
                probes.append((cyc, i.name, k, node if node in ports else f"xmacro.{node}",
                               t_mid))
    trace = run_probes(lines, probes, 4 * (st.cycles + LEAD + 1) * T, T,
                       workdir / f"{pl.name}.{c.name}.spice")
    return {"trace": trace, "vdd": c.vdd}


def compare(pl: Plan, st: Stimulus, result: dict, swing: float = 0.9) -> dict:
    """Compare the transistor trace with the slice model, phase by phase, and decode the
    CRC. Returns {'crc': int|None, 'expected': int, 'mismatches': [...]}."""
    model = simulate(pl.width, pl.poly, pl.init, st.bits, reset_cycles=st.reset_cycles)
    vdd = result["vdd"]
    mism = []
    by_name = {i.name: i for i in pl.insts}
    decoded: dict[tuple[int, str], int | None] = {}
    for (cyc, iname), (vt, vf) in result["trace"].items():
        inst = by_name[iname]
        if vt >= swing * vdd and vf <= (1 - swing) * vdd:
            bit = 1
        elif vf >= swing * vdd and vt <= (1 - swing) * vdd:
            bit = 0
        else:
            bit = None
        decoded[(cyc, iname)] = bit
        want = model.trace[4 * cyc + inst.phase + 1].get(inst.gate)
        if want is not None and bit != want:
            mism.append(f"cycle {cyc} {inst.gate} ({inst.cell} on PC{inst.pc}): "
                        f"{_rail(inst.conns['Y'])}={vt:.3f} V, _N={vf:.3f} V, model {want}")
    last = st.cycles - 1
    bits = [decoded.get((last, _rail(f"s{i}.mux"))) for i in range(pl.width)]
    crc = None if None in bits else sum(b << i for i, b in enumerate(bits))
    expected = lfsr(pl.width, pl.poly, pl.init, st.bits)
    return {"crc": crc, "expected": expected, "mismatches": mism,
            "model_register": model.register}


# ------------------------------------------------------------------ command line
def write_plan_views(pl: Plan, out: Path, cdl_of) -> dict:
    """Verilog, LVS schematic and a short report for a plan, into `out` (atomically)."""
    import json
    import shutil
    tmp = out.with_name(out.name + ".partial")
    shutil.rmtree(tmp, ignore_errors=True)
    tmp.mkdir(parents=True)
    try:
        write_verilog(pl, tmp / f"{pl.name}.v")
        write_schematic(pl, tmp / f"{pl.name}.sch.spice", cdl_of)
        rep = report(pl)
        (tmp / "report.json").write_text(json.dumps(rep, indent=1) + "\n")
    except BaseException:
        shutil.rmtree(tmp, ignore_errors=True)
        raise
    shutil.rmtree(out, ignore_errors=True)
    tmp.rename(out)
    return rep


def report(pl: Plan, sizing: dict | None = None) -> dict:
    """Instance, transistor and cell-area counts of a plan (cells only, no routing)."""
    from .sizing import DEFAULT_SIZING, load_sizing
    from .tech.rules import default_rules
    from .template import DEFAULT
    R = default_rules()
    sizing = sizing or load_sizing(DEFAULT_SIZING, R)
    per_cell: dict[str, int] = {}
    for i in pl.insts:
        per_cell[i.cell] = per_cell.get(i.cell, 0) + 1
    tr = sum(len(CELLS[c].schematic(sizing).devices) * k for c, k in per_cell.items())
    area = sum(CELLS[c].build(R, DEFAULT, sizing).width * DEFAULT.height * k
               for c, k in per_cell.items()) / 1e6
    rows = {}
    for i in pl.insts:
        rows.setdefault(i.row, []).append(i.cell)
    return {"name": pl.name, "width": pl.width, "poly": f"{pl.poly:#x}", "init": f"{pl.init:#x}",
            "fixed": pl.fixed, "instances": len(pl.insts), "transistors": tr,
            "cell_area_um2": round(area, 2), "cells": per_cell,
            "cells_per_slice": {r: len(v) for r, v in sorted(rows.items())}}


def add_arguments(p) -> None:
    p.add_argument("--width", default="16", help="CRC width n (default 16)")
    p.add_argument("--poly", default="0x1021", help="generator polynomial, x^n implied")
    p.add_argument("--init", default="0x6363", help="initial register load")
    p.add_argument("--fixed", action="store_true",
                   help="fold polynomial and init into the logic (default: programmable pins)")
    p.add_argument("--out", type=Path, default=Path("build"))
    p.add_argument("--layout", action="store_true",
                   help="also route the macro (trapeza.router) and check it: Magic and "
                        "KLayout DRC, netgen LVS against the plan (build/macro/<name>/layout)")
    p.add_argument("--rc", action="store_true",
                   help="with --layout: also the flat extraction, layout/<name>.c.spice (wire "
                        "C) and <name>.rc.spice (wire R and C, each capacitance once)")
    p.add_argument("--liberty", action="store_true",
                   help="with --layout: extract with wire capacitance and measure the macro "
                        "Liberty at tt (ngspice, about 15 min at n = 16): <name>.lib")


def run_cli(args) -> int:
    from .crc import _parse_int
    from .sizing import DEFAULT_SIZING, load_sizing  # noqa: F401 (validates the table)
    width = _parse_int("width", args.width)
    lib = getattr(args, "liberty", False)
    if lib and not getattr(args, "layout", False):
        raise TrapezaError("--liberty needs --layout (it is measured on the routed extraction)")
    if getattr(args, "rc", False) and not getattr(args, "layout", False):
        raise TrapezaError("--rc needs --layout (it extracts the routed layout)")
    pl = plan(width, _parse_int("poly", args.poly), _parse_int("init", args.init), args.fixed)
    cells = args.out.resolve() / LIB / "cells"
    missing = sorted({i.cell for i in pl.insts if not (cells / i.cell / f"{i.cell}.cdl").exists()})
    if missing:
        raise TrapezaError(f"cells not built in {cells}: {', '.join(missing)} (run `make cells`)")
    out = args.out.resolve() / "macro" / pl.name
    rep = write_plan_views(pl, out, lambda c: cells / c / f"{c}.cdl")
    # the tiler's rows as tile .mag files and their (unrouted) top, with a GDS of it
    from . import tiler
    from .sizing import DEFAULT_SIZING as S, load_sizing as L
    from .tech.rules import default_rules
    from .template import DEFAULT
    from .verify import magic
    R = default_rules()
    top, _ = tiler.write_tiles(pl, R, DEFAULT, L(S, R), out / "tiles")
    d = magic.drc(out / "tiles", top.name)
    rep["tiles_magic_drc"] = d["count"]
    print(f"{pl.name}: tiles in {out / 'tiles'}, Magic DRC {d['count']}")
    print(f"{pl.name}: {rep['instances']} cells, {rep['transistors']} transistors, "
          f"{rep['cell_area_um2']} um2 of cells -> {out}")
    if getattr(args, "layout", False):
        from .macro_layout import build_layout
        lay = build_layout(pl, args.out, out / "layout", pex=lib or getattr(args, "rc", False))
        rw = lay["rewrite"]
        bad = [k for k in ("magic_drc", "klayout_drc") if lay[k]] + \
            [f"{k} of the KLayout-written GDS" for k in ("magic_drc", "klayout_drc") if rw[k]] + \
            (["lvs"] if lay["lvs"] != "match" else [])
        print(f"{pl.name}: routed layout {lay['die_um'][0]} x {lay['die_um'][1]} um, Magic DRC "
              f"{lay['magic_drc']}, KLayout DRC {lay['klayout_drc']}, LVS {lay['lvs']}; "
              f"rewritten by KLayout from the cells' GDS: Magic DRC {rw['magic_drc']}, "
              f"KLayout DRC {rw['klayout_drc']}")
        if bad:
            raise TrapezaError(f"{pl.name}: routed layout fails {', '.join(bad)} "
                               f"(see {out / 'layout' / 'layout.json'})")
        rep["layout"] = {k: lay[k] for k in ("die_um", "magic_drc", "klayout_drc", "lvs")}
        rep["layout"]["rewrite"] = f"{rw['magic_drc']} / {rw['klayout_drc']}"
    if lib:
        from .macro_liberty import write_macro_liberty
        print(f"{pl.name}: measuring the macro Liberty at tt (ngspice on the extraction)",
              flush=True)
        t0 = time.time()
        d = write_macro_liberty(pl, out / "layout", out / f"{pl.name}.lib",
                                progress=lambda s: print(s, flush=True))
        rep["liberty"] = {"file": f"{pl.name}.lib", "seconds": round(time.time() - t0),
                          "setup_ns": round(d["setup"] * 1e9, 3),
                          "hold_ns": round(d["hold"] * 1e9, 3),
                          "energy_fJ": round(d["energy_per_cycle"] * 1e15, 1),
                          "leakage_nW": round(d["leakage"] * 1e9, 3)}
        print(f"{pl.name}: Liberty {out / f'{pl.name}.lib'} ({rep['liberty']['seconds']} s)")
    (out / "report.md").write_text(report_md(pl, rep))
    return 0


def report_md(pl: Plan, rep: dict) -> str:
    """The macro's short report: cells per slice, transistors, area, checks."""
    per_slice: dict[int, list[str]] = {}
    for i in pl.insts:
        per_slice.setdefault(i.row, []).append(i.cell.split("__")[1])
    kinds = sorted({tuple(sorted(v)) for v in per_slice.values()})
    lines = [f"# {pl.name} (generated by trapeza macro, do not edit)", "",
             f"n = {pl.width}, polynomial {pl.poly:#x}, init {pl.init:#x}, "
             f"{'fixed at generation' if pl.fixed else 'programmable (G/B pins)'}", "",
             "| cells | transistors | cell area um2 | die um | Magic / KLayout DRC | LVS "
             "| KLayout-written GDS: Magic / KLayout DRC |",
             "|---|---|---|---|---|---|---|"]
    lay = rep.get("layout", {})
    die = " x ".join(str(v) for v in lay.get("die_um", [])) or "not routed"
    lines.append(f"| {rep['instances']} | {rep['transistors']} | {rep['cell_area_um2']} | {die} "
                 f"| {lay.get('magic_drc', '-')} / {lay.get('klayout_drc', '-')} "
                 f"| {lay.get('lvs', '-')} | {lay.get('rewrite', '-')} |")
    lines += ["", "Cells per slice (row):", ""]
    for k in kinds:
        rows = [r for r, v in per_slice.items() if tuple(sorted(v)) == k]
        lines.append(f"- {len(k)} cells ({', '.join(k)}): {len(rows)} slice(s)")
    if "liberty" in rep:
        lb = rep["liberty"]
        lines += ["", f"Liberty (tt): {lb['file']}, setup {lb['setup_ns']} ns, hold "
                  f"{lb['hold_ns']} ns to the reading power-clock; energy "
                  f"{lb.get('energy_fJ', '-')} fJ per cycle, leakage {lb.get('leakage_nW', '-')} "
                  f"nW; measured in {lb['seconds']} s."]
    return "\n".join(lines) + "\n"
