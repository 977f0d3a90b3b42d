# SPDX-License-Identifier: Apache-2.0
"""Liberty for a routed CRC macro (issue 6, item 2), measured on its extraction.

One library per corner, one cell = the macro, written from a routed build directory
(`assembly.layout.build_layout(..., pex=True)`: `flat/<name>.c.spice`, the flat extraction
with wire capacitance, `<name>.lef`, `layout.json`). Conventions are those of the cell Liberty (`formats/liberty.py`,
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

Power, in the cell Liberty's convention (formats/liberty.py): a power report (OpenSTA)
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
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ... import TrapezaError
from . import plan as macro
from ...sim.stimulus import rising_ramps
from ...sim.waves import Wave
from ...assembly.plan import PHASES, Plan, port_key
from ...assembly.liberty import (NS, check_pins, check_plan, default_cell_data,
                                 deck_header, finish_deck, idle_deck, leakage_composed,
                                 lef_size, output_arcs, pc_caps, power_note, power_split,
                                 render, run_deck, shift_pwl)
from .plan import LEAD, Stimulus
from ...sim.decks import corner as get_corner
from .slice_model import EXTERNAL_PHASE
from ...tech.corners import REF_CORNER, REF_LOAD, REF_RAMP

REF_T = REF_RAMP        # the reference ramp of the cell Liberty; REF_LOAD on every CRC
                        # output rail (tech/corners.py)
SKEWS_LATE = (0.25, 0.5, 0.75, 1.0, 1.25)
SKEWS_EARLY = (-0.25, -0.5, -0.75, -1.0)   # earlier, a rail's trapezoids of model cycles 0
                                           # and 1 would overlap (one cycle is 4 T)
SKEW_FROM = 1           # first model cycle whose input trapezoids the skew runs move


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


def operating_deck(pl: Plan, netlist: Path, c, st: Stimulus, T: float, skew: float,
                   cload: float, full: bool) -> tuple[str, list[str], list[str]]:
    """The proof's stimulus with the switching inputs shifted by skew * T. Returns the deck,
    its wrdata vectors and the source lines (for the ramp windows)."""
    lines, ports = deck_header(pl, netlist, c, f"inputs shifted {skew:+g} T")
    src = macro.sources(pl, st, T, c.vdd)
    static = {r for n in static_inputs(pl) for r in pl.rails(n)}
    pcs = {f"PC{k}" for k in range(PHASES)}
    out_src = []
    for ln in src:
        node = ln.split()[1]
        if skew and "PWL(" in ln and node not in pcs and node not in static:
            # the power-up (lead) cycle and model cycle 0 run as at skew 0
            ln = shift_pwl(ln, skew * T, _t_from(node, T), T, c.vdd)
        out_src.append(ln)
    lines += out_src
    outs = [r for n in pl.outputs for r in pl.rails(n)]
    vec = [f"v({r})" for r in outs]
    if full:
        vec += [f"v(PC{k})" for k in range(PHASES)] + [f"i(VPC{k})" for k in range(PHASES)]
        vec += ["i(VVPWR)"]
        vec += [f"i(V{r})" for n in pl.inputs if n not in static_inputs(pl) for r in pl.rails(n)]
    tstop = 4 * (st.cycles + LEAD + 1) * T
    return finish_deck(lines, ports, pl, tstop, T, vec, cload), vec, out_src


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


# ------------------------------------------------------------------------------ measuring
def _runs(pl: Plan, netlist: Path, c, st: Stimulus, T: float, cload: float, wd: Path,
          jobs, refine: int, progress) -> tuple[dict, Wave, dict]:
    """The operating run at every skew of the T/4 grid, then `refine` bisections between
    each side's last pass and first failure, and the idle run beside them."""
    def op(skew):
        text, vec, src = operating_deck(pl, netlist, c, st, T, skew, cload, full=(skew == 0))
        w = run_deck(text, wd / f"skew{skew:+.4f}", vec)
        cmp = macro.compare(pl, st, {"trace": macro.register_trace(pl, st, w, T), "vdd": c.vdd})
        ok = cmp["crc"] == cmp["expected"] and not cmp["mismatches"]
        if progress:
            progress(f"{pl.name}: inputs shifted {skew:+g} T: {'passes' if ok else 'fails'}")
        return {"ok": ok, "crc": cmp["crc"], "expected": cmp["expected"],
                "mismatches": len(cmp["mismatches"]), "first": cmp["mismatches"][:3],
                "wave": w if skew == 0 else None, "src": src}

    def idle():
        text, vec, start = idle_deck(pl, netlist, c, T, cload)
        return run_deck(text, wd / "idle", vec), start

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
        for t0 in rising_ramps(ln, vdd):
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
                    and any(t >= _t_from(ln.split()[1], T) for t in rising_ramps(ln, vdd))),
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
    arcs = output_arcs(pl, w, cycles, T, vdd)
    s_late, s_early, edge_note = sweep_summary({s: r["ok"] for s, r in runs.items()})
    power = power_split(pl, w, cycles, arcs, leak, T, cload, vdd)
    leak_t0 = power.pop("leakage_t0")
    return {
        "name": pl.name, "corner": corner_name, "vdd": vdd, "temp": c.temp, "T": T,
        "cload": cload, "bits": st.bits, "reset_cycles": st.reset_cycles, "crc": ref["crc"],
        "skew_from_cycle": SKEW_FROM, "swept": swept,
        "reads": {n: f"PC{p}" for n, p in read_phases(pl).items()},
        "static": sorted(static, key=port_key),
        "pc_cap": pc_caps(pl, w, cycles, T, cload, vdd), "cap": cap, "cap_idle": cap_idle,
        "cap_op": cap_op, "arcs": arcs,
        "skews": {f"{s:+.4f}": {k: v for k, v in r.items() if k not in ("wave", "src")}
                  for s, r in runs.items()},
        "s_late": s_late, "s_early": s_early, "setup": T * (1 - s_late),
        "hold": T * (1 + s_early), "sweep_note": edge_note,
        "resolution": T / 2 ** (2 + refine),
        **power, **leak, "leakage_t0": leak_t0,
    }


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
    text = render(plan, d, w * h, _render_header(plan, d))
    bad = check_pins(text, lef.read_text(), f"{out_path} (not written yet)")
    if bad:
        raise TrapezaError(f"{plan.name}: Liberty pins differ from {lef}: {bad}")
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    out_path.with_suffix(".json").write_text(json.dumps(d, indent=1, default=str) + "\n")
    return d
