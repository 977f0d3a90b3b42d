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
from dataclasses import dataclass, replace as _replace
from pathlib import Path

from ... import TrapezaError
from ...library.cells import CELLS, LIB
from .model import check_params, lfsr
from ...sim.decks import corner, deck_head, run_probes, subckt_ports
from ...sim.stimulus import clock, clock_param
from ...tech.corners import REF_LOAD, REF_RAMP
from .slice_model import EXTERNAL_PHASE, ZERO, build_datapath, simulate
from ...assembly.plan import (PHASES, Inst, Plan, inst_pins, port_key, rail,  # noqa: F401
                              write_schematic, write_verilog)

MAX_WIDTH = 32


@dataclass(kw_only=True)
class CrcPlan(Plan):
    """The CRC macro's plan: the generic plan (assembly/plan.py) with the CRC it computes."""
    width: int
    poly: int
    init: int
    fixed: bool


def _cell(base: str) -> str:
    return f"{LIB}__{base}"


def plan(width: int = 16, poly: int = 0x1021, init: int = 0x6363, fixed: bool = False,
         name: str | None = None, wrong_phase: str | None = None) -> CrcPlan:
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
    pl = CrcPlan(name, width=width, poly=poly, init=init, fixed=fixed)
    # fixed polynomial: g_i = 0 removes PA_i and PG_i (and the gates that make them)
    removed = {f"{k}{i}" for i in range(width) if fixed and not (poly >> i) & 1
               for k in ("PA", "PG")}
    for g in dp.gates:
        row = g.slice if g.slice is not None else int(g.name[1:].split(".")[0])
        inst_name = rail(g.name)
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
    pl.inputs = sorted(seen, key=port_key)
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


def sources(pl: Plan, st: Stimulus, T: float | None, vdd: float | None) -> list[str]:
    """Power-clocks, the dual-rail control/message trapezoids on their driving phase, and the
    static G/B levels. Model cycle c is power-clock cycle c + LEAD. A net read by phase
    (p + 1) mod 4 in model cycle c is driven by phase p = EXTERNAL_PHASE[net] in the cycle
    whose hold covers that read: the same cycle, or the one before when p = 3. With T and
    vdd None, in the deck's params T and VDD (a session that sweeps them)."""
    if T is None:
        draw, level_of = clock_param, (lambda bit: "{VDD}" if bit else "0")
    else:
        draw = lambda ph, n, gate=None: clock(ph, T, vdd, n, gate)  # noqa: E731
        level_of = lambda bit: f"{vdd * bit:g}"                     # noqa: E731
    n_cyc = st.cycles + LEAD
    out = [f"VPC{k} PC{k} 0 {draw(k, n_cyc + 1)}" for k in range(PHASES)]
    sch = _schedule(pl, st)
    for net in pl.inputs:
        base = net if net in EXTERNAL_PHASE else re.match(r"[A-Za-z]+", net).group(0)
        t, f = pl.rails(net)
        if base in ("g", "b"):
            bit = ((pl.poly if base == "g" else pl.init) >> int(net[1:])) & 1
            out += [f"V{t} {t} 0 {level_of(bit)}", f"V{f} {f} 0 {level_of(1 - bit)}"]
            continue
        ph = EXTERNAL_PHASE[base]
        back = 1 if ph == PHASES - 1 else 0
        level = [0] * n_cyc
        for c, lv in enumerate(sch):
            level[c + LEAD - back] = lv[base]
        out.append(f"V{t} {t} 0 {draw(ph, n_cyc, level)}")
        out.append(f"V{f} {f} 0 {draw(ph, n_cyc, [1 - v for v in level])}")
    return out


def register_trace(pl: Plan, st: Stimulus, w, T: float) -> dict:
    """Register rails read from a waveform (sim.waves.Wave with v(<rail>) of every output
    rail) mid-hold of their phase in every cycle, as simulate_macro probes them:
    {(cycle, inst): (v_true, v_false)}, compare's trace."""
    tr = {}
    for cyc in range(st.cycles):
        for i in pl.insts:
            if i.conns["Y"] not in pl.outputs:
                continue
            t = (4 * (cyc + LEAD) + i.phase + 1.5) * T
            y = rail(i.conns["Y"])
            tr[(cyc, i.name)] = (w.at(f"v({y})", t), w.at(f"v({y}_N)", t))
    return tr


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
            y = rail(i.conns["Y"])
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
                        f"{rail(inst.conns['Y'])}={vt:.3f} V, _N={vf:.3f} V, model {want}")
    last = st.cycles - 1
    bits = [decoded.get((last, rail(f"s{i}.mux"))) for i in range(pl.width)]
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
    from ...library.sizing import DEFAULT_SIZING, load_sizing
    from ...tech.rules import default_rules
    from ...tech.template import DEFAULT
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
