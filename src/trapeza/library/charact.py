# SPDX-License-Identifier: Apache-2.0
"""Characterization of every logic cell on its Magic-extracted R+C netlist (issue 4).

One ngspice session per (cell, corner) runs benches/pfal_char.spice.tmpl: ideal dual-rail
sources on phase 1 feed a driver stage of the same family (trapeza_pfal__buf_1) on phase 2,
which feeds the cell on phase 3; the session sweeps the ramp time T with alterparam/reset.

The deck holds several copies of the stage side by side:
  load copies  one per output load C_L (each rail loaded), each with its own PC and VPWR
               source, so delay, transition, energy per cycle and input charge are measured;
  skew copies  at the reference load, sources and drivers shifted by s*T (s < 0: data
               arrive early and leave early; s > 0: late), for setup and hold;
  ideal copy   at the reference load, inputs from ideal trapezoids that return fully to
               0 V (no driver stage): the energy a cell draws when not driven by cells.
Each copy runs every input combination after every other (a de Bruijn sequence, after a
warm-up cycle), so each delay, transition and setup/hold is the worst over every one-cycle
input history, and the energy is the mean over them (min and max kept as its spread).

Definitions (all measured from the waveforms, nothing assumed):
  digital PC edge   the power-clock crossing VDD/2 (mid-ramp of evaluate: rising edge);
  cell_rise         the rail that evaluates to 1 crossing VDD/2, minus the PC rising edge;
  rise_transition   its 10%..90% VDD time (from evaluate start if it starts above 10%);
  energy per cycle  integral over one 4T cycle of the power drawn from the cell's PC source
                    plus its DC VPWR (well) source, both rails loaded with C_L; mean over
                    the cycles after the warm-up (every history), min and max beside it;
  swing             in the hold window the rail at 1 stays >= SWING*VDD and the rail at 0
                    <= (1-SWING)*VDD (asserted; failure names cell, corner, node);
  leakage           DC operating points (its own session, `leakage`): PC + VPWR power of
                    each state a stopped power-clock can leave (idle; hold with each input
                    combination), at the gmin where a tenfold lower gmin moves every state
                    by < 1 %; the cell's value is its most leaking state;
  residual          the highest voltage on any output rail during idle. The pfet_01v8
                    bulks sit on DC VPWR, so the rail that was high is left at about |Vtp|
                    after recovery: it is measured and reported, not claimed to be zero;
  setup / hold      at the latest (earliest) data skew that still passes the swing and
                    function check: PC rising edge minus the data rail's rising VDD/2 time
                    (data rail's falling VDD/2 time minus the PC rising edge);
  input cap         charge into the cell's input rail during the driver's evaluate ramp,
                    divided by the voltage it reaches.
"""
from __future__ import annotations

import hashlib
import itertools
import json
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from string import Template as StrTemplate

from .. import TrapezaError
from .cells import CELLS, CellSpec
from ..paths import BENCHES, pdk
from ..formats.parasitics import differences, fingerprint
from ..sim.decks import subckt_ports
from ..tech.corners import (CORNERS, REF_LOAD, REF_RAMP, RESIDUAL_LIMIT,  # noqa: F401
                            SWING, corner)   # (CORNERS, RESIDUAL_LIMIT: the tests read them here)
from ..tools import ngspice
from ..sim.stimulus import pwl_param, starts
from ..sim.waves import Wave

# Characterized corners (Liberty, Verilog checks), each paired with an RC corner in
# tech/timing.toml. `trapeza views --corners ...` runs any of these.
DRIVER = "trapeza_pfal__buf_1"
TABLE_RAMPS = (25e-9, 50e-9, 100e-9, 250e-9)   # Liberty index_1 (must all pass)
PROBE_RAMPS = (2.5e-9, 5e-9, 10e-9)     # swept and reported (pass or fail), not in the tables
TABLE_LOADS = (1e-15, 2e-15, 5e-15, 10e-15, 20e-15)  # Liberty index_2, on each rail
SKEWS = (-0.75, -0.5, -0.25, 0.5, 0.75, 1.0, 1.25)  # data skew, fraction of T
PHASE_AT = (1.0, 1.5, 3.0, 3.5)   # sample points in a cycle, units of T from evaluate start
PHASE_NAMES = ("evaluate_end", "hold_mid", "recover_end", "idle_mid")
ANALYSIS_VERSION = "4"            # bump when the analysis changes: invalidates cached results
STEPS = 100                       # time steps per ramp time (tmax = T/STEPS)
# Phase of each stage (a cycle of phase p starts its evaluate at (p + 4m) T)
PH_SRC, PH_DRV, PH_DUT = 1, 2, 3


def logic_cells() -> list[str]:
    return [n for n, s in CELLS.items() if s.kind == "logic"]


def ramp_tag(T: float) -> str:
    """The ngspice value string for a ramp (also the wave file name): 2.5n, 25n, 250n."""
    return f"{T * 1e9:g}n"


def de_bruijn(n: int) -> list[int]:
    """A cyclic sequence of 0..n-1 of length n*n in which every ordered pair (u, v), u = v
    included, follows once (de Bruijn B(n, 2), by concatenating Lyndon words)."""
    a, out = [0] * 3, []

    def db(t: int, p: int) -> None:
        if t > 2:
            if 2 % p == 0:
                out.extend(a[1:p + 1])
            return
        a[t] = a[t - p]
        db(t + 1, p)
        for j in range(a[t - p] + 1, n):
            a[t] = j
            db(t + 1, t)
    db(1, 1)
    return out


def sequence(spec: CellSpec) -> list[dict[str, int]]:
    """Input combinations, one per cycle: every combination after every other (and after
    itself), so each delay, transition and setup/hold is the worst over every one-cycle
    input history: a de Bruijn sequence d of the combinations, preceded by a warm-up cycle
    of d's last element, which closes the cycle (d[-1] -> d[0])."""
    ins = spec.inputs
    combos = [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]
    d = [combos[i] for i in de_bruijn(len(combos))]
    return [d[-1]] + d


# ------------------------------------------------------------------------------------ deck

@dataclass
class Copy:
    tag: str
    load: float
    skew: float
    energy: bool      # own PC/VPWR sources, input current probes
    ideal: bool = False   # inputs from ideal trapezoids on the driver's phase, no driver


@dataclass
class Bench:
    spec: CellSpec
    corner: str
    copies: list[Copy]
    seq: list[dict[str, int]]
    ramps: tuple[float, ...]
    vectors: list[str] = field(default_factory=list)

    @property
    def outputs(self) -> list[str]:
        return list(self.spec.function)


def _copy_lines(b: Bench, cp: Copy, ports: list[str], dports: list[str], L: list[str],
                vec: list[str]) -> None:
    """One copy of the stage into the deck lines L and the saved vectors vec: its power
    sources (energy copies), its drivers (or ideal inputs), its loads and the cell; the
    copy's node map is kept on it (cp.node) for the analysis."""
    spec, seq, ins, outs = b.spec, b.seq, b.spec.inputs, b.outputs
    allcyc = list(range(len(seq)))
    j = cp.tag
    k = f"{cp.skew:+.4f}".replace("+", "p").replace("-", "m").replace(".", "")
    node = {"VGND": "0", "VNB": "0"}
    if cp.energy:
        L.append(f"Vpc_{j} pc_{j} 0 {pwl_param(starts(PH_DUT, allcyc))}")
        L.append(f"Vvp_{j} vp_{j} 0 {{VDD}}")
        node.update(PC=f"pc_{j}", VPWR=f"vp_{j}", VPB=f"vp_{j}")
        vec += [f"v(pc_{j})", f"i(Vpc_{j})", f"i(Vvp_{j})"]
    else:
        node.update(PC="pcs", VPWR="vpwr", VPB="vpwr")
    for x in ins:
        if cp.ideal:
            node[x], node[x + "_N"] = f"id_{x}_{j}", f"id_{x}n_{j}"
            for r, cyc in ((x, [m for m in allcyc if seq[m][x]]),
                           (x + "_N", [m for m in allcyc if not seq[m][x]])):
                L.append(f"Vid_{r}_{j} {node[r]} 0 {pwl_param(starts(PH_DRV, cyc))}")
            vec += [f"v({node[x]})", f"v({node[x + '_N']})"]
            continue
        dn = {"A": f"src_{x}_{k}", "A_N": f"src_{x}n_{k}", "PC": f"pcd_{k}",
              "Y": f"d_{x}_{j}", "Y_N": f"d_{x}n_{j}", "VPWR": "vpwr", "VPB": "vpwr",
              "VGND": "0", "VNB": "0"}
        L.append(f"Xd_{x}_{j} " + " ".join(dn[p] for p in dports) + f" {DRIVER}")
        if cp.energy:
            L.append(f"Vm_{x}_{j} d_{x}_{j} i_{x}_{j} 0")
            L.append(f"Vm_{x}n_{j} d_{x}n_{j} i_{x}n_{j} 0")
            node[x], node[x + "_N"] = f"i_{x}_{j}", f"i_{x}n_{j}"
            vec += [f"i(Vm_{x}_{j})", f"i(Vm_{x}n_{j})"]
        else:
            node[x], node[x + "_N"] = f"d_{x}_{j}", f"d_{x}n_{j}"
        vec += [f"v({node[x]})", f"v({node[x + '_N']})"]
    for o in outs:
        node[o], node[o + "_N"] = f"o_{o}_{j}", f"o_{o}n_{j}"
        L.append(f"C_{o}_{j} o_{o}_{j} 0 {cp.load:g}")
        L.append(f"C_{o}n_{j} o_{o}n_{j} 0 {cp.load:g}")
        vec += [f"v(o_{o}_{j})", f"v(o_{o}n_{j})"]
    L.append(f"Xdut_{j} " + " ".join(node.get(p, "0") for p in ports) + f" {spec.name}")
    cp.node = node  # type: ignore[attr-defined]


def make_bench(spec: CellSpec, corner_name: str, netlists: dict[str, Path], ramps,
               loads=TABLE_LOADS, skews=SKEWS, ideal: bool = False) -> tuple[str, Bench]:
    """The deck and its description. `ideal`: one more copy at the reference load whose
    inputs are ideal trapezoids returning fully to 0 V (no driver stage), for the energy
    a cell draws when not driven by library cells."""
    c = corner(corner_name)
    seq = sequence(spec)
    n = len(seq)
    copies = [Copy(f"l{i}", cl, 0.0, True) for i, cl in enumerate(loads)]
    if ideal and REF_LOAD in loads:
        copies.append(Copy("id", REF_LOAD, 0.0, True, ideal=True))
    copies += [Copy(f"s{i}", REF_LOAD, s, False) for i, s in enumerate(skews) if s != 0.0]
    b = Bench(spec, corner_name, copies, seq, tuple(ramps))
    ins, outs = spec.inputs, b.outputs
    ports = subckt_ports(netlists[spec.name], spec.name)
    dports = subckt_ports(netlists[DRIVER], DRIVER)
    known = {"VPWR", "VPB", "VGND", "VNB", "PC"} | set(ins) | {i + "_N" for i in ins} \
        | set(outs) | {o + "_N" for o in outs}
    unknown = [p for p in ports if p not in known]
    if unknown:
        raise TrapezaError(f"{spec.name}: the bench does not know ports {unknown} "
                           f"(function inputs {ins}, outputs {outs})")
    for p in known - {"VPB", "VNB"}:
        if p not in ports:
            raise TrapezaError(f"{spec.name}: extracted netlist lacks port {p}")
    L, vec = [], []
    allcyc = list(range(n))
    # DUT power-clock: one source per energy copy, a shared one for the skew copies
    L.append(f"Vpcs pcs 0 {pwl_param(starts(PH_DUT, allcyc))}")
    shifts = sorted({cp.skew for cp in copies})
    for s in shifts:
        k = f"{s:+.4f}".replace("+", "p").replace("-", "m").replace(".", "")
        L.append(f"Vpcd_{k} pcd_{k} 0 {pwl_param(starts(PH_DRV + s, allcyc))}")
        for x in ins:
            ones = [m for m in allcyc if seq[m][x]]
            zeros = [m for m in allcyc if not seq[m][x]]
            L.append(f"Vsrc_{x}_{k} src_{x}_{k} 0 {pwl_param(starts(PH_SRC + s, ones))}")
            L.append(f"Vsrc_{x}n_{k} src_{x}n_{k} 0 {pwl_param(starts(PH_SRC + s, zeros))}")
    vec.append("v(pcs)")
    for cp in copies:
        _copy_lines(b, cp, ports, dports, L, vec)
    b.vectors = vec
    inc = "\n".join(f".include {p.resolve()}" for p in
                    dict.fromkeys([netlists[DRIVER], netlists[spec.name]]))
    deck = StrTemplate((BENCHES / "pfal_char.spice.tmpl").read_text()).substitute(
        cell=spec.name, corner=c.name, driver=DRIVER,
        models=pdk() / "libs.tech" / "combined" / "continuous", fet=c.fet, includes=inc,
        vdd=c.vdd, temp=c.temp, circuit="\n".join(L), ramps=" ".join(map(ramp_tag, ramps)),
        periods=PH_DUT + 4 * n, steps=STEPS, vectors=" ".join(vec))
    return deck, b


# --------------------------------------------------------------------------------- analysis

class CharError(TrapezaError):
    pass


def _check_copy(b: Bench, w: Wave, cp: Copy, T: float, vdd: float) -> list[str]:
    """Function and swing of every cycle of one copy; returns failure texts (empty: pass)."""
    errs = []
    for m, combo in enumerate(b.seq):
        want = b.spec.evaluate(combo)
        ev0 = (PH_DUT + 4 * m) * T
        for o in b.outputs:
            hi, lo = (o, o + "_N") if want[o] else (o + "_N", o)
            hmin = w.extreme(f"v({cp.node[hi]})", ev0 + T, ev0 + 2 * T)[0]
            lmax = w.extreme(f"v({cp.node[lo]})", ev0 + T, ev0 + 2 * T)[1]
            if hmin < SWING * vdd:
                errs.append(f"node {hi} (copy {cp.tag}) cycle {m} inputs {combo}: "
                            f"min {hmin:.3f} V in hold, want >= {SWING * vdd:.3f} V")
            if lmax > (1 - SWING) * vdd:
                errs.append(f"node {lo} (copy {cp.tag}) cycle {m} inputs {combo}: "
                            f"max {lmax:.3f} V in hold, want <= {(1 - SWING) * vdd:.3f} V")
    return errs


def _energies(b: Bench, w: Wave, cp: Copy, T: float, vdd: float) -> list[float]:
    """Energy of each cycle after the warm-up (which starts from an uncharged state): the
    copy's PC source and its DC VPWR (well) source over the cell's whole cycle, 4 T."""
    ipc, ivp = w.v(f"i(Vpc_{cp.tag})"), w.v(f"i(Vvp_{cp.tag})")
    vpc = w.v(f"v(pc_{cp.tag})")
    return [w.integral(lambda i: -vpc[i] * ipc[i] - vdd * ivp[i], ev0, ev0 + 4 * T)
            for ev0 in ((PH_DUT + 4 * m) * T for m in range(1, len(b.seq)))]


def _input_energies(b: Bench, w: Wave, cp: Copy, T: float) -> dict[str, list[float]]:
    """Energy into each dual-rail input pair from its driver, per cycle after the warm-up
    (both rails, v * i over the cell's whole cycle). Negative: the cell gives energy back
    to its driver's power-clock (its evaluation couples the input rail up while the
    driver holds), energy that a capacitor load would not return."""
    out = {}
    for x in b.spec.inputs:
        f = []
        for r in (x, x + "_N"):
            v, i = w.v(f"v({cp.node[r]})"), w.v(f"i(Vm_{r.replace('_N', 'n')}_{cp.tag})")
            f.append(lambda k, v=v, i=i: v[k] * i[k])
        out[x] = [w.integral(lambda k: f[0](k) + f[1](k), ev0, ev0 + 4 * T)
                  for ev0 in ((PH_DUT + 4 * m) * T for m in range(1, len(b.seq)))]
    return out


def _measure_copy(b: Bench, w: Wave, cp: Copy, T: float, vdd: float) -> tuple[dict, list]:
    """Delay, transition, fall, residual, energy, input capacitance and energy, truth and
    phase samples of one energy copy over every cycle; and the crossings it could not find."""
    d = {"delay": {}, "trans": {}, "fall": {}, "residual": {}, "energy": [], "cin": {},
         "truth": [], "pc_cap": [], "phases": [], "w_in": _input_energies(b, w, cp, T)}
    pc = f"v(pc_{cp.tag})"
    missing: list[str] = []
    ipc = w.v(f"i(Vpc_{cp.tag})")
    for m, combo in enumerate(b.seq):
        want = b.spec.evaluate(combo)
        ev0 = (PH_DUT + 4 * m) * T
        t_pc = w.cross(pc, vdd / 2, ev0, ev0 + T)
        t_pcf = w.cross(pc, vdd / 2, ev0 + 2 * T, ev0 + 3 * T, rising=False)
        row = {"in": combo, "want": want}
        for o in b.outputs:
            hi = o if want[o] else o + "_N"
            n = f"v({cp.node[hi]})"
            t50 = w.cross(n, vdd / 2, ev0, ev0 + 2 * T)
            t10 = w.cross(n, 0.1 * vdd, ev0, ev0 + 2 * T)
            if t10 is None and w.at(n, ev0) >= 0.1 * vdd:
                t10 = ev0  # the rail starts above 10 % (a residual): from evaluate start
            t90 = w.cross(n, 0.9 * vdd, ev0, ev0 + 2 * T)
            tf = w.cross(n, vdd / 2, ev0 + 2 * T, ev0 + 4 * T, rising=False)
            if None in (t_pc, t50, t10, t90):
                missing.append(f"node {hi} (copy {cp.tag}) cycle {m} inputs {combo}: "
                               "no 10/50/90 % rising crossing in evaluate/hold")
                continue
            d["delay"].setdefault(hi, []).append(t50 - t_pc)
            d["trans"].setdefault(hi, []).append(t90 - t10)
            d["fall"].setdefault(hi, []).append(None if tf is None else tf - t_pcf)
            for r in (o, o + "_N"):
                rn = f"v({cp.node[r]})"
                d["residual"].setdefault(r, []).append(
                    w.extreme(rn, ev0 + 3 * T, ev0 + 4 * T)[1])
                row[r] = w.at(rn, ev0 + 1.5 * T)
        # samples at the end of evaluate, mid-hold, end of recovery, mid-idle
        d["phases"].append({r: [w.at(f"v({cp.node[r]})", ev0 + k * T) for k in PHASE_AT]
                            for o in b.outputs for r in (o, o + "_N")})
        if m > 0:  # the warm-up cycle starts from an uncharged state
            # PC pin capacitance: charge in evaluate over VDD, less the loaded rails
            q = w.integral(lambda i: -ipc[i], ev0, ev0 + T)
            d["pc_cap"].append(q / vdd - len(b.outputs) * cp.load)  # one rail per output
        for x in b.spec.inputs:
            r = x if combo[x] else x + "_N"
            cur = w.v(f"i(Vm_{r.replace('_N', 'n')}_{cp.tag})")
            e0 = (PH_DRV + 4 * m) * T
            q = w.integral(lambda i: cur[i], e0, e0 + T)
            vin = w.at(f"v({cp.node[r]})", e0 + T)
            d["cin"].setdefault(r, []).append(q / vin)
        d["truth"].append(row)
    d["energy"] = _energies(b, w, cp, T, vdd)
    return d, missing


def _skews(b: Bench, w: Wave, res: dict, T: float, vdd: float) -> None:
    """Setup and hold into `res`, from the skew copies (reference load) and the unskewed
    reference copy: the latest and earliest passing skew, and the crossings there."""
    ok = {0.0: not any(c.load == REF_LOAD and c.energy and not c.ideal
                       and c.tag in res["fail"] for c in b.copies)}
    for cp in b.copies:
        if not cp.energy:
            ok[cp.skew] = cp.tag not in res["fail"]
    ref = next(c for c in b.copies if c.energy and not c.ideal and c.load == REF_LOAD)
    late = 0.0
    for s in sorted(k for k in ok if k > 0):
        if not ok[s]:
            break
        late = s
    early = 0.0
    for s in sorted((k for k in ok if k < 0), reverse=True):
        if not ok[s]:
            break
        early = s
    res["skew_ok"] = {f"{k:g}": v for k, v in sorted(ok.items())}
    res["skew_pass"] = (early, late)

    def copy_at(s):
        return ref if s == 0.0 else next(c for c in b.copies if not c.energy and c.skew == s)
    setup, hold = [], []
    for m, combo in enumerate(b.seq):
        ev0 = (PH_DUT + 4 * m) * T
        t_pc = w.cross("v(pcs)", vdd / 2, ev0, ev0 + T)
        for x in b.spec.inputs:
            r = x if combo[x] else x + "_N"
            cl, ce = copy_at(late), copy_at(early)
            tr = w.cross(f"v({cl.node[r]})", vdd / 2, ev0 - 2 * T, ev0 + 2 * T)
            tf = w.cross(f"v({ce.node[r]})", vdd / 2, ev0 - 2 * T, ev0 + 3 * T, rising=False)
            if tr is not None:
                setup.append(t_pc - tr)
            if tf is not None:
                hold.append(tf - t_pc)
    res["setup"] = max(setup) if setup else None
    res["hold"] = max(hold) if hold else None
    res["setup_bounded"] = late < max(SKEWS)
    res["hold_bounded"] = early > min(SKEWS)


def analyse_ramp(b: Bench, w: Wave, T: float, vdd: float) -> dict:
    """Everything measured at one ramp time. Raises nothing: failures are listed."""
    res = {"T": T, "fail": {}, "loads": {}}
    for cp in b.copies:
        e = _check_copy(b, w, cp, T, vdd)
        if e:
            res["fail"][cp.tag] = e
    for cp in (c for c in b.copies if c.energy):
        if cp.tag in res["fail"]:
            continue
        if cp.ideal:
            res["ideal_energy"] = _energies(b, w, cp, T, vdd)
            continue
        d, missing = _measure_copy(b, w, cp, T, vdd)
        if missing:
            res["fail"][cp.tag] = missing
            continue
        res["loads"][cp.load] = d
    _skews(b, w, res, T, vdd)
    return res


def _every_ramp(out: dict, per: dict[float, dict], b: Bench) -> None:
    """Into `out`, for every ramp swept (probe ramps included): which loads pass and the
    first failure, and the energy at the reference load (with ideal inputs too)."""
    out["energy_vs_ramp"] = {}
    out["probe"] = {}
    for T, r in sorted(per.items()):
        bad = [e for tag, errs in r["fail"].items() if tag.startswith("l") for e in errs]
        lf = sorted({c.load for c in b.copies if c.energy and not c.ideal
                     and c.tag in r["fail"]})
        out["probe"][ramp_tag(T)] = {
            "pass_fF": [round(cl * 1e15, 3) for cl in sorted(r["loads"])],
            "fail_fF": [round(cl * 1e15, 3) for cl in lf],
            "first_failure": bad[0] if bad else None}
        d = r["loads"].get(REF_LOAD)
        if d and d["energy"]:
            out["energy_vs_ramp"][ramp_tag(T)] = sum(d["energy"]) / len(d["energy"])
        if r.get("ideal_energy"):
            out.setdefault("energy_ideal_vs_ramp", {})[ramp_tag(T)] = \
                sum(r["ideal_energy"]) / len(r["ideal_energy"])


def _summarise(spec: CellSpec, corner_name: str, per: dict[float, dict], vdd: float,
               b: Bench) -> dict:
    """Tables over (ramp, load) from the per-ramp analyses; raises for a table point failing."""
    for T in TABLE_RAMPS:
        if T not in per:
            continue
        r = per[T]
        bad = [e for tag, errs in r["fail"].items() if tag.startswith("l") for e in errs]
        if bad:
            raise CharError(f"{spec.name} at {corner_name}, ramp {T * 1e9:g} ns: "
                            f"{bad[0]} ({len(bad)} failures)")
    tab = [T for T in TABLE_RAMPS if T in per]
    rails = [r for o in spec.function for r in (o, o + "_N")]
    loads = sorted(per[tab[0]]["loads"]) if tab else []
    out = {"cell": spec.name, "corner": corner_name, "vdd": vdd, "swing": SWING,
           "ramps": tab, "loads": loads, "ref_load": REF_LOAD, "rails": rails, "inputs": spec.inputs}

    def table(f):
        return [[f(per[T]["loads"][cl]) for cl in loads] for T in tab]
    out["cell_rise"] = {r: table(lambda d, r=r: max(d["delay"][r])) for r in rails}
    out["rise_transition"] = {r: table(lambda d, r=r: max(d["trans"][r])) for r in rails}
    # energy: the mean over the histories, with its spread (min, max) stated beside it
    out["energy"] = table(lambda d: sum(d["energy"]) / len(d["energy"]))
    out["energy_min"] = table(lambda d: min(d["energy"]))
    out["energy_max"] = table(lambda d: max(d["energy"]))
    # energy into each input pair from its driver, per cycle (mean over the histories)
    out["input_energy"] = {x: table(lambda d, x=x: sum(d["w_in"][x]) / len(d["w_in"][x]))
                           for x in spec.inputs}
    falls = [f for T in tab for d in per[T]["loads"].values() for r in rails
             for f in d["fall"].get(r, []) if True]
    out["fall_crosses_half"] = all(f is not None for f in falls)
    ref = per[REF_RAMP]["loads"][REF_LOAD]
    out["ref"] = {
        "delay": {r: max(ref["delay"][r]) for r in rails},
        "fall": {r: (None if None in ref["fall"][r] else max(ref["fall"][r])) for r in rails},
        "energy": sum(ref["energy"]) / len(ref["energy"]),
        "energy_min": min(ref["energy"]),
        "energy_max": max(ref["energy"]),
        "truth": ref["truth"],
        "phases": ref["phases"],
    }
    out["residual"] = {r: max(v for T in tab for d in per[T]["loads"].values()
                              for v in d["residual"][r]) for r in rails}
    out["residual_ref"] = {r: max(ref["residual"][r]) for r in rails}
    hmin, lmax = [], []
    for T in tab:
        for d in per[T]["loads"].values():
            for row in d["truth"]:
                for o in spec.function:
                    hi, lo = (o, o + "_N") if row["want"][o] else (o + "_N", o)
                    hmin.append(row[hi])
                    lmax.append(row[lo])
    out["hold_high_min"], out["hold_low_max"] = min(hmin), max(lmax)
    out["cin"] = {p: max(v for T in tab for d in per[T]["loads"].values()
                         for v in d["cin"].get(p, [])) for p in
                  [r for x in spec.inputs for r in (x, x + "_N")]}
    out["pc_cap"] = max(v for d in per[REF_RAMP]["loads"].values() for v in d["pc_cap"])
    for T in tab:
        for k in ("setup", "hold"):
            if per[T][k] is None:
                raise CharError(f"{spec.name} at {corner_name}, ramp {T * 1e9:g} ns: no data "
                                f"rail edge found for {k}")
    out["setup"] = [per[T]["setup"] for T in tab]
    out["hold"] = [per[T]["hold"] for T in tab]
    out["skew_pass"] = {ramp_tag(T): per[T]["skew_pass"] for T in tab}
    _every_ramp(out, per, b)
    return out


# ---------------------------------------------------------------------------------- leakage

# ngspice puts gmin across every junction; its default (1e-12 S) carries more current than
# the cells leak. The leakage of each state is read at each gmin of this ladder, in one
# session, and taken where lowering gmin tenfold moves it by less than GMIN_SETTLED.
GMIN_LADDER = tuple(10.0 ** -k for k in range(12, 23))
GMIN_SETTLED = 0.01


def leak_states(spec: CellSpec) -> list[tuple[str, int, dict[str, int]]]:
    """DC states a stopped power-clock can leave a cell in: idle (PC and every input rail at
    0) and hold (PC at VDD) with each input combination on its dual rails. (name, PC, inputs)"""
    ins = spec.inputs
    combos = [dict(zip(ins, bits)) for bits in itertools.product((0, 1), repeat=len(ins))]
    return [("idle", 0, {})] + [
        ("hold " + " ".join(f"{x}={c[x]}" for x in ins), 1, c) for c in combos]


def _leak_copy(spec: CellSpec, j: int, pc: int, combo: dict, ports, vdd: float) -> list[str]:
    """Copy j of the cell in one DC state, its own PC and VPWR sources, `p{j}` its power."""
    node = {"VGND": "0", "VNB": "0", "PC": f"pc{j}", "VPWR": f"vp{j}", "VPB": f"vp{j}"}
    L = [f"Vpc{j} pc{j} 0 {vdd * pc:g}", f"Vvp{j} vp{j} 0 {vdd:g}"]
    for x in spec.inputs:
        for r, v in ((x, combo.get(x, 0)), (x + "_N", 1 - combo[x] if combo else 0)):
            node[r] = f"in{j}_{r}"
            L.append(f"Vin{j}_{r} {node[r]} 0 {vdd * v:g}")
    L.append(f"X{j} " + " ".join(node.get(p, f"o{j}_{p}") for p in ports) + f" {spec.name}")
    if combo:
        # the latch is bistable at a DC operating point: start it in the state evaluation
        # leaves (the function of the inputs); checked after the run
        for o, y in spec.evaluate(combo).items():
            L.append(f".nodeset v(o{j}_{o})={vdd * y:g} v(o{j}_{o}_N)={vdd * (1 - y):g}")
    return L


def leak_deck(spec: CellSpec, corner_name: str, netlist: Path, gmins) -> tuple[str, list[str]]:
    """One copy of the cell per DC state (`leak_states`); the session solves the operating
    point at every gmin and writes, per gmin, a file `leak_<gmin>` with each copy's power
    (PC + VPWR) and output rails. Returns the deck and the column names."""
    c = corner(corner_name)
    ports = subckt_ports(netlist, spec.name)
    L, lets, cols = [], [], []
    for j, (_, pc, combo) in enumerate(leak_states(spec)):
        L += _leak_copy(spec, j, pc, combo, ports, c.vdd)
        lets.append(f"  let p{j} = -v(pc{j})*i(Vpc{j})-v(vp{j})*i(Vvp{j})")
        cols += [f"p{j}"] + [f"v(o{j}_{r})" for o in spec.function for r in (o, o + "_N")]
    deck = StrTemplate((BENCHES / "pfal_leak.spice.tmpl").read_text()).substitute(
        cell=spec.name, corner=c.name, models=pdk() / "libs.tech" / "combined" / "continuous",
        fet=c.fet, include=f".include {netlist.resolve()}", temp=c.temp,
        circuit="\n".join(L), gmins=" ".join(f"{g:g}" for g in gmins),
        lets="\n".join(lets), columns=" ".join(cols))
    return deck, cols


def settled(ladder: list[float], values: list) -> int | None:
    """Index of the first gmin at which lowering it tenfold moves `values` by less than
    GMIN_SETTLED (relative); None if no step of the ladder does (a rung whose operating
    point did not converge is None and settles nothing)."""
    for i in range(len(ladder) - 1):
        a, b = values[i], values[i + 1]
        if a is not None and b is not None and b != 0 and abs(a - b) <= GMIN_SETTLED * abs(b):
            return i
    return None


def valid_rungs(values: list) -> int:
    """How many rungs, from the top of the ladder, hold one operating point: lowering gmin
    can only take current away from a state, so a value that rises by more than
    GMIN_SETTLED above the last one seen means the solver has jumped to another solution
    (a rail floating between off devices, at tiny gmin), and the ladder stops there.
    Rungs that are None (no convergence, or not the evaluated state) are passed over."""
    last = None
    for k, v in enumerate(values):
        if v is None:
            continue
        if last is not None and v > last * (1 + GMIN_SETTLED):
            return k
        last = v
    return len(values)


def _evaluated(spec: CellSpec, combo: dict, rung: dict, j: int, vdd: float) -> bool:
    """The hold state's rails at this rung are the evaluated ones (stated swing)."""
    for o, y in spec.evaluate(combo).items():
        hi, lo = (rung[f"v(o{j}_{r})"] for r in ((o, o + "_N") if y else (o + "_N", o)))
        if hi < SWING * vdd or lo > (1 - SWING) * vdd:
            return False
    return True


def _read_rungs(d: Path, gmins, cols) -> list[dict | None]:
    """Per gmin, {column: value} from its wrdata file, or None where the op failed."""
    out = []
    for g in gmins:
        f = d / f"leak_{g:g}"
        rows = f.read_text().split("\n") if f.exists() else []
        got = dict(zip(rows[0].split(), rows[1].split())) if len(rows) > 1 else {}
        out.append({c: float(got[c]) for c in cols} if all(c in got for c in cols) else None)
    return out


def leakage(spec: CellSpec, corner_name: str, netlist: Path, workdir: Path,
            gmins=GMIN_LADDER) -> dict:
    """Leakage power of every DC state (`leak_states`), each at the first gmin of the ladder
    that has settled on its own values (`settled`, over `valid_rungs`); the cell's leakage
    is its most leaking state. A hold rung counts only in the evaluated state (stated
    swing); idle is not checked: there every rail floats between off devices at whatever
    level their leakages balance. A state that does not settle before its ladder ends is
    kept as a bound (named in `leakage_bound`); CharError if that is the most leaking one."""
    deck, cols = leak_deck(spec, corner_name, netlist, gmins)
    workdir.mkdir(parents=True, exist_ok=True)
    for f in workdir.glob("leak_*"):
        f.unlink()
    path = workdir / f"{spec.name}.{corner_name}.leak.spice"
    path.write_text(deck)
    try:
        ngspice(path)
    except TrapezaError as e:
        raise CharError(f"{spec.name} at {corner_name}: leakage op did not run: {e}") from None
    rungs = _read_rungs(workdir, gmins, cols)
    vdd = corner(corner_name).vdd
    res = {"states": {}, "gmin": {}, "bound": [], "ladder": {"gmin": list(gmins)}}
    for j, (name, _, combo) in enumerate(leak_states(spec)):
        # a hold rung whose latch settled the other way (contention) is not this state
        lad = [None if r is None or (combo and not _evaluated(spec, combo, r, j, vdd))
               else r[f"p{j}"] for r in rungs]
        res["ladder"][name] = lad
        k = valid_rungs(lad)
        i = settled(list(gmins[:k]), lad[:k])
        if i is None:
            # gmin-limited to the last valid rung: an upper bound, kept and named; it may
            # not be the cell's value (checked below)
            i = k - 1
            res["bound"].append(name)
        res["states"][name], res["gmin"][name] = lad[i], gmins[i]
    worst = max(res["states"], key=res["states"].get)
    if worst in res["bound"]:
        raise CharError(f"{spec.name} at {corner_name}: leakage of its most leaking state "
                        f"{worst} does not settle within {GMIN_SETTLED:.0%} before the ladder "
                        f"ends: {res['ladder'][worst]}, see {path.with_suffix('.log')}")
    return {"leakage": res["states"][worst], "leakage_state": worst,
            "leakage_states": res["states"], "leakage_gmin": res["gmin"][worst],
            "leakage_gmins": res["gmin"], "leakage_bound": res["bound"],
            "leakage_ladder": res["ladder"]}


def _session(spec, corner_name, netlists, workdir: Path, tag: str, ramps, loads, skews,
             vdd: float, ideal: bool = False) -> dict[float, dict]:
    deck, b = make_bench(spec, corner_name, netlists, ramps, loads, skews, ideal)
    d = workdir / tag
    d.mkdir(parents=True, exist_ok=True)
    for f in d.glob("wave_*"):
        f.unlink()
    path = d / f"{spec.name}.{corner_name}.{tag}.spice"
    path.write_text(deck)
    try:
        ngspice(path)
    except TrapezaError as e:
        raise CharError(f"{spec.name} at {corner_name}: the extracted netlist did not "
                        f"simulate: {e}") from None
    per = {}
    for T in ramps:
        f = d / f"wave_{ramp_tag(T)}"
        if not f.exists() or f.stat().st_size == 0:
            if T in TABLE_RAMPS:
                raise CharError(f"{spec.name} at {corner_name}: no waveform for ramp "
                                f"{T * 1e9:g} ns (simulation failed), see {path.with_suffix('.log')}")
            continue
        per[T] = analyse_ramp(b, Wave(f, b.vectors), T, vdd)
        f.unlink()
    return per, b


def _key(texts) -> str:
    """Cache key: the decks' text and the analysis version. The netlists the decks read
    are compared apart, by fingerprint (Magic's values move in their 5th digit)."""
    h = hashlib.sha256()
    for t in texts:
        h.update(t.encode())
    h.update(ANALYSIS_VERSION.encode())
    return h.hexdigest()


def _cached(path: Path, key: str, netlists, run):
    """`run()`'s result, stored at `path` under `key` and the netlists' fingerprints, and
    reused while the key holds and each netlist is the same (incremental `make views`):
    the transient sessions and the leakage session are kept apart, so a change of one does
    not rerun the other."""
    prints = {p.name: fingerprint(p) for p in sorted(set(netlists))}
    if path.exists():
        old = json.loads(path.read_text())
        if old.get("key") == key and old.get("netlists", {}).keys() == prints.keys() and \
                not any(differences(f, old["netlists"][n]) for n, f in prints.items()):
            return old["result"]
    out = json.loads(json.dumps(run()))  # the form it has when read back
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"key": key, "netlists": prints, "result": out}))
    return out


def transient_key(name, corner_name, netlists, ramps, loads, skews, ideal) -> str:
    spec = CELLS[name]
    return _key([make_bench(spec, corner_name, netlists, ramps, loads, sk, idl)[0]
                 for sk, idl in (((), ideal), (skews, False))])


def characterize(name: str, corner_name: str, netlists: dict[str, Path], workdir: Path,
                 ramps=TABLE_RAMPS + PROBE_RAMPS, loads=TABLE_LOADS, skews=SKEWS,
                 ideal: bool = True, leak: bool = True) -> dict:
    """Run one (cell, corner) and return its summary (tables in SI units). Three ngspice
    sessions: the load copies (and, with `ideal`, the ideal-input copy) over every ramp,
    the skew copies (reference load) over the table ramps, and with `leak` the DC leakage
    (`leakage`). Fails (CharError naming cell, corner and node) when a table ramp does not
    simulate or a rail misses the stated swing or the function."""
    spec = CELLS[name]
    c = corner(corner_name)
    ramps = tuple(sorted(ramps))

    def transient():
        t0 = time.time()
        per, b = _session(spec, corner_name, netlists, workdir, "loads", ramps, loads, (),
                          c.vdd, ideal)
        if skews:
            tab = tuple(T for T in ramps if T in TABLE_RAMPS)
            sk, _ = _session(spec, corner_name, netlists, workdir, "skews", tab, (REF_LOAD,),
                             skews, c.vdd)
            for T, r in sk.items():
                for k in ("skew_ok", "skew_pass", "setup", "hold", "setup_bounded",
                          "hold_bounded"):
                    per[T][k] = r[k]
                per[T]["fail"].update({f"skew:{t}": e for t, e in r["fail"].items()
                                       if t.startswith("s")})
        out = _summarise(spec, corner_name, per, c.vdd, b)
        out["temp"] = c.temp
        out["sim_seconds"] = round(time.time() - t0, 1)
        return out
    out = dict(_cached(workdir / "result.json", transient_key(
        name, corner_name, netlists, ramps, loads, skews, ideal),
        (netlists[name], netlists[DRIVER]), transient))
    if leak:
        deck = leak_deck(spec, corner_name, netlists[name], GMIN_LADDER)[0]
        out.update(_cached(workdir / "leak.json", _key([deck]), [netlists[name]],
                           lambda: leakage(spec, corner_name, netlists[name], workdir / "leak")))
    return out


def quick_check(name: str, corner_name: str, netlists: dict[str, Path], workdir: Path,
                T: float = REF_RAMP) -> dict:
    """The functional proof on its own: one ramp, reference load, no skew copies."""
    return characterize(name, corner_name, netlists, workdir, ramps=(T,), loads=(REF_LOAD,),
                        skews=(), ideal=False, leak=False)


def characterize_library(names, corners, netlists: dict[str, Path], workdir: Path,
                         jobs: int = 2, progress=print, **char) -> dict[str, dict[str, dict]]:
    """{corner: {cell: summary}} for every (cell, corner), `jobs` ngspice sessions at once."""
    t0 = time.time()
    pairs = [(n, c) for c in corners for n in names]

    def one(p):
        n, c = p
        try:
            r = characterize(n, c, netlists, workdir / c / n, **char)
        except CharError as e:
            progress(f"[{time.time() - t0:6.1f}s] {n} {c}: FAILED: {e}")
            return p, e
        progress(f"[{time.time() - t0:6.1f}s] {n} {c}: {r['sim_seconds']} s")
        return p, r
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        res = list(ex.map(one, pairs))
    bad = [r for _, r in res if isinstance(r, Exception)]
    if bad:
        raise CharError(f"{len(bad)} of {len(res)} (cell, corner) runs failed:\n  "
                        + "\n  ".join(str(e) for e in bad))
    out: dict[str, dict[str, dict]] = {c: {} for c in corners}
    for (n, c), r in res:
        out[c][n] = r
    return out


def save(results: dict, path: Path) -> None:
    path.write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")


def cpu_count() -> int:
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count()
