# SPDX-License-Identifier: Apache-2.0
"""Liberty for a routed CRC macro (issue 6, item 2), measured on its extraction.

One library per corner, one cell = the macro, written from a routed build directory
(`macro_layout.build_layout(..., pex=True)`: `flat/<name>.c.spice`, the flat extraction
with wire capacitance, `<name>.lef`, `layout.json`). Conventions are those of the cell Liberty (`writers/liberty.py`,
docs/views.md): ns, pF, V, uA, nW; 50 % delay thresholds, 10/90 % slews with
`slew_derate_from_library : 0.8`; PC0..PC3 are clocks; every data pin is dual rail.

Everything numeric comes from ngspice on the flat Magic extraction (devices + wire C), at
the reference ramp T = 25 ns and C_L = 10 fF on every CRC output rail, with the stimulus of
the transistor-level proof (`macro.sources`: power-clocks, control/message trapezoids on
their driving phase, G/B as DC levels, one leading idle cycle), here with two reset (load)
cycles before the message (`stimulus`):

  operating run   skew 0. The macro must reproduce the slice model at every register read
                  (`macro.compare`) and give the reference CRC, else nothing is written.
                  From it: PC<k> capacitance = charge from the PC<k> source in each of its
                  evaluate ramps, less the charge into the bench's output loads, over VDD
                  (max over the model cycles); input capacitance of the switching rails =
                  charge from the rail's source in each of its rising ramps over VDD (max);
                  CRC output arcs `rising_edge` from the PC of the gate that drives them
                  (PC3): cell_rise = output rail at VDD/2 minus PC at VDD/2, rise_transition
                  = (10-90 %) / 0.8, max over the cycles in which the rail rises; the
                  energy per cycle of each source (PC0..PC3, VPWR; mean over the model
                  cycles) and each output rail's activity (`power`, below).
  idle run        all power-clocks at 0, VPWR on: every input rail in turn ramps 0 -> VDD
                  in T with all others at 0; C = Q / VDD. The only measurement for the
                  static pins (g, b); for the switching rails the Liberty takes the larger of
                  both.
  skew runs       the switching input trapezoids of model cycle 1 (the second load cycle)
                  on shifted together by s T; the power-clocks, the power-up cycle and model
                  cycle 0 as at skew 0 (model cycle 0 follows the undefined power-up state). Grid T/4 (-T .. +1.25 T, all in
                  one batch), then `refine` bisections between each side's last pass and
                  first failure (default one: T/8). A run passes when every register read and the
                  CRC still match the model. setup = T (1 - s_late), hold = T (1 + s_early),
                  s_late / s_early the latest / earliest passing skew contiguous with 0: at
                  s = 0 the data rail's rising VDD/2 crossing lies T before the reading PC's,
                  its falling crossing T after. Constraints are related to the PC of the
                  phase that reads the pin (m, R0, g: PC0; R1: PC1; R2: PC2; R3, b: PC3,
                  taken from the plan's instances) and are one scalar for every switching
                  pin, since the sweep shifts them together (every switching rail has a
                  moved trapezoid: checked).

The static pins (g, b) get a capacitance but no timing: they are DC levels for the whole
computation. PC-to-PC skew is not modelled (the power-clocks are ideal in every run).

Power, in the cell Liberty's convention (writers/liberty.py): a power report (OpenSTA)
books the internal_power of each clock pin at the clock's two transitions per period, adds
1/2 C V^2 per transition of each output net and the leakage for the whole time. So each
PC<k> pin's internal_power holds, in pJ (pF x V^2), E_k / 2 on rise and on fall, where E_k
= the energy from the PC<k> source per cycle + PC<k>'s share of the VPWR energy - C V^2 per
dual-rail output pair PC<k> drives (at the reference load; a PFAL pair makes two
transitions per cycle together, which the operating run checks) - PC<k>'s share of the
leakage over the cycle (4 T); the shares are the plan's instances on PC<k> over all
(`pc_internal_energy`). Then internal + switching + leakage = the energy per cycle.
Leakage (`leakage_composed`): the most leaking of the four DC states a power-clock stopped
at a phase boundary leaves (two adjacent PCs at VDD, two at 0), composed from the cells'
DC leakage states (charact.leakage, at a settled gmin, in the cells' characterization
data): an instance on a PC at VDD at its cell's most leaking hold state, one on a PC at 0
at its idle state. The VPWR power at t = 0 of the operating run (the earlier value) is
kept in the data as `leakage_t0`: at ngspice's default gmin it is mostly gmin current.
"""
from __future__ import annotations

import json
import os
import re
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ... import TrapezaError
from . import plan as macro
from ...sim.waves import Wave
from ...assembly.plan import PHASES, Plan, port_key, rail
from .plan import LEAD, Stimulus
from ...sim.decks import corner as get_corner, deck_head, subckt_ports
from .slice_model import EXTERNAL_PHASE
from ...tech.corners import REF_CORNER, REF_LOAD, REF_RAMP
from ...tools import ngspice

REF_T = REF_RAMP        # the reference ramp of the cell Liberty; REF_LOAD on every CRC
                        # output rail (tech/corners.py)
SKEWS_LATE = (0.25, 0.5, 0.75, 1.0, 1.25)
SKEWS_EARLY = (-0.25, -0.5, -0.75, -1.0)   # earlier, a rail's trapezoids of model cycles 0
                                           # and 1 would overlap (one cycle is 4 T)
SKEW_FROM = 1           # first model cycle whose input trapezoids the skew runs move
NS, PF, NW, FJ, PJ = 1e9, 1e12, 1e9, 1e15, 1e12


def stimulus(pl: Plan) -> Stimulus:
    """Stimulus of the measurement runs: two reset (load) cycles, so the skew runs can move
    a load cycle that follows a defined one (model cycle 0 follows the undefined power-up
    state and is never moved); then a message in which a 1 walks through the register (and
    the feedback sets the polynomial's bits), so every CRC rail rises in some cycle: checked
    after the run, not assumed."""
    return Stimulus([1, 0, 1, 1] + [0] * pl.width, reset_cycles=2)


def _t_from(node: str, T: float) -> float:
    """Start of the first trapezoid a skew run moves on a switching rail: a source of phase
    p serves model cycle c in power-clock cycle c + LEAD, or the one before when p = 3
    (macro.sources)."""
    base = re.match(r"[A-Za-z]+", node).group(0)
    ph = EXTERNAL_PHASE[base if base in EXTERNAL_PHASE else node.removesuffix("_N")]
    back = 1 if ph == PHASES - 1 else 0
    return (ph + 4 * (SKEW_FROM + LEAD - back)) * T


def read_phases(pl: Plan) -> dict[str, int]:
    """Input net -> the power-clock phase of the instances that read it (from the plan)."""
    out: dict[str, int] = {}
    for net in pl.inputs:
        ph = {i.pc for i in pl.insts for p, n in i.conns.items() if p != "Y" and n == net}
        if len(ph) != 1:
            raise TrapezaError(f"{pl.name}: input {net} is read by phases {sorted(ph)}")
        out[net] = ph.pop()
        base = re.match(r"[A-Za-z]+", net).group(0)
        want = (EXTERNAL_PHASE.get(net, EXTERNAL_PHASE.get(base)) + 1) % PHASES
        if out[net] != want:
            raise TrapezaError(f"{pl.name}: input {net} read on PC{out[net]}, but the stimulus "
                               f"drives it for PC{want}")
    return out


def static_inputs(pl: Plan) -> set[str]:
    return {n for n in pl.inputs if re.match(r"[A-Za-z]+", n).group(0) in ("g", "b")}


# ------------------------------------------------------------------------------------ decks
def _shift_pwl(line: str, dt: float, t_from: float, T: float, vdd: float) -> str:
    """A dual-rail source line `V.. node 0 PWL(...)` (trapezoids of one ramp T, as
    sim.pc_pwl draws them) with every trapezoid starting at or after t_from moved by dt."""
    head = re.match(r"(\S+ \S+ \S+ )PWL\(", line).group(1)
    starts = [t0 + (dt if t0 >= t_from - 1e-15 else 0.0) for t0 in _rising_ramps(line, vdd)]
    pts = [(0.0, 0.0)]
    for a, b in zip(starts, starts[1:]):
        if b < a + 3 * T - 1e-15:
            raise TrapezaError(f"skew {dt:g} s makes two trapezoids of {line.split()[1]} "
                               "overlap")
    for t0 in starts:
        if t0 < 0:
            raise TrapezaError(f"skew {dt:g} s moves {line.split()[1]} before t = 0")
        if t0 > pts[-1][0]:
            pts.append((t0, 0.0))
        pts += [(t0 + T, vdd), (t0 + 2 * T, vdd), (t0 + 3 * T, 0.0)]
    return head + "PWL(" + " ".join(f"{t:.6g} {y:.6g}" for t, y in pts) + ")"


def _header(pl: Plan, netlist: Path, c, what: str) -> tuple[list[str], list[str]]:
    ports = subckt_ports(netlist, pl.name)
    if sorted(ports) != sorted(pl.ports()):
        raise TrapezaError(f"{netlist}: subckt ports differ from the plan's: "
                           f"{sorted(set(ports) ^ set(pl.ports()))}")
    lines = deck_head(f"{pl.name}, {what}", c, netlist, ports)
    return lines, ports


def _finish(lines: list[str], ports: list[str], pl: Plan, tstop: float, T: float,
            vectors: list[str], cload: float) -> str:
    lines.append(f"Xmacro {' '.join(ports)} {pl.name}")
    for net in pl.outputs:
        for r in pl.rails(net):
            lines.append(f"Cl_{r} {r} 0 {cload:g}")
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"tran {T / 50:g} {tstop:g}",
              f"wrdata wave.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run_deck(text: str, workdir: Path, vectors: list[str]) -> Wave:
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "wave.txt").unlink(missing_ok=True)
    deck = workdir / "deck.spice"
    deck.write_text(text)
    ngspice(deck)
    if not (workdir / "wave.txt").exists():
        raise TrapezaError(f"ngspice wrote no waveform, see {deck.with_suffix('.log')}")
    return Wave(workdir / "wave.txt", vectors)


def operating_deck(pl: Plan, netlist: Path, c, st: Stimulus, T: float, skew: float,
                   cload: float, full: bool) -> tuple[str, list[str], list[str]]:
    """The proof's stimulus with the switching inputs shifted by skew * T. Returns the deck,
    its wrdata vectors and the source lines (for the ramp windows)."""
    lines, ports = _header(pl, netlist, c, f"inputs shifted {skew:+g} T")
    src = macro.sources(pl, st, T, c.vdd)
    static = {r for n in static_inputs(pl) for r in pl.rails(n)}
    pcs = {f"PC{k}" for k in range(PHASES)}
    out_src = []
    for ln in src:
        node = ln.split()[1]
        if skew and "PWL(" in ln and node not in pcs and node not in static:
            # the power-up (lead) cycle and model cycle 0 run as at skew 0
            ln = _shift_pwl(ln, skew * T, _t_from(node, T), T, c.vdd)
        out_src.append(ln)
    lines += out_src
    outs = [r for n in pl.outputs for r in pl.rails(n)]
    vec = [f"v({r})" for r in outs]
    if full:
        vec += [f"v(PC{k})" for k in range(PHASES)] + [f"i(VPC{k})" for k in range(PHASES)]
        vec += ["i(VVPWR)"]
        vec += [f"i(V{r})" for n in pl.inputs if n not in static_inputs(pl) for r in pl.rails(n)]
    tstop = 4 * (st.cycles + LEAD + 1) * T
    return _finish(lines, ports, pl, tstop, T, vec, cload), vec, out_src


def idle_deck(pl: Plan, netlist: Path, c, T: float, cload: float):
    """Power-clocks at 0, VPWR on; input rail j ramps 0 -> VDD at (1 + 4 j) T, holds T,
    returns in T. Returns the deck, vectors and {rail: ramp start}."""
    lines, ports = _header(pl, netlist, c, "idle input ramps")
    lines += [f"VPC{k} PC{k} 0 0" for k in range(PHASES)]
    rails = [r for n in pl.inputs for r in pl.rails(n)]
    start = {}
    for j, r in enumerate(rails):
        t0 = (1 + 4 * j) * T
        start[r] = t0
        lines.append(f"V{r} {r} 0 PWL(0 0 {t0:.6g} 0 {t0 + T:.6g} {c.vdd:g} "
                     f"{t0 + 2 * T:.6g} {c.vdd:g} {t0 + 3 * T:.6g} 0)")
    vec = [f"i(V{r})" for r in rails] + [f"v({r})" for r in rails]
    return _finish(lines, ports, pl, (2 + 4 * len(rails)) * T, T, vec, cload), vec, start


def _trace(pl: Plan, st: Stimulus, w: Wave, T: float) -> dict:
    """Register rails read mid-hold of their phase in every cycle (as simulate_macro)."""
    tr = {}
    for cyc in range(st.cycles):
        for i in pl.insts:
            if i.conns["Y"] not in pl.outputs:
                continue
            t = (4 * (cyc + LEAD) + i.phase + 1.5) * T
            y = rail(i.conns["Y"])
            tr[(cyc, i.name)] = (w.at(f"v({y})", t), w.at(f"v({y}_N)", t))
    return tr


def _rising_ramps(line: str, vdd: float) -> list[float]:
    """Start times of the 0 -> VDD segments of a PWL source line."""
    v = [float(x) for x in re.search(r"PWL\((.*)\)", line).group(1).split()]
    pts = list(zip(v[0::2], v[1::2]))
    return [t0 for (t0, y0), (_, y1) in zip(pts, pts[1:]) if y0 == 0 and y1 == vdd]


def sweep_summary(ok: dict[float, bool]) -> tuple[float, float, str]:
    """Latest and earliest passing skew contiguous with 0, and a note when a side passed to
    the sweep's end or passes again beyond its first failure (then the failure is not a
    monotonic timing limit, and the contiguous value is what the Liberty states)."""
    res, notes = [], []
    for sgn, end in ((1, SKEWS_LATE[-1]), (-1, SKEWS_EARLY[-1])):
        side = sorted((s for s in ok if s * sgn > 0), key=abs)
        last, failed = 0.0, None
        for s in side:
            if not ok[s]:
                failed = s
                break
            last = s
        res.append(last)
        if last == end:
            notes.append(f"skew {end:+g} (the sweep's end) passed: the constraint is bounded "
                         "by the sweep, not measured")
        again = [s for s in side if failed is not None and abs(s) > abs(failed) and ok[s]]
        if again:
            notes.append(f"NOT monotonic: {', '.join(f'{s:+g}' for s in again)} pass beyond "
                         f"the failure at {failed:+g}")
    return res[0], res[1], "; ".join(notes)


# ---------------------------------------------------------------------------------- power
def default_cell_data(corner_name: str) -> Path:
    """The committed characterization data of the cells at this corner (docs/views.md)."""
    from ...library.views import VIEWS
    return VIEWS / "char" / f"{corner_name}.json"


def stopped_states() -> list[tuple[str, frozenset[int]]]:
    """The DC states a four-phase power-clock stopped at a phase boundary leaves: at the end
    of PC<k>'s evaluate ramp PC<k> and PC<k-1> (ending its hold) are at VDD, the other two
    (ending recover and idle) at 0. (name, the phases at VDD)"""
    out = []
    for k in range(PHASES):
        hi = sorted({(k - 1) % PHASES, k})
        out.append((" ".join(f"PC{j}" for j in hi) + " at VDD", frozenset(hi)))
    return out


def leakage_composed(pl: Plan, cell_data: Path) -> dict:
    """The macro's leakage, composed from its cells' DC leakage states (charact.leakage:
    PC + VPWR power at a settled gmin, `leakage_states` in the cells' data): in each
    `stopped_states` state every instance on a phase at VDD leaks its cell's most leaking
    hold state, every instance on a phase at 0 its idle state; the macro's leakage is the
    most leaking of these states. The routed layout's other cells (fill) have no devices.
    Raises when a cell of the plan has no leakage states in `cell_data`."""
    path = Path(cell_data)
    if not path.exists():
        raise TrapezaError(f"{path} missing: the cells' characterization data (make views)")
    cells = json.loads(path.read_text())["cells"]
    per_cell = {}
    for c in sorted({i.cell for i in pl.insts}):
        st = cells.get(c, {}).get("leakage_states")
        if not st or "idle" not in st:
            raise TrapezaError(f"{path}: no leakage_states for {c}: regenerate the cells' "
                               "views (make views)")
        holds = {k: v for k, v in st.items() if k.startswith("hold")}
        worst = max(holds, key=holds.get)
        per_cell[c] = {"idle": st["idle"], "hold": holds[worst], "hold_state": worst,
                       "gmin": cells[c].get("leakage_gmin")}
    states = {name: sum(per_cell[i.cell]["hold" if i.pc in hi else "idle"] for i in pl.insts)
              for name, hi in stopped_states()}
    worst = max(states, key=states.get)
    return {"leakage": states[worst], "leakage_state": worst, "leakage_states": states,
            "leakage_all_idle": sum(per_cell[i.cell]["idle"] for i in pl.insts),
            "leakage_cells": per_cell, "leakage_source": str(path)}


def pc_internal_energy(pl: Plan, e_src: dict[str, float], leak: float, cload: float,
                       vdd: float, T: float) -> dict[str, dict]:
    """Per power-clock pin, the energy (J per cycle) its internal_power states, and its
    parts: the energy drawn from PC<k> per cycle, plus PC<k>'s share of the VPWR energy,
    less the switching energy a power report books on the outputs PC<k> drives (C V^2 per
    dual-rail pair per cycle at the reference load: the two rails make two transitions per
    cycle together), less PC<k>'s share of the leakage over the cycle (4 T). The shares of
    VPWR and leakage are the plan's instances on PC<k> over all instances."""
    count = {k: sum(i.pc == k for i in pl.insts) for k in range(PHASES)}
    drv = {i.conns["Y"]: i.pc for i in pl.insts if i.conns["Y"] in pl.outputs}
    out = {}
    for k in range(PHASES):
        share = count[k] / len(pl.insts)
        part = {"source": e_src[f"PC{k}"], "vpwr": share * e_src["VPWR"],
                "switching": sum(cload * vdd ** 2 for pc in drv.values() if pc == k),
                "leakage": share * leak * 4 * T, "instances": count[k], "share": share}
        part["internal"] = part["source"] + part["vpwr"] - part["switching"] - part["leakage"]
        out[f"PC{k}"] = part
    return out


# ------------------------------------------------------------------------------ measuring
def _runs(pl: Plan, netlist: Path, c, st: Stimulus, T: float, cload: float, wd: Path,
          jobs, refine: int, progress) -> tuple[dict, Wave, dict]:
    """The operating run at every skew of the T/4 grid, then `refine` bisections between
    each side's last pass and first failure, and the idle run beside them."""
    def op(skew):
        text, vec, src = operating_deck(pl, netlist, c, st, T, skew, cload, full=(skew == 0))
        w = _run_deck(text, wd / f"skew{skew:+.4f}", vec)
        cmp = macro.compare(pl, st, {"trace": _trace(pl, st, w, T), "vdd": c.vdd})
        ok = cmp["crc"] == cmp["expected"] and not cmp["mismatches"]
        if progress:
            progress(f"{pl.name}: inputs shifted {skew:+g} T: {'passes' if ok else 'fails'}")
        return {"ok": ok, "crc": cmp["crc"], "expected": cmp["expected"],
                "mismatches": len(cmp["mismatches"]), "first": cmp["mismatches"][:3],
                "wave": w if skew == 0 else None, "src": src}

    def idle():
        text, vec, start = idle_deck(pl, netlist, c, T, cload)
        return _run_deck(text, wd / "idle", vec), start

    runs: dict[float, dict] = {}
    with ThreadPoolExecutor(jobs or min(os.cpu_count() or 1, 12)) as ex:
        f_idle = ex.submit(idle)
        # the whole T/4 grid at once (runs are independent; waves would only wait), then
        # `refine` bisections between the last pass and the first failure of each side
        todo = [0.0, *SKEWS_LATE, *SKEWS_EARLY]
        runs.update(zip(todo, ex.map(op, todo)))
        for _ in range(refine):
            todo = []
            for side in (SKEWS_LATE, SKEWS_EARLY):
                sgn = 1 if side[0] > 0 else -1
                done = sorted((s for s in runs if s * sgn >= 0), key=abs)
                ok = [s for s in done if runs[s]["ok"]]
                last = 0.0
                for s in done:
                    if not runs[s]["ok"]:
                        break
                    last = s
                fail = [s for s in done if abs(s) > abs(last) and not runs[s]["ok"]]
                if runs[0.0]["ok"] and fail and ok:
                    todo.append((last + fail[0]) / 2)
            runs.update(zip(todo, ex.map(op, todo)))
        w_idle, start = f_idle.result()
    return runs, w_idle, start


def _pc_caps(pl: Plan, w: Wave, cycles, T: float, cload: float, vdd: float) -> dict:
    """PC<k> capacitance: charge in each evaluate ramp less the output loads', over VDD."""
    outs = [r for n in pl.outputs for r in pl.rails(n)]
    pc_cap = {}
    for k in range(PHASES):
        vals, ipc = [], w.v(f"i(VPC{k})")
        for m in cycles:
            t0 = (k + 4 * m) * T
            q = w.integral(lambda i: -ipc[i], t0, t0 + T)
            # charge into the bench's output loads (outputs hang on the PC of their gate)
            ql = sum(cload * (w.at(f"v({r})", t0 + T) - w.at(f"v({r})", t0)) for r in outs)
            vals.append((q - ql) / vdd)
        pc_cap[f"PC{k}"] = {"max": max(vals), "min": min(vals)}
    return pc_cap


def _input_caps(pl: Plan, src: list[str], w: Wave, w_idle: Wave, start: dict, T: float,
                vdd: float) -> tuple[dict, dict, dict]:
    """Input capacitance of every rail: from its ramps in the operating run and from the
    idle run; the Liberty takes the larger. Returns (cap, cap_idle, cap_op)."""
    cap_op = {}
    for ln in src:
        r = ln.split()[1]
        if r.startswith("PC") or "PWL(" not in ln:
            continue
        vals, isrc = [], w.v(f"i(V{r})")
        for t0 in _rising_ramps(ln, vdd):
            if t0 < LEAD * 4 * T:
                continue
            vals.append(w.integral(lambda i: -isrc[i], t0, t0 + T)
                        / vdd)                   # an ideal source: at VDD after its ramp
        if vals:
            cap_op[r] = {"max": max(vals), "min": min(vals), "ramps": len(vals)}
    cap_idle = {}
    for r, t0 in start.items():
        isrc = w_idle.v(f"i(V{r})")
        cap_idle[r] = w_idle.integral(lambda i: -isrc[i], t0, t0 + T) / w_idle.at(f"v({r})", t0 + T)
    cap = {r: max(cap_idle[r], cap_op.get(r, {}).get("max", 0.0))
           for n in pl.inputs for r in pl.rails(n)}
    return cap, cap_idle, cap_op


def _arcs(pl: Plan, w: Wave, cycles, T: float, vdd: float) -> dict:
    """Output arcs, rising_edge from the driving gate's PC: max over the cycles in which
    the rail rises."""
    drv = {i.conns["Y"]: i.pc for i in pl.insts if i.conns["Y"] in pl.outputs}
    arcs = {}
    for net in pl.outputs:
        k = drv[net]
        for r in pl.rails(net):
            d, tr = [], []
            for m in cycles:
                ev0 = (k + 4 * m) * T
                if w.at(f"v({r})", ev0 + 1.5 * T) < 0.9 * vdd:
                    continue      # this rail is the one at 0 in this cycle
                t50 = w.cross(f"v({r})", vdd / 2, ev0, ev0 + 2 * T)
                t90 = w.cross(f"v({r})", 0.9 * vdd, ev0, ev0 + 2 * T)
                t10 = w.cross(f"v({r})", 0.1 * vdd, ev0, ev0 + 2 * T)
                if t10 is None and w.at(f"v({r})", ev0) >= 0.1 * vdd:
                    t10 = ev0     # starts above 10 % (the residual): from evaluate start
                tpc = w.cross(f"v(PC{k})", vdd / 2, ev0, ev0 + T)
                if t50 is None and w.at(f"v({r})", ev0) >= vdd / 2:
                    raise TrapezaError(f"{r}: above VDD/2 at the start of evaluate in cycle {m}")
                if None in (t50, t90, t10, tpc):
                    raise TrapezaError(f"{r}: no 10/50/90 % rise in cycle {m}")
                d.append(t50 - tpc)
                tr.append((t90 - t10) / 0.8)
            if not d:
                raise TrapezaError(f"{pl.name}: output rail {r} never rises in the "
                                   "measurement run; its arc is not measured")
            arcs[r] = {"related": f"PC{k}", "cell_rise": max(d), "cell_rise_min": min(d),
                       "rise_transition": max(tr), "rises": len(d)}
    return arcs


def _power(pl: Plan, w: Wave, cycles, arcs: dict, leak: dict, T: float, cload: float,
           vdd: float) -> dict:
    """Energy of each source per power-clock cycle (mean over the model cycles), the output
    rails' activity in the same cycles, and the power-clock pins' internal energy."""
    ivp = w.v("i(VVPWR)")
    e_src: dict[str, list[float]] = {}
    for m in cycles:
        t0 = 4 * m * T
        for k in range(PHASES):
            vk, ik = w.v(f"v(PC{k})"), w.v(f"i(VPC{k})")
            e_src.setdefault(f"PC{k}", []).append(
                w.integral(lambda i: -vk[i] * ik[i], t0, t0 + 4 * T))
        e_src.setdefault("VPWR", []).append(w.integral(lambda i: -vdd * ivp[i], t0, t0 + 4 * T))
    e = [sum(v[j] for v in e_src.values()) for j in range(len(cycles))]
    for net in pl.outputs:      # the convention's two transitions per pair per cycle
        n_up = sum(arcs[r]["rises"] for r in pl.rails(net))
        if n_up != len(cycles):
            raise TrapezaError(f"{pl.name}: output {net} has {n_up} rail rises in "
                               f"{len(cycles)} cycles, not one per cycle")
    mean = {k: sum(v) / len(v) for k, v in e_src.items()}
    return {"energy_per_cycle": sum(e) / len(e), "energy_per_cycle_min": min(e),
            "energy_per_cycle_max": max(e), "energy_source": mean,
            "energy_source_cycles": e_src, "cycles": len(cycles),
            "activity": {r: 2 * a["rises"] / (len(cycles) * 4 * T) for r, a in arcs.items()},
            "internal": pc_internal_energy(pl, mean, leak["leakage"], cload, vdd, T),
            # the earlier leakage value: VPWR at t = 0 at ngspice's default gmin
            "leakage_t0": -vdd * ivp[0]}


def measure(pl: Plan, layout_dir: Path, workdir: Path, corner_name: str = REF_CORNER,
            T: float = REF_T, cload: float = REF_LOAD,
            jobs: int | None = None, refine: int = 1, progress=None,
            cell_data: Path | None = None) -> dict:
    """Run the measurement decks (module docstring) and return the data the Liberty is
    written from. `refine` bisections after the T/4 sweep: resolution T / 2^(2 + refine).
    `cell_data`: the cells' characterization data at this corner (for the leakage;
    default the committed views, `default_cell_data`)."""
    layout_dir = Path(layout_dir)
    netlist = layout_dir / "flat" / f"{pl.name}.c.spice"
    if not netlist.exists():
        raise TrapezaError(f"{netlist} missing: build the layout with pex=True (flat extraction)")
    c = get_corner(corner_name)
    vdd = c.vdd
    st = stimulus(pl)
    static = static_inputs(pl)
    leak = leakage_composed(pl, cell_data or default_cell_data(corner_name))  # before the runs
    # never inside layout_dir: the layout is an input
    runs, w_idle, start = _runs(pl, netlist, c, st, T, cload, Path(workdir), jobs, refine,
                                progress)
    ref = runs[0.0]
    swept = sorted((ln.split()[1] for ln in ref["src"] if "PWL(" in ln
                    and not ln.split()[1].startswith("PC")
                    and any(t >= _t_from(ln.split()[1], T) for t in _rising_ramps(ln, vdd))),
                   key=port_key)
    switching = [r for n in pl.inputs if n not in static for r in pl.rails(n)]
    if sorted(swept) != sorted(switching):
        raise TrapezaError(f"{pl.name}: the skew runs move no trapezoid of "
                           f"{sorted(set(switching) - set(swept))}")
    if not ref["ok"]:
        raise TrapezaError(f"{pl.name} at {corner_name}: the extracted macro does not "
                           f"reproduce the model at skew 0 (CRC {ref['crc']}, want "
                           f"{ref['expected']}; {ref['mismatches']} mismatches: {ref['first']})")
    w, cycles = ref["wave"], range(LEAD, st.cycles + LEAD)
    cap, cap_idle, cap_op = _input_caps(pl, ref["src"], w, w_idle, start, T, vdd)
    arcs = _arcs(pl, w, cycles, T, vdd)
    s_late, s_early, edge_note = sweep_summary({s: r["ok"] for s, r in runs.items()})
    power = _power(pl, w, cycles, arcs, leak, T, cload, vdd)
    leak_t0 = power.pop("leakage_t0")
    return {
        "name": pl.name, "corner": corner_name, "vdd": vdd, "temp": c.temp, "T": T,
        "cload": cload, "bits": st.bits, "reset_cycles": st.reset_cycles, "crc": ref["crc"],
        "skew_from_cycle": SKEW_FROM, "swept": swept,
        "reads": {n: f"PC{p}" for n, p in read_phases(pl).items()},
        "static": sorted(static, key=port_key),
        "pc_cap": _pc_caps(pl, w, cycles, T, cload, vdd), "cap": cap, "cap_idle": cap_idle,
        "cap_op": cap_op, "arcs": arcs,
        "skews": {f"{s:+.4f}": {k: v for k, v in r.items() if k not in ("wave", "src")}
                  for s, r in runs.items()},
        "s_late": s_late, "s_early": s_early, "setup": T * (1 - s_late),
        "hold": T * (1 + s_early), "sweep_note": edge_note,
        "resolution": T / 2 ** (2 + refine),
        **power, **leak, "leakage_t0": leak_t0,
    }


# ------------------------------------------------------------------------------ pins, LEF
def lef_pins(text: str) -> dict[str, dict]:
    """PIN name -> {'direction': INPUT|OUTPUT|INOUT, 'use': SIGNAL|CLOCK|POWER|GROUND}."""
    out = {}
    for m in re.finditer(r"^\s*PIN (\S+)\s*\n(.*?)^\s*END \1\b", text, re.M | re.S):
        d = re.search(r"DIRECTION (\w+)", m.group(2))
        u = re.search(r"USE (\w+)", m.group(2))
        out[m.group(1)] = {"direction": d.group(1) if d else None,
                           "use": u.group(1) if u else "SIGNAL"}
    return out


def lef_size(text: str) -> tuple[float, float]:
    m = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+)", text, re.M)
    return float(m.group(1)), float(m.group(2))


def liberty_pins(text: str) -> dict[str, dict]:
    """pin / pg_pin name -> {'direction', 'clock', 'pg_type'} of the (single) cell."""
    out = {}
    for m in re.finditer(r"\bpg_pin \((\S+)\) \{([^}]*)\}", text):
        t = re.search(r"pg_type : (\w+)", m.group(2))
        out[m.group(1)] = {"pg_type": t.group(1) if t else None, "direction": None,
                           "clock": False}
    for m in re.finditer(r"^\s*pin \((\S+)\) \{(.*?)^    \}", text, re.M | re.S):
        d = re.search(r"direction : (\w+)", m.group(2))
        out[m.group(1)] = {"pg_type": None, "direction": d.group(1) if d else None,
                           "clock": bool(re.search(r"clock : true", m.group(2)))}
    return out


def check_pins(lib_text: str, lef_text: str) -> list[str]:
    """Differences between the Liberty's pins and the LEF's (names, directions, clock and
    power/ground use). Empty when they agree."""
    lib, lef = liberty_pins(lib_text), lef_pins(lef_text)
    bad = [f"in LEF only: {p}" for p in sorted(set(lef) - set(lib))]
    bad += [f"in Liberty only: {p}" for p in sorted(set(lib) - set(lef))]
    for p in sorted(set(lib) & set(lef)):
        a, b = lib[p], lef[p]
        if b["use"] in ("POWER", "GROUND"):
            want = {"POWER": "primary_power", "GROUND": "primary_ground"}[b["use"]]
            if a["pg_type"] != want:
                bad.append(f"{p}: LEF USE {b['use']}, Liberty pg_type {a['pg_type']}")
            continue
        if a["direction"] != (b["direction"] or "").lower():
            bad.append(f"{p}: LEF DIRECTION {b['direction']}, Liberty {a['direction']}")
        if a["clock"] != (b["use"] == "CLOCK"):
            bad.append(f"{p}: LEF USE {b['use']}, Liberty clock {a['clock']}")
    return bad


def check_plan(pl: Plan, layout_dir: Path) -> None:
    """The layout directory holds this plan: its schematic (written from the plan the layout
    was built from) has the same instances of the same cells."""
    sch = Path(layout_dir) / f"{pl.name}.sch.spice"
    if not sch.exists():
        raise TrapezaError(f"{sch} missing: not a routed build directory")
    text = re.sub(r"\n\+", " ", sch.read_text())
    got = {m.group(1): m.group(2).split()[-1] for m in re.finditer(r"^X(\S+) (.*)$", text, re.M)}
    want = {i.name: i.cell for i in pl.insts}
    if got != want:
        diff = sorted(f"{k}: layout {got.get(k)}, plan {want.get(k)}"
                      for k in set(got) | set(want) if got.get(k) != want.get(k))
        raise TrapezaError(f"{layout_dir} was built from another plan: {diff[:4]}")


# ------------------------------------------------------------------------------ writing
def _scalar(name: str, v: float) -> str:
    return f"{name} (scalar) {{ values (\"{v:.4f}\") ; }}"


def _shown(path: str) -> str:
    """A data file as the header names it: relative to the repository when inside it."""
    from ...paths import REPO as ROOT
    p = Path(path).resolve()
    return str(p.relative_to(ROOT)) if p.is_relative_to(ROOT) else p.name


def power_note(pl: Plan, d: dict) -> list[str]:
    """The header's power lines: the energy per cycle by source, the convention of the
    internal_power tables with each PC's parts, and the leakage's method and states."""
    e, T = d["energy_source"], d["T"]
    out = [f"   Energy per power-clock cycle (4 T, mean over the {d['cycles']} model cycles; "
           f"min {d['energy_per_cycle_min'] * FJ:.1f}, max {d['energy_per_cycle_max'] * FJ:.1f}):",
           f"     {d['energy_per_cycle'] * FJ:.2f} fJ = "
           + " + ".join(f"{k} {v * FJ:.2f}" for k, v in e.items()) + " fJ.",
           "   internal_power on PC0..PC3 in pJ (pF x V^2, the unit a Liberty reader derives",
           "   from the capacitance and voltage units); rise_power = fall_power = E_k / 2, and a",
           "   reader books their mean at the clock's 2 transitions per period: E_k per cycle.",
           "   E_k = energy from PC<k> per cycle + s_k x VPWR energy - C V^2 per dual-rail",
           "   output pair that PC<k> drives - s_k x leakage x 4 T, where s_k = the plan's",
           "   instances on PC<k> over all, C the reference load. A power report adds 1/2 C V^2",
           "   per transition of each output net (a PFAL pair: 2 transitions per cycle",
           "   together, whatever the data) and the leakage: internal + switching + leakage =",
           "   the energy per cycle above. A negative E_k: the load energy PC<k>'s outputs",
           "   return exceeds PC<k>'s own loss, or PC<k> receives energy from the other",
           "   sources (input drivers, other PCs) through devices and coupling. The input",
           "   sources' energy is not in E (their drivers book it). Parts, fJ (source + VPWR",
           "   share - switching - leakage):"]
    for k, v in d["internal"].items():
        out.append(f"     {k}: {v['source'] * FJ:.2f} + {v['vpwr'] * FJ:.2f} - "
                   f"{v['switching'] * FJ:.2f} - {v['leakage'] * FJ:.3f} = "
                   f"{v['internal'] * FJ:.2f} fJ (s = {v['instances']}/{len(pl.insts)})")
    act = sorted({round(a * T * 4, 3) for a in d["activity"].values()})
    out += [f"   Output activity in the measured run: {', '.join(f'{a:g}' for a in act)} "
            "transitions per cycle per rail.",
            "   Leakage (cell_leakage_power, nW): the most leaking of the four DC states a",
            "   power-clock stopped at a phase boundary leaves (two adjacent PCs at VDD, two at",
            "   0), composed from the cells' DC leakage states (PC + VPWR power at a settled",
            f"   gmin; {_shown(d['leakage_source'])}): an instance on a PC at VDD at its",
            "   cell's most leaking hold state, one on a PC at 0 at its idle state. The layout's",
            "   fill cells have no devices. States, nW:"]
    out += textwrap.wrap(", ".join(f"{k} {v * NW:.4f}" for k, v in d["leakage_states"].items())
                         + ".", 84, initial_indent="     ", subsequent_indent="     ")
    out += ["   Cells (pW, idle / most leaking hold):"]
    out += textwrap.wrap(", ".join(f"{c.split('__')[-1]} {v['idle'] * 1e12:.4f} / "
                                   f"{v['hold'] * 1e12:.1f}"
                                   for c, v in d["leakage_cells"].items()) + ".", 84,
                         initial_indent="     ", subsequent_indent="     ")
    out += [f"   All PCs at 0 (the operating run's state at t = 0), composed: "
            f"{d['leakage_all_idle'] * NW:.6f} nW;",
            f"   the run's VPWR power there: {d['leakage_t0'] * NW:.4f} nW, mostly ngspice's "
            "default gmin."]
    return out


def _render_header(pl: Plan, d: dict) -> str:
    """The comment that opens the macro Liberty: what was measured, how, and the numbers."""
    corner, vdd, temp, T = d["corner"], d["vdd"], d["temp"], d["T"]
    lib = f"{pl.name}__{corner}"
    static = set(d["static"])
    sk = [f"{float(s):+g} {'pass' if r['ok'] else 'FAIL'}" for s, r in sorted(
        d["skews"].items(), key=lambda x: float(x[0]))]
    sk = ",\n     ".join(", ".join(sk[i:i + 6]) for i in range(0, len(sk), 6))
    hdr = [f"/* {lib}: the routed CRC macro {pl.name}",
           f"   (width {pl.width}, poly {pl.poly:#x}, init {pl.init:#x}"
           f"{', fixed' if pl.fixed else ', programmable'}) as one cell, corner {corner}",
           f"   (process {corner[:2]}, {temp:g} C, VDD = VPWR = PC amplitude {vdd:g} V).",
           "   Generated by trapeza.macro_liberty from ngspice runs on the Magic extraction",
           "   of the routed layout (devices + wire C); do not edit. See docs/macro-liberty.md.",
           f"   Reference point: PC ramp T = {T * NS:g} ns (period 4 T), {d['cload'] * 1e15:g} fF "
           "on every CRC output rail;",
           f"   message {''.join(map(str, d['bits']))} after {d['reset_cycles']} reset cycles "
           f"gives CRC {d['crc']:#x}, every register read",
           "   matching the slice model.",
           "   PC<k> capacitance: charge from PC<k> in its evaluate ramps less the output-load",
           "   charge, over VDD (max over the model cycles; min in brackets):",
           "     " + ", ".join(f"{k} {v['max'] * 1e15:.1f} fF ({v['min'] * 1e15:.1f})"
                              for k, v in d["pc_cap"].items()),
           "   Input capacitance: max of Q/VDD over a 0->VDD ramp of T with the power-clocks idle",
           "   and, for the switching rails, over their ramps in the operating run.",
           "   Switching inputs are sampled by the PC of the phase that reads them:",
           "     " + ", ".join(f"{n} {p}" for n, p in d["reads"].items() if n not in static),
           "   Static inputs (no timing; DC for the whole computation):"
           + "".join(("\n     " if i % 16 == 0 else " ") + p for i, p in enumerate(d["static"]))
           if d["static"] else "   No static inputs.",
           "   setup/hold: all switching inputs shifted together by s T (clocks not) from model",
           f"   cycle {d['skew_from_cycle']} (the second reset cycle) on; runs:",
           f"     {sk}.",
           f"   setup = T (1 - {d['s_late']:g}) = {d['setup'] * NS:g} ns, hold = T (1 - "
           f"{-d['s_early']:g}) = {d['hold'] * NS:g} ns (resolution {d['resolution'] * NS:g} ns)"
           + (f";\n   {d['sweep_note']}." if d["sweep_note"] else "."),
           "   CRC outputs: rising_edge arcs from the PC of their driving gate; max over the",
           "   cycles in which the rail rises. Output falls follow the PC falling edge",
           "   (recovery) and are not arcs; the rail that was high keeps a residual.",
           *power_note(pl, d),
           "*/"]
    return "\n".join(hdr)


def render(pl: Plan, d: dict, area: float) -> str:
    corner, vdd, temp, T = d["corner"], d["vdd"], d["temp"], d["T"]
    lib = f"{pl.name}__{corner}"
    static = set(d["static"])
    L = [_render_header(pl, d), f"library ({lib}) {{", "  delay_model : table_lookup ;",
         '  time_unit : "1ns" ;', '  voltage_unit : "1V" ;', '  current_unit : "1uA" ;',
         '  pulling_resistance_unit : "1kohm" ;', '  leakage_power_unit : "1nW" ;',
         "  capacitive_load_unit (1, pf) ;",
         "  input_threshold_pct_rise : 50 ;", "  input_threshold_pct_fall : 50 ;",
         "  output_threshold_pct_rise : 50 ;", "  output_threshold_pct_fall : 50 ;",
         "  slew_lower_threshold_pct_rise : 10 ;", "  slew_upper_threshold_pct_rise : 90 ;",
         "  slew_lower_threshold_pct_fall : 10 ;", "  slew_upper_threshold_pct_fall : 90 ;",
         "  slew_derate_from_library : 0.8 ;",
         f"  default_max_transition : {T * NS:.4f} ;",
         "  default_fanout_load : 1.0 ;",   # as the cells' (writers/liberty.py)
         "  nom_process : 1 ;", f"  nom_temperature : {temp:g} ;", f"  nom_voltage : {vdd:g} ;",
         f"  operating_conditions ({corner}) {{",
         f"    process : 1 ; temperature : {temp:g} ; voltage : {vdd:g} ;", "  }",
         f"  default_operating_conditions : {corner} ;",
         f"  voltage_map (VPWR, {vdd:g}) ;", "  voltage_map (VGND, 0) ;",
         f"  cell ({pl.name}) {{", f"    area : {area:.4f} ;",
         "    dont_use : true ;", "    dont_touch : true ;",
         f"    cell_leakage_power : {d['leakage'] * NW:.6f} ;",
         "    pg_pin (VPWR) { pg_type : primary_power ; voltage_name : VPWR ; }",
         "    pg_pin (VGND) { pg_type : primary_ground ; voltage_name : VGND ; }"]
    common = ["      related_power_pin : VPWR ;", "      related_ground_pin : VGND ;"]
    ports = pl.ports()
    for p in ports:
        if p in ("VPWR", "VGND"):
            continue
        if p in d["pc_cap"]:
            half = d["internal"][p]["internal"] / 2     # rise and fall, averaged by a reader
            L += [f"    pin ({p}) {{", "      direction : input ;", "      clock : true ;",
                  f"      capacitance : {d['pc_cap'][p]['max'] * PF:.6f} ;", *common,
                  "      internal_power () {",
                  *(f"        {k} (scalar) {{ values (\"{half * PJ:.7f}\") ; }}"
                    for k in ("rise_power", "fall_power")), "      }", "    }"]
        elif p in d["cap"]:
            net = p[:-2] if p.endswith("_N") else p
            L += [f"    pin ({p}) {{", "      direction : input ;",
                  f"      capacitance : {d['cap'][p] * PF:.6f} ;", *common]
            if net not in static:
                for kind, v in (("setup_rising", d["setup"]), ("hold_rising", d["hold"])):
                    L += ["      timing () {", f'        related_pin : "{d["reads"][net]}" ;',
                          f"        timing_type : {kind} ;",
                          "        " + _scalar("rise_constraint", v * NS),
                          "        " + _scalar("fall_constraint", v * NS), "      }"]
            L.append("    }")
        elif p in d["arcs"]:
            a = d["arcs"][p]
            L += [f"    pin ({p}) {{", "      direction : output ;",
                  f"      max_capacitance : {d['cload'] * PF:.4f} ;", *common,
                  "      timing () {", f'        related_pin : "{a["related"]}" ;',
                  "        timing_type : rising_edge ;",
                  "        " + _scalar("cell_rise", a["cell_rise"] * NS),
                  "        " + _scalar("rise_transition", a["rise_transition"] * NS),
                  "      }", "    }"]
        else:
            raise TrapezaError(f"{pl.name}: port {p} has no measured data")
    L += ["  }", "}"]
    return "\n".join(L) + "\n"


def write_macro_liberty(plan: Plan, layout_dir: Path, out_path: Path,
                        corner: str = REF_CORNER, workdir: Path | None = None,
                        jobs: int | None = None, refine: int = 1, progress=None,
                        cell_data: Path | None = None) -> dict:
    """Measure the routed macro in `layout_dir` and write its Liberty to `out_path` (and the
    measured data to `out_path` with suffix .json). The Liberty's pins are checked against
    the macro LEF before anything is written. `cell_data`: the cells' characterization data
    at `corner` (their leakage states; default the committed views). Returns the measured
    data."""
    layout_dir, out_path = Path(layout_dir), Path(out_path)
    lef = layout_dir / f"{plan.name}.lef"
    rep = json.loads((layout_dir / "layout.json").read_text())
    if rep.get("name") != plan.name:
        raise TrapezaError(f"{layout_dir}: layout of {rep.get('name')}, not {plan.name}")
    check_plan(plan, layout_dir)
    w, h = rep["die_um"]
    lw, lh = lef_size(lef.read_text())
    if abs(lw - w) > 0.005 or abs(lh - h) > 0.005:
        raise TrapezaError(f"{lef}: SIZE {lw} x {lh} differs from the die {w} x {h} um")
    d = measure(plan, layout_dir, workdir or out_path.parent / f"{out_path.stem}.work",
                corner, jobs=jobs, refine=refine, progress=progress, cell_data=cell_data)
    d["area_um2"] = w * h
    text = render(plan, d, w * h)
    bad = check_pins(text, lef.read_text())
    if bad:
        raise TrapezaError(f"{plan.name}: Liberty pins differ from {lef}: {bad}")
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    out_path.with_suffix(".json").write_text(json.dumps(d, indent=1, default=str) + "\n")
    return d
