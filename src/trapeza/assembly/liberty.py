# SPDX-License-Identifier: Apache-2.0
"""The Liberty of a routed plan as one cell (issue 18: any plan, not only the CRC's):
the deck pieces every measurement run shares (the plan's extraction with its ports checked,
output loads, a transient written with wrdata; the idle run, in which every input rail in
turn ramps 0 -> VDD with the power-clocks at 0), the measurements on a waveform
(power-clock capacitances, output arcs from the driving phase's PC, the energy per cycle
of each source and its Liberty split), the leakage composed from the cells' DC states,
the pin check against the routed LEF, and the writer. A design supplies the stimulus, the
pass/fail check of a run and the opening comment (designs/crc/liberty.py for the CRC).
Conventions are those of the cell Liberty (formats/liberty.py, docs/views.md)."""
from __future__ import annotations

import json
import re
import textwrap
from pathlib import Path

from .. import TrapezaError
from ..formats.lef import read as read_lef
from ..library.views import VIEWS
from ..paths import REPO
from ..formats.liberty import Liberty, library_head
from ..sim.decks import deck_head, subckt_ports
from ..sim.stimulus import EPS, pwl, rising_ramps
from ..sim.waves import Wave
from ..tools import ngspice
from .plan import PHASES, Plan

NS, PF, NW, FJ, PJ = 1e9, 1e12, 1e9, 1e15, 1e12


# ------------------------------------------------------------------------------------ decks
def shift_pwl(line: str, dt: float, t_from: float, T: float, vdd: float) -> str:
    """A dual-rail source line `V.. node 0 PWL(...)` (trapezoids of one ramp T, as
    sim.stimulus draws them) with every trapezoid starting at or after t_from moved by dt."""
    head = line[:line.index("PWL(")]
    starts = [t0 + (dt if t0 >= t_from - EPS else 0.0) for t0 in rising_ramps(line, vdd)]
    for a, b in zip(starts, starts[1:]):
        if b < a + 3 * T - EPS:
            raise TrapezaError(f"skew {dt:g} s makes two trapezoids of {line.split()[1]} "
                               "overlap")
    if starts and min(starts) < 0:
        raise TrapezaError(f"skew {dt:g} s moves {line.split()[1]} before t = 0")
    return head + pwl(starts, T, vdd)


def deck_header(pl: Plan, netlist: Path, c, what: str) -> tuple[list[str], list[str]]:
    ports = subckt_ports(netlist, pl.name)
    if sorted(ports) != sorted(pl.ports()):
        raise TrapezaError(f"{netlist}: subckt ports differ from the plan's: "
                           f"{sorted(set(ports) ^ set(pl.ports()))}")
    lines = deck_head(f"{pl.name}, {what}", c, netlist, ports)
    return lines, ports


def finish_deck(lines: list[str], ports: list[str], pl: Plan, tstop: float, T: float,
            vectors: list[str], cload: float) -> str:
    lines.append(f"Xmacro {' '.join(ports)} {pl.name}")
    for net in pl.outputs:
        for r in pl.rails(net):
            lines.append(f"Cl_{r} {r} 0 {cload:g}")
    lines += [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=7", f"tran {T / 50:g} {tstop:g}",
              f"wrdata wave.txt {' '.join(vectors)}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(text: str, workdir: Path, vectors: list[str]) -> Wave:
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "wave.txt").unlink(missing_ok=True)
    deck = workdir / "deck.spice"
    deck.write_text(text)
    ngspice(deck)
    if not (workdir / "wave.txt").exists():
        raise TrapezaError(f"ngspice wrote no waveform, see {deck.with_suffix('.log')}")
    return Wave(workdir / "wave.txt", vectors)


def idle_deck(pl: Plan, netlist: Path, c, T: float, cload: float):
    """Power-clocks at 0, VPWR on; input rail j ramps 0 -> VDD at (1 + 4 j) T, holds T,
    returns in T. Returns the deck, vectors and {rail: ramp start}."""
    lines, ports = deck_header(pl, netlist, c, "idle input ramps")
    lines += [f"VPC{k} PC{k} 0 0" for k in range(PHASES)]
    rails = [r for n in pl.inputs for r in pl.rails(n)]
    start = {}
    for j, r in enumerate(rails):
        t0 = (1 + 4 * j) * T
        start[r] = t0
        lines.append(f"V{r} {r} 0 {pwl([t0], T, c.vdd)}")
    vec = [f"i(V{r})" for r in rails] + [f"v({r})" for r in rails]
    return finish_deck(lines, ports, pl, (2 + 4 * len(rails)) * T, T, vec, cload), vec, start


# ---------------------------------------------------------------------------------- power
def default_cell_data(corner_name: str) -> Path:
    """The committed characterization data of the cells at this corner (docs/views.md)."""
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


def pc_caps(pl: Plan, w: Wave, cycles, T: float, cload: float, vdd: float) -> dict:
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


def output_arcs(pl: Plan, w: Wave, cycles, T: float, vdd: float) -> dict:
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


def power_split(pl: Plan, w: Wave, cycles, arcs: dict, leak: dict, T: float, cload: float,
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


# ------------------------------------------------------------------------------ pins, LEF
def lef_pins(text: str, source: str = "macro LEF") -> dict[str, dict]:
    """PIN name -> {'direction': INPUT|OUTPUT|INOUT, 'use': SIGNAL|CLOCK|POWER|GROUND}
    (USE SIGNAL if not given) of every MACRO in the LEF `text`."""
    return {p.name: {"direction": p.direction, "use": p.use or "SIGNAL"}
            for m in read_lef(text, source).values() for p in m.pins.values()}


def lef_size(text: str, source: str = "macro LEF") -> tuple[float, float]:
    """SIZE (w, h) um of the one MACRO in the LEF `text`."""
    ms = list(read_lef(text, source).values())
    if len(ms) != 1 or ms[0].size is None:
        raise TrapezaError(f"{source}: {len(ms)} MACROs, expected one with a SIZE")
    return ms[0].size


def liberty_pins(text: str, source: str = "Liberty text") -> dict[str, dict]:
    """pin / pg_pin name -> {'direction', 'clock', 'pg_type'} of the library's one cell."""
    lib = Liberty(text, source)
    if len(lib.cells) != 1:
        raise lib.error(f"{len(lib.cells)} cells, want the macro's one")
    cell = lib.cells[0]
    out = {p: {"pg_type": a.get("pg_type"), "direction": None, "clock": False}
           for p, a in lib.pg_pins(cell).items()}
    out.update({p: {"pg_type": None, "direction": a.get("direction"),
                    "clock": a.get("clock") == "true"} for p, a in lib.pins(cell).items()})
    return out


def check_pins(lib_text: str, lef_text: str, lib_source: str = "Liberty text") -> list[str]:
    """Differences between the Liberty's pins and the LEF's (names, directions, clock and
    power/ground use). Empty when they agree."""
    lib, lef = liberty_pins(lib_text, lib_source), lef_pins(lef_text)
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
    p = Path(path).resolve()
    return str(p.relative_to(REPO)) if p.is_relative_to(REPO) else p.name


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


def render(pl: Plan, d: dict, area: float, header: str) -> str:
    """The Liberty of a routed plan as one cell, from its measured data `d`, under the
    design's opening comment `header`."""
    corner, vdd, temp, T = d["corner"], d["vdd"], d["temp"], d["T"]
    lib = f"{pl.name}__{corner}"
    static = set(d["static"])
    L = [header, *library_head(lib, corner, vdd, temp, T * NS, "1nW"),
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
