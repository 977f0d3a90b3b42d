# SPDX-License-Identifier: Apache-2.0
"""Liberty per corner from our own characterization (trapeza.charact summaries).

Each cell's PC pin is its clock (clock : true). Output arcs are rising_edge from PC; the
table index_1 is the PC ramp time: with slew thresholds 10/90 % and
slew_derate_from_library 0.8 a linear 0..VDD ramp of T has the library transition T, and
output transitions are stored the same way (10-90 % time / 0.8).

Energy. A Liberty reader takes internal_power in capacitive_load_unit x voltage_unit^2 =
pF V^2 = pJ, so the tables are in pJ. A power report adds switching power 1/2 C V^2 per
transition of each output net (OpenSTA) and the leakage for the whole time. A PFAL rail
pulses (rises and falls) in every cycle in which it is 1, so the two rails of a dual-rail
output make two transitions per cycle together whatever the data, and the report books
C V^2 per output pair per cycle: energy a PFAL net mostly returns to its power-clock. The
tables hold the rest (`internal_energy`), so that internal + switching + leakage of one cell
at that activity is the simulated energy per cycle; they are negative where the load's
recovered energy exceeds the cell's own loss. Each input pin carries the energy its pair
takes from its driver per cycle (`input_tables`, negative: a PFAL input gives energy back to
its driver's power-clock), so an instance's report is the energy into it through all its
pins. The inputs are assumed driven by library cells (as in the bench); ideal inputs that
return fully to 0 V draw more (header). docs/views.md, "Energy in a power report".
Output falls happen on the PC falling edge (recovery) and are not timing arcs here: the rail
that was high keeps a residual (reported in the header) because the pfet bulks sit on DC VPWR.
default_fanout_load 1: each input counts once against an SDC max_fanout (OpenSTA counts an
input with no fanout_load as 0, so no fanout limit could be broken), as the kit's own
sky130_fd_sc_hd Liberty does.
"""
from __future__ import annotations

import re
from pathlib import Path

from ..tech.names import LIB, inputs_of

NS, PF, FJ, PJ, PW = 1e9, 1e12, 1e15, 1e12, 1e12


def internal_energy(E: float, C: float, vdd: float, T: float, leak: float, nout: int) -> float:
    """Energy (J) on each rail's rise_power and fall_power: the energy per cycle E at ramp T
    and load C per rail, less what a power report adds on its own for one output pair at
    two transitions per cycle (C V^2 switching) and the leakage over the cycle (4 T)."""
    return (E / nout - C * vdd ** 2 - leak * 4 * T / nout) / 2


def power_tables(r: dict) -> list[list[float]]:
    """The internal_power table (J) of every output rail of a cell summary `r`."""
    nout = len(r["rails"]) // 2
    return [[internal_energy(e, c, r["vdd"], t, r["leakage"], nout)
             for e, c in zip(row, r["loads"])] for row, t in zip(r["energy"], r["ramps"])]


def lib_name(corner: str) -> str:
    return f"{LIB}__{corner}"


def liberty_function(expr: str) -> str:
    """Verilog operator syntax (~ & | ^) to Liberty (! * + ^)."""
    return re.sub(r"\s+", " ", expr.replace("~", "!").replace("&", "*").replace("|", "+"))


def input_tables(r: dict) -> dict[str, list[float]]:
    """{input: energy (J) on each of its rails' rise_power and fall_power over the ramps}:
    the energy into the dual-rail pair from its driver per cycle at the reference load
    (negative: the cell returns it to its driver), shared by the pair's two transitions."""
    j = r["loads"].index(r["ref_load"])
    return {x: [row[j] / 2 for row in rows] for x, rows in r["input_energy"].items()}


def energy_note(r: dict) -> str:
    """One line: energy at the reference point with its spread over the input histories,
    with ideal inputs, and the leakage's state and gmin."""
    ref = r["ref"]
    ideal = r.get("energy_ideal_vs_ramp", {})
    ratios = {t: ideal[t] / e for t, e in r["energy_vs_ramp"].items() if t in ideal}
    worst = max(ratios, key=ratios.get) if ratios else None
    txt = (f"E at 25 ns, 10 fF: {ref['energy'] * FJ:.2f} fJ (histories {ref['energy_min'] * FJ:.2f}"
           f"..{ref['energy_max'] * FJ:.2f})")
    if worst:
        txt += (f"; ideal inputs x{ratios.get('25n', float('nan')):.2f}, up to "
                f"x{ratios[worst]:.2f} at {worst}s")
    return txt + (f"; leakage {r['leakage'] * PW:.1f} pW ({r['leakage_state']}, "
                  f"gmin {r['leakage_gmin']:g})")


def _row(vals, scale, fmt=".4f") -> str:
    return ", ".join(f"{v * scale:{fmt}}" for v in vals)


def _table(name: str, tmpl: str, rows, scale, ind: str, fmt=".4f") -> str:
    body = f', \\\n{ind}    '.join(f'"{_row(r, scale, fmt)}"' for r in rows)
    return f"{ind}{name} ({tmpl}) {{\n{ind}  values ({body}) ;\n{ind}}}\n"


def _header(corner: str, results: dict[str, dict]) -> str:
    """The comment that opens the library: conventions, then one note per cell."""
    first = next(iter(results.values()))
    vdd, temp = first["vdd"], first["temp"]
    hdr = [f"/* {lib_name(corner)}: Trapeza PFAL cells, corner {corner}",
           f"   (process {corner[:2]}, {temp:g} C, VDD = VPWR = PC amplitude {vdd:g} V).",
           "   Generated by `trapeza views` from our own ngspice runs on the Magic-extracted",
           "   R+C netlists (benches/pfal_char.spice.tmpl, src/trapeza/library/charact.py); do not edit.",
           "   Four-phase trapezoidal power-clocks, period 4 T (evaluate, hold, recover, idle);",
           "   the reference point is T = 25 ns, C_L = 10 fF on each output rail.",
           "   index_1 = PC ramp time T (ns), index_2 = load on each output rail (pF).",
           "   cell_rise: output rail crossing VDD/2 after PC crosses VDD/2 (rising_edge).",
           "   internal_power in pJ (pF x V^2: the unit a Liberty reader derives from the",
           "   capacitance and voltage units). On each output rail rise_power = fall_power =",
           "   (E / n_out - C V^2 - P_leak 4 T / n_out) / 2, where E is the mean energy of one",
           "   power-clock cycle (PC source + VPWR well source, each rail loaded with C) over",
           "   every input history, n_out the dual-rail outputs, P_leak the cell leakage.",
           "   A power report adds 1/2 C V^2 per transition of each output net and the leakage:",
           "   with each output rail at 1 transition per cycle (the two rails of a pair make 2",
           "   per cycle together, whatever the data: a PFAL rail rises and falls in every",
           "   cycle in which it is 1), internal + switching + leakage = E per cycle.",
           "   Input pins: rise_power = fall_power = half the energy into the dual-rail pair",
           "   from its driver per cycle, at the reference load (negative: a PFAL input",
           "   returns energy to its driver's power-clock). Then an instance's report is the",
           "   energy into it through all its pins (what it dissipates); the sum over a",
           "   netlist is what the supplies deliver. Activity for a report: set_power_activity",
           "   -global -density <1/period> -duty 0.5 (OpenSTA drops -pins on PFAL outputs).",
           "   Negative entries: the load energy a PFAL net returns to its power-clock exceeds",
           "   the cell's own loss. E assumes inputs driven by library cells, as characterized;",
           "   inputs from ideal sources returning fully to 0 V cost more (per cell below).",
           "   Leakage: PC + VPWR power in the most leaking DC state a stopped power-clock can",
           "   leave (idle, or hold with each input combination), each state at the gmin",
           "   where a tenfold lower gmin moves it by less than 1 % (docs/views.md).",
           "   setup/hold: at the latest / earliest data skew (grid T/4) passing the swing check.",
           "   Stated swing: in hold the rail at 1 >= 0.9 VDD, the rail at 0 <= 0.1 VDD.",
           "   Residual (max over the tables, V): after recovery the rail that was high stays",
           "   near |Vtp| because the pfet_01v8 bulks are on DC VPWR."]
    for n, r in results.items():
        res = ", ".join(f"{k} {v:.3f}" for k, v in r["residual"].items())
        hdr.append(f"   {n}: hold high min {r['hold_high_min']:.3f} V, low max "
                   f"{r['hold_low_max']:.4f} V; residual {res}")
        hdr.append("     " + energy_note(r))
        for tag, p in r["probe"].items():
            if p["fail_fF"]:
                hdr.append(f"     ramp {tag} (outside the tables) FAILS at loads "
                           f"{p['fail_fF']} fF: {p['first_failure']}")
    hdr.append("*/")
    return "\n".join(hdr)


def _library_head(corner: str, first: dict) -> list[str]:
    """Units, thresholds, operating conditions, voltage maps and table templates."""
    vdd, temp, ramps, loads = first["vdd"], first["temp"], first["ramps"], first["loads"]
    i1 = ", ".join(f"{t * NS:.4f}" for t in ramps)
    i2 = ", ".join(f"{c * PF:.4f}" for c in loads)
    return [f"library ({lib_name(corner)}) {{",
         "  delay_model : table_lookup ;",
         '  time_unit : "1ns" ;', '  voltage_unit : "1V" ;', '  current_unit : "1uA" ;',
         '  pulling_resistance_unit : "1kohm" ;', '  leakage_power_unit : "1pW" ;',
         "  capacitive_load_unit (1, pf) ;",
         "  /* internal_power: capacitive_load_unit * voltage_unit^2 = 1 pJ */",
         "  input_threshold_pct_rise : 50 ;", "  input_threshold_pct_fall : 50 ;",
         "  output_threshold_pct_rise : 50 ;", "  output_threshold_pct_fall : 50 ;",
         "  slew_lower_threshold_pct_rise : 10 ;", "  slew_upper_threshold_pct_rise : 90 ;",
         "  slew_lower_threshold_pct_fall : 10 ;", "  slew_upper_threshold_pct_fall : 90 ;",
         "  slew_derate_from_library : 0.8 ;",
         "  default_max_transition : %.4f ;" % (ramps[-1] * NS),
         "  default_fanout_load : 1.0 ;",
         "  nom_process : 1 ;", f"  nom_temperature : {temp:g} ;", f"  nom_voltage : {vdd:g} ;",
         f"  operating_conditions ({corner}) {{",
         f"    process : 1 ; temperature : {temp:g} ; voltage : {vdd:g} ;", "  }",
         f"  default_operating_conditions : {corner} ;",
         f"  voltage_map (VPWR, {vdd:g}) ;", "  voltage_map (VGND, 0) ;",
         f"  voltage_map (VPB, {vdd:g}) ;", "  voltage_map (VNB, 0) ;",
         "  lu_table_template (pfal_ramp_load) {",
         "    variable_1 : input_net_transition ;",
         "    variable_2 : total_output_net_capacitance ;",
         f'    index_1 ("{i1}") ;', f'    index_2 ("{i2}") ;', "  }",
         "  power_lut_template (pfal_energy) {",
         "    variable_1 : input_transition_time ;",
         "    variable_2 : total_output_net_capacitance ;",
         f'    index_1 ("{i1}") ;', f'    index_2 ("{i2}") ;', "  }",
         "  power_lut_template (pfal_input_energy) {",
         "    variable_1 : input_transition_time ;",
         f'    index_1 ("{i1}") ;', "  }",
         "  lu_table_template (pfal_constraint) {",
         "    variable_1 : related_pin_transition ;",
         f'    index_1 ("{i1}") ;', "  }"]


IND = "      "   # a timing group's tables sit at this indent plus two


def _cell(n: str, r: dict, function: dict[str, str], area: float) -> list[str]:
    L = [f"  cell ({n}) {{", f"    area : {area:.4f} ;",
         f"    cell_leakage_power : {r['leakage'] * PW:.4f} ;",
         "    pg_pin (VPWR) { pg_type : primary_power ; voltage_name : VPWR ; }",
         "    pg_pin (VGND) { pg_type : primary_ground ; voltage_name : VGND ; }",
         "    pg_pin (VPB) { pg_type : nwell ; physical_connection : device_layer ; "
         "voltage_name : VPB ; }",
         "    pg_pin (VNB) { pg_type : pwell ; physical_connection : device_layer ; "
         "voltage_name : VNB ; }",
         "    pin (PC) {", "      direction : input ;", "      clock : true ;",
         f"      capacitance : {r['pc_cap'] * PF:.6f} ;",
         "      related_power_pin : VPWR ;", "      related_ground_pin : VGND ;", "    }"]
    for p in [q for x in inputs_of(function) for q in (x, x + "_N")]:
        L += _input_pin(p, r)
    energy = power_tables(r)
    for o, expr in function.items():
        for rail, f in ((o, expr), (o + "_N", f"~({expr})")):
            L += _output_pin(rail, f, r, energy)
    L.append("  }")
    return L


def _input_pin(p: str, r: dict) -> list[str]:
    """A data input: capacitance, setup/hold to PC, the energy it takes from its driver."""
    ind = IND
    L = [f"    pin ({p}) {{", "      direction : input ;",
         f"      capacitance : {r['cin'][p] * PF:.6f} ;",
         "      related_power_pin : VPWR ;", "      related_ground_pin : VGND ;"]
    for kind, vals in (("setup_rising", r["setup"]), ("hold_rising", r["hold"])):
        L += ["      timing () {", '        related_pin : "PC" ;',
              f"        timing_type : {kind} ;",
              _table("rise_constraint", "pfal_constraint", [vals], NS, ind + "  ")
              .rstrip("\n"),
              _table("fall_constraint", "pfal_constraint", [vals], NS, ind + "  ")
              .rstrip("\n"), "      }"]
    win = input_tables(r)[p.removesuffix("_N")]
    L += ["      internal_power () {",
          *(_table(k, "pfal_input_energy", [win], PJ, ind + "  ", ".7f").rstrip("\n")
            for k in ("rise_power", "fall_power")), "      }"]
    L.append("    }")
    return L


def _output_pin(rail: str, f: str, r: dict, energy) -> list[str]:
    """An output rail: its function, the rising_edge arc from PC and its internal power."""
    ind = IND
    return [f"    pin ({rail}) {{", "      direction : output ;",
            f'      function : "{liberty_function(f)}" ;',
            f"      max_capacitance : {r['loads'][-1] * PF:.4f} ;",
            "      related_power_pin : VPWR ;", "      related_ground_pin : VGND ;",
            "      timing () {", '        related_pin : "PC" ;',
            "        timing_type : rising_edge ;",
            _table("cell_rise", "pfal_ramp_load", r["cell_rise"][rail], NS, ind + "  ")
            .rstrip("\n"),
            _table("rise_transition", "pfal_ramp_load",
                   [[v / 0.8 for v in row] for row in r["rise_transition"][rail]],
                   NS, ind + "  ").rstrip("\n"),
            "      }", "      internal_power () {", '        related_pin : "PC" ;',
            *(_table(k, "pfal_energy", energy, PJ, ind + "  ", ".7f").rstrip("\n")
              for k in ("rise_power", "fall_power")),
            "      }", "    }"]


def write_liberty(corner: str, results: dict[str, dict], areas: dict[str, float],
                  path: Path, functions: dict[str, dict[str, str]]) -> str:
    """`results`: {cell: charact summary} at this corner, all on the same index grid;
    `functions`: {cell: {output: expression}} (the registry's CellSpec.function)."""
    first = next(iter(results.values()))
    for n, r in results.items():
        if r["ramps"] != first["ramps"] or r["loads"] != first["loads"]:
            raise ValueError(f"{n}: table grid differs from {next(iter(results))}")
    L = [_header(corner, results), *_library_head(corner, first)]
    for n, r in results.items():
        L += _cell(n, r, functions[n], areas[n])
    L.append("}")
    text = "\n".join(L) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return text


def read_tables(text: str) -> dict:
    """Parse the cell_rise tables back: {(cell, pin): [[ns]]} (for checks and tests)."""
    out = {}
    for cm in re.finditer(r"cell \((\S+)\) \{(.*?)\n  \}", text, re.S):
        for pm in re.finditer(r"pin \((\S+)\) \{(.*?)\n    \}", cm.group(2), re.S):
            t = re.search(r"cell_rise \(\w+\) \{\s*values \((.*?)\) ;", pm.group(2), re.S)
            if t:
                rows = re.findall(r'"([^"]*)"', t.group(1))
                out[(cm.group(1), pm.group(1))] = [[float(v) for v in r.split(",")] for r in rows]
    return out


def read_index(text: str) -> tuple[list[float], list[float]]:
    m = re.search(r"lu_table_template \(pfal_ramp_load\) \{.*?index_1 \(\"(.*?)\"\) ;\s*"
                  r"index_2 \(\"(.*?)\"\) ;", text, re.S)
    return ([float(v) for v in m.group(1).split(",")], [float(v) for v in m.group(2).split(",")])
