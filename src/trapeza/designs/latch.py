# SPDX-License-Identifier: Apache-2.0
"""The enable latch (issue 5), after the ECRL register latch of seed 004 (Fig. 2).

In the paper a forward gate (A1, on phi1) takes the input, and a feedback buffer (I1)
returns the stored value to it so that it is kept for one full power-clock cycle; the
'enable' signal chooses between new data and the stored value. In this four-phase PFAL
library a gate's inputs must be valid during its evaluate and hold, i.e. they come from
the phase before; a loop therefore closes in one power-clock cycle only through one gate
per phase:

    phase k    mux2_1  S = EN, A = Q (fed back), B = D   -> M
    phase k+1  buf_1   M  -> F1
    phase k+2  buf_1   F1 -> F2
    phase k+3  buf_1   F2 -> Q      (the feedback buffer, read by the mux in the next cycle)

EN = 1 takes D, EN = 0 holds Q. The value circulates once per cycle; Q is valid in the
hold of phase k+3. D and EN are dual-rail inputs driven on phase k+3 (k-1) of the cycle
before. Deviations from the paper: see docs/latch.md.

Damaged copies (issue 8, "a cross-coupled gate in the latch cut"), each must be caught:

    feedback_crossed  (plan)    the feedback pair's rails crossed (Q_N -> A, Q -> A_N; in the
                                plan: inv_1 in place of the feedback buffer). The value is
                                lost in hold: Q alternates every cycle (ngspice).
    cross_gate_cut    (netlist) in the mux's extracted netlist, the gate of the cross-coupled
                                nfet that pulls Y down (gate Y_N) cut from Y_N and left floating.
                                Q sticks at 1 (ngspice).
    feedback_open     (plan)    the mux's A rails on a net nothing drives (QCUT). Caught by
                                the plan's connectivity check (`undriven`), NOT by ngspice:
                                with A and A_N both low, the PFAL mux re-evaluates from the
                                residual charge its own outputs keep after recovery and holds
                                the value by itself (docs/latch.md).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import TrapezaError
from ..library.cells import LIB
from ..assembly.plan import PHASES, Inst, Plan, rail, write_schematic
from ..sim.decks import corner, deck_head, run_probes, subckt_ports
from ..sim.stimulus import clock
from ..tech.corners import REF_CORNER, REF_LOAD, REF_RAMP

MUX, BUF = f"{LIB}__mux2_1", f"{LIB}__buf_1"
NAME = "trapeza_pfal_enlatch"
INV = f"{LIB}__inv_1"
PLAN_DAMAGES = ("feedback_open", "feedback_crossed")
NETLIST_DAMAGES = ("cross_gate_cut",)
DAMAGES = PLAN_DAMAGES + NETLIST_DAMAGES


def plan(phase: int = 0, name: str | None = None, damage: str | None = None) -> Plan:
    """The latch as a macro Plan (one row): mux on `phase`, buffers on the next three."""
    if not 0 <= phase < PHASES:
        raise TrapezaError(f"latch phase {phase} is not 0..{PHASES - 1}")
    if damage not in (None, *DAMAGES):
        raise TrapezaError(f"unknown latch damage {damage!r} (known: {', '.join(DAMAGES)})")
    fb = "QCUT" if damage == "feedback_open" else "Q"
    fb_cell = INV if damage == "feedback_crossed" else BUF
    name = name or NAME + (f"_p{phase}" if phase else "") + (f"_{damage}" if damage else "")
    ph = [(phase + j) % PHASES for j in range(PHASES)]
    pl = Plan(name)
    # gate names start with 'l' (not 'p'): the tiler orders them by phase after that
    pl.insts = [
        Inst("l_mux", MUX, ph[0], {"S": "EN", "A": fb, "B": "D", "Y": "M"}, "l.mux", 0),
        Inst("l_b1", BUF, ph[1], {"A": "M", "Y": "F1"}, "l.b1", 0),
        Inst("l_b2", BUF, ph[2], {"A": "F1", "Y": "F2"}, "l.b2", 0),
        Inst("l_fb", fb_cell, ph[3], {"A": "F2", "Y": "Q"}, "l.fb", 0),
    ]
    pl.inputs = ["D", "EN"]
    pl.outputs = ["Q"]
    return pl


def undriven(pl: Plan) -> list[str]:
    """Nets an instance reads that no instance drives and that are not plan inputs."""
    driven = {i.conns["Y"] for i in pl.insts} | set(pl.inputs)
    return sorted({n for i in pl.insts for p, n in i.conns.items()
                   if p != "Y" and n not in driven})


def write_netlist(pl: Plan, path: Path, pex_of, damage: str | None = None) -> Path:
    """The simulation netlist: the plan's schematic on the cells' extracted netlists
    (`pex_of(cell)` -> path). damage='cross_gate_cut' replaces the mux's netlist by a copy
    in which the cross-coupled nfet pulling Y down (gate on Y_N) has its gate on a floating
    node XCUT instead. (A cut pfet gate failed the latch with _hvt pfets; with pfet_01v8
    the same copy gave the right Q in every cycle, so it no longer proved anything.)"""
    if damage not in (None, *NETLIST_DAMAGES):
        raise TrapezaError(f"unknown netlist damage {damage!r}")
    if damage is None:
        return write_schematic(pl, path, pex_of)
    src = pex_of(MUX).read_text()
    cut = f"{MUX}_xcut"
    lines, done = [], 0
    for line in src.replace(f".subckt {MUX} ", f".subckt {cut} ").replace(
            f".ends {MUX}", f".ends {cut}").split("\n"):
        f = line.split()
        # extracted device: X<n> drain gate source bulk model ...; gate node Y_N.t<k>
        if (not done and len(f) > 5 and f[0].startswith("X") and "nfet" in f[5]
                and re.fullmatch(r"Y_N(\.t\d+)?", f[2])):
            f[2], done = "XCUT", 1
            line = " ".join(f)
        lines.append(line)
    if not done:
        raise TrapezaError(f"{pex_of(MUX)}: no nfet with its gate on Y_N")
    path.parent.mkdir(parents=True, exist_ok=True)
    cell_path = path.with_name(f"{cut}.spice")
    cell_path.write_text("\n".join(lines))
    write_schematic(pl, path, pex_of)
    text = re.sub(rf"^(Xl_mux .*) {MUX}$", rf"\1 {cut}", path.read_text(), flags=re.M)
    text = text.replace(".subckt", f".include {cell_path.resolve()}\n.subckt", 1)
    path.write_text(text)
    return path


# ------------------------------------------------------------------ behaviour and stimulus
@dataclass(frozen=True)
class Step:
    en: int
    d: int


def model(steps: list[Step], q0: int | None = None) -> list[int | None]:
    """Q after each cycle: D when EN = 1, else the value of the cycle before."""
    q, out = q0, []
    for s in steps:
        q = s.d if s.en else q
        out.append(q)
    return out


# write 1, hold 4 cycles while D toggles, write 0, hold 4 while D toggles, write 1, hold 1
DEFAULT_STEPS = ([Step(1, 1)] + [Step(0, d) for d in (0, 1, 0, 0)] + [Step(1, 0)]
                 + [Step(0, d) for d in (1, 0, 1, 1)] + [Step(1, 1), Step(0, 0)])

LEAD = 1   # an idle power-clock cycle first; latch cycle c is power-clock cycle c + LEAD


def simulate(pl: Plan, netlist: Path, steps: list[Step], corner_name: str, workdir: Path,
             T: float = REF_RAMP, cload: float = REF_LOAD, probe_gates: bool = True) -> dict:
    """ngspice on the plan's netlist: ideal trapezoidal power-clocks (ramp T), D and EN as
    dual-rail trapezoids on the phase before the mux, 10 fF on the Q rails. Every gate
    output is read mid-hold of its phase in every latch cycle (probe_gates=False: only Q,
    for an extracted layout whose internal nets carry Magic's names).
    Returns {'trace': {(cycle, inst): (v_true, v_false)}, 'vdd': v, 'deck': path}."""
    c = corner(corner_name)
    ports = subckt_ports(netlist, pl.name)
    mux = next(i for i in pl.insts if i.cell == MUX)
    k_in = (mux.phase - 1) % PHASES
    n_cyc = len(steps) + LEAD + 1
    # rshunt: a gate-only node left undriven (the damaged copy's cut feedback) still has a
    # DC path; 1 Tohm changes nothing else measurably
    lines = deck_head(pl.name, c, netlist, ports, options="method=gear klu rshunt=1e12")
    lines += [f"VPC{k} PC{k} 0 {clock(k, T, c.vdd, n_cyc)}" for k in range(PHASES)]
    for net, bit in (("D", lambda s: s.d), ("EN", lambda s: s.en)):
        # read by the mux in power-clock cycle c + LEAD; phase k_in drives it in the same
        # cycle when k_in < mux phase, else (mux on phase 0) in the cycle before
        back = 1 if k_in > mux.phase else 0
        level = [0] * n_cyc
        for cyc, s in enumerate(steps):
            level[cyc + LEAD - back] = bit(s)
        t, f = pl.rails(net)
        lines.append(f"V{t} {t} 0 {clock(k_in, T, c.vdd, n_cyc, level)}")
        lines.append(f"V{f} {f} 0 {clock(k_in, T, c.vdd, n_cyc, [1 - v for v in level])}")
    lines.append(f"Xlatch {' '.join(ports)} {pl.name}")
    for net in pl.outputs:
        for r in pl.rails(net):
            lines.append(f"Cl_{r} {r} 0 {cload:g}")
    probes = []
    for cyc in range(len(steps)):
        for i in pl.insts:
            if not probe_gates and i.conns["Y"] not in pl.outputs:
                continue
            # an instance on a phase before the mux's belongs to the next power-clock cycle
            t_mid = (4 * (cyc + LEAD) + (i.phase - mux.phase) % PHASES + mux.phase + 1.5) * T
            y = rail(i.conns["Y"])
            for k, node in enumerate((y, y + "_N")):
                path = node if node in ports else f"xlatch.{node}"
                probes.append((cyc, i.name, k, path, t_mid))
    deck = workdir / f"{pl.name}.{c.name}.spice"
    trace = run_probes(lines, probes, 4 * n_cyc * T, T, deck)
    return {"trace": {k: tuple(v) for k, v in trace.items()}, "vdd": c.vdd, "deck": deck}


def decode(vt: float, vf: float, vdd: float, swing: float = 0.9) -> int | None:
    """Dual-rail level: 1 / 0 when one rail is >= swing*VDD and the other <= (1-swing)*VDD."""
    if vt >= swing * vdd and vf <= (1 - swing) * vdd:
        return 1
    if vf >= swing * vdd and vt <= (1 - swing) * vdd:
        return 0
    return None


def check(pl: Plan, steps: list[Step], result: dict, swing: float = 0.9) -> dict:
    """Decode Q (the feedback buffer's output) mid-hold every cycle and compare with the
    model. Returns {'q': [...], 'expected': [...], 'failures': [...], 'worst_margin_v': v}
    where worst_margin_v is the smallest (high rail - low rail) of Q over all cycles."""
    want = model(steps)
    fb = next(i for i in pl.insts if i.conns["Y"] in pl.outputs)
    vdd = result["vdd"]
    q, fails, margin = [], [], []
    for cyc, s in enumerate(steps):
        vt, vf = result["trace"][(cyc, fb.name)]
        bit = decode(vt, vf, vdd, swing)
        q.append(bit)
        margin.append(abs(vt - vf))
        if bit != want[cyc]:
            mode = "write" if s.en else "hold"
            fails.append(f"cycle {cyc} ({mode}, EN={s.en} D={s.d}): Q={vt:.3f} V, "
                         f"Q_N={vf:.3f} V, expected {want[cyc]}")
    return {"q": q, "expected": want, "failures": fails,
            "worst_margin_v": round(min(margin), 3)}


# ------------------------------------------------------------------ command line
def add_arguments(p) -> None:
    p.add_argument("--out", type=Path, default=Path("build"))
    p.add_argument("--corner", default=REF_CORNER)
    p.add_argument("--damage", choices=DAMAGES, default=None,
                   help="simulate the damaged copy (must fail)")
    p.add_argument("--layout", action="store_true",
                   help="also route the latch (trapeza.router) and check DRC and LVS")


def run_cli(args) -> int:
    pl = plan(damage=args.damage if args.damage in PLAN_DAMAGES else None,
              name=f"{NAME}_{args.damage}" if args.damage in NETLIST_DAMAGES else None)
    cells = args.out.resolve() / LIB / "cells"
    missing = sorted({i.cell for i in pl.insts
                      if not (cells / i.cell / f"{i.cell}.pex.spice").exists()})
    if missing:
        raise TrapezaError(f"cells not built in {cells}: {', '.join(missing)} (run `make cells`)")
    out = args.out.resolve() / "latch" / pl.name
    write_schematic(pl, out / f"{pl.name}.sch.spice", lambda c: cells / c / f"{c}.cdl")
    net = write_netlist(pl, out / f"{pl.name}.pex.spice", lambda c: cells / c / f"{c}.pex.spice",
                        args.damage if args.damage in NETLIST_DAMAGES else None)
    for n in undriven(pl):
        print(f"  FAIL net {n} is read but not driven (plan connectivity)")
    res = simulate(pl, net, DEFAULT_STEPS, args.corner, out / "sim")
    r = check(pl, DEFAULT_STEPS, res)
    print(f"{pl.name} at {args.corner}: Q per cycle {r['q']}, expected {r['expected']}, "
          f"smallest rail difference {r['worst_margin_v']} V")
    for f in r["failures"]:
        print(f"  FAIL {f}")
    if getattr(args, "layout", False):
        from ..assembly.layout import build_layout
        lay = build_layout(pl, args.out, out / "layout")
        print(f"{pl.name}: routed layout {lay['die_um'][0]} x {lay['die_um'][1]} um, Magic DRC "
              f"{lay['magic_drc']}, KLayout DRC {lay['klayout_drc']}, LVS {lay['lvs']}")
        if lay["magic_drc"] or lay["klayout_drc"] or lay["lvs"] != "match":
            raise TrapezaError(f"{pl.name}: routed layout is not clean "
                               f"(see {out / 'layout' / 'layout.json'})")
    if undriven(pl):
        raise TrapezaError(f"{pl.name}: undriven nets {', '.join(undriven(pl))}")
    if r["failures"]:
        raise TrapezaError(f"{pl.name}: {len(r['failures'])} cycles do not match the model")
    return 0
