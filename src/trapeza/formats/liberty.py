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

`library_head` writes the opening of a library (units, thresholds, operating conditions),
shared with the macro Liberty (designs/crc/liberty.py). `Liberty` reads any Liberty text,
ours or the kit's, on the maintained parser liberty-parser (section "reading" below).
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from .. import TrapezaError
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


def library_head(name: str, corner: str, vdd: float, temp: float, max_transition: float,
                 leakage_unit: str, unit_note: str | None = None) -> list[str]:
    """The opening of a library, shared by the cell and the macro Liberty: units (time ns,
    capacitance pF, leakage `leakage_unit`), with `unit_note` as a comment after them, the
    thresholds, `max_transition` (ns), the operating conditions of `corner` and the
    VPWR / VGND voltage maps."""
    return [f"library ({name}) {{",
            "  delay_model : table_lookup ;",
            '  time_unit : "1ns" ;', '  voltage_unit : "1V" ;', '  current_unit : "1uA" ;',
            '  pulling_resistance_unit : "1kohm" ;', f'  leakage_power_unit : "{leakage_unit}" ;',
            "  capacitive_load_unit (1, pf) ;",
            *([f"  /* {unit_note} */"] if unit_note else []),
            "  input_threshold_pct_rise : 50 ;", "  input_threshold_pct_fall : 50 ;",
            "  output_threshold_pct_rise : 50 ;", "  output_threshold_pct_fall : 50 ;",
            "  slew_lower_threshold_pct_rise : 10 ;", "  slew_upper_threshold_pct_rise : 90 ;",
            "  slew_lower_threshold_pct_fall : 10 ;", "  slew_upper_threshold_pct_fall : 90 ;",
            "  slew_derate_from_library : 0.8 ;",
            f"  default_max_transition : {max_transition:.4f} ;",
            "  default_fanout_load : 1.0 ;",
            "  nom_process : 1 ;", f"  nom_temperature : {temp:g} ;", f"  nom_voltage : {vdd:g} ;",
            f"  operating_conditions ({corner}) {{",
            f"    process : 1 ; temperature : {temp:g} ; voltage : {vdd:g} ;", "  }",
            f"  default_operating_conditions : {corner} ;",
            f"  voltage_map (VPWR, {vdd:g}) ;", "  voltage_map (VGND, 0) ;"]


def _library_head(corner: str, first: dict) -> list[str]:
    """The library head, the well voltage maps and the table templates."""
    vdd, temp, ramps, loads = first["vdd"], first["temp"], first["ramps"], first["loads"]
    i1 = ", ".join(f"{t * NS:.4f}" for t in ramps)
    i2 = ", ".join(f"{c * PF:.4f}" for c in loads)
    return [*library_head(lib_name(corner), corner, vdd, temp, ramps[-1] * NS, "1pW",
                          "internal_power: capacitive_load_unit * voltage_unit^2 = 1 pJ"),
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


# ------------------------------------------------------------------------------ reading
# One reader for Liberty text (ours and the kit's), on the maintained parser liberty-parser
# (`liberty.parser`). It parses the whole file into groups; this layer adds what Trapeza's
# callers ask: cells, pins and pg_pins with their simple attributes (quotes removed), a
# pin's timing / internal_power tables as floats checked against their index, and a
# template's indices. Anything the parser refuses, or a file lacking what is asked, is a
# one-line TrapezaError naming the file. Tables are checked when asked (a pin's `tables`).
# The parser is pure Python, about 1 s per MB: our cell Liberty (~140 KB) in 0.25 s, the
# kit's sky130_fd_sc_hd tt Liberty (13 MB) in 12-17 s (its name filter saves only a
# quarter), so read the kit's once per process, not per question. Importing liberty-parser
# loads sympy (about 1 s): it is imported on first use, not with this module.

@dataclass(frozen=True)
class Table:
    """One lookup table of a pin. `values[i][j]` is at index_1[i], index_2[j]; a table over
    one index is one row, a scalar one row of one value with no index. The indices are the
    table's own, else its template's."""
    group: str                  # timing | internal_power
    name: str                   # cell_rise, rise_transition, rise_constraint, rise_power, ...
    related_pin: str | None
    timing_type: str | None
    template: str
    index_1: list[float]
    index_2: list[float]
    values: list[list[float]]


TEMPLATES = ("lu_table_template", "power_lut_template")


def _plain(v):
    """An attribute value or group argument as Python: quoted strings unquoted, complex
    attributes as lists, numbers as the parser read them (int or float)."""
    from liberty.types import ArithExpression, EscapedString, NameBitSelection, WithUnit
    if isinstance(v, list):
        return [_plain(x) for x in v]
    if isinstance(v, (EscapedString, ArithExpression)):
        return v.value
    if isinstance(v, (WithUnit, NameBitSelection)):
        return str(v)
    return v


def _listed(v) -> list:
    """A complex attribute's values as a list (a simple attribute's one value too)."""
    v = _plain(v)
    return v if isinstance(v, list) else [v]


def _parse_error(e: Exception) -> str:
    """The parser's exception as one line: where, and what it met."""
    from liberty.parser import ExceptionWithLineNum
    from liberty.tokenized import UnexpectedToken
    where, inner = "", e
    if isinstance(e, ExceptionWithLineNum):
        where, inner = f"line {e.line_num + 1}, position {e.char_num}: ", e.e
    if isinstance(inner, UnexpectedToken):
        got = "end of file" if inner.actual is None else repr(inner.actual)
        what = f"unexpected {got}, expected {inner.expected}"
    else:
        what = f"{type(inner).__name__} {inner}".strip()
    return " ".join((where + what).split())


class Liberty:
    """A parsed Liberty library: `Liberty(text, source)` or `Liberty.read(path)`."""

    def __init__(self, text: str, source: str = "Liberty text"):
        from liberty.parser import parse_liberty   # here: it loads sympy (about 1 s)
        self.source = source
        try:
            lib = parse_liberty(text)
        except Exception as e:   # the parser raises its own and Python's errors
            raise self.error(f"not read by liberty-parser: {_parse_error(e)}") from None
        if lib.group_name != "library":
            raise self.error(f"top group is {lib.group_name}, not library")
        self.name = str(_plain(lib.args[0])) if lib.args else ""
        self.attrs = {a.name: _plain(a.value) for a in lib.attributes}
        self.root = lib   # the parser's tree (liberty.types.Group), for what is not here
        self._cells = {}
        for g in lib.get_groups("cell"):
            n = str(_plain(g.args[0])) if g.args else ""
            if n in self._cells:
                raise self.error(f"cell {n} defined twice")
            self._cells[n] = g
        self._templates = {}
        for kind in TEMPLATES:
            for g in lib.get_groups(kind):
                self._templates[(kind, str(_plain(g.args[0])) if g.args else "")] = g

    @classmethod
    def read(cls, path: Path) -> Liberty:
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as e:
            raise TrapezaError(f"{path}: cannot read ({e.strerror})") from None
        return cls(text, str(path))

    def error(self, what: str) -> TrapezaError:
        return TrapezaError(f"{self.source}: {what}")

    @property
    def cells(self) -> list[str]:
        """Cell names in file order."""
        return list(self._cells)

    def cell(self, name: str) -> dict:
        """A cell's simple attributes (area, cell_leakage_power, ...)."""
        return {a.name: _plain(a.value) for a in self._cell(name).attributes}

    def _cell(self, name: str):
        if name not in self._cells:
            raise self.error(f"no cell {name}")
        return self._cells[name]

    def _pin_groups(self, cell: str, kind: str) -> dict:
        out = {}
        for g in self._cell(cell).get_groups(kind):
            for a in g.args:              # pin (A, B) { ... } declares both
                out[str(_plain(a))] = g
        return out

    def pins(self, cell: str) -> dict[str, dict]:
        """{pin: its simple attributes (direction, clock, capacitance, function, ...)}."""
        return {n: {a.name: _plain(a.value) for a in g.attributes}
                for n, g in self._pin_groups(cell, "pin").items()}

    def pg_pins(self, cell: str) -> dict[str, dict]:
        """{pg_pin: its simple attributes (pg_type, voltage_name, ...)}."""
        return {n: {a.name: _plain(a.value) for a in g.attributes}
                for n, g in self._pin_groups(cell, "pg_pin").items()}

    def template(self, name: str, kind: str | None = None) -> tuple[list[float], list[float]]:
        """(index_1, index_2) of the table template `name` (index_2 empty for one
        variable); `kind` one of TEMPLATES, else whichever defines it."""
        kinds = [k for k in ([kind] if kind else TEMPLATES) if (k, name) in self._templates]
        if not kinds:
            raise self.error(f"no {kind or 'table template'} {name}")
        if len(kinds) > 1:
            raise self.error(f"table template {name} defined as {' and '.join(kinds)}")
        g = self._templates[(kinds[0], name)]
        where = f"{kinds[0]} {name}"
        return self._index(g, "index_1", where), self._index(g, "index_2", where)

    def _index(self, g, key: str, where: str) -> list[float]:
        v = g.get_attributes(key)
        if not v:
            return []
        if len(v) > 1:
            raise self.error(f"{where}: {key} given twice")
        return self._floats(",".join(str(x) for x in _listed(v[0])), f"{where} {key}")

    def _floats(self, s: str, where: str) -> list[float]:
        try:
            return [float(x) for x in s.replace("\\\n", "").split(",")]
        except ValueError:
            raise self.error(f"{where}: not a list of numbers: {' '.join(s.split())[:60]!r}") \
                from None

    def tables(self, cell: str, pin: str) -> list[Table]:
        """Every table of a pin's timing and internal_power groups, in file order, each
        checked against its index."""
        g = self._pin_groups(cell, "pin").get(pin)
        if g is None:
            raise self.error(f"cell {cell}: no pin {pin}")
        out = []
        for grp in g.groups:
            if grp.group_name not in ("timing", "internal_power"):
                continue
            related, ttype = _plain(grp.get("related_pin")), _plain(grp.get("timing_type"))
            for t in grp.groups:
                if "values" in t:
                    out.append(self._table(cell, pin, grp.group_name, related, ttype, t))
        return out

    def table(self, cell: str, pin: str, name: str, related_pin: str | None = None,
              timing_type: str | None = None) -> Table:
        """The one table `name` of a pin (optionally of that related pin / timing type)."""
        hit = [t for t in self.tables(cell, pin) if t.name == name
               and related_pin in (None, t.related_pin) and timing_type in (None, t.timing_type)]
        if len(hit) != 1:
            raise self.error(f"cell {cell} pin {pin}: {len(hit)} {name} tables"
                             + (f" related to {related_pin}" if related_pin else "")
                             + (f" of {timing_type}" if timing_type else "") + ", want 1")
        return hit[0]

    def _table(self, cell: str, pin: str, group: str, related, ttype, t) -> Table:
        where = f"cell {cell} pin {pin} {group} {t.group_name}"
        tmpl = str(_plain(t.args[0])) if t.args else "scalar"
        if "index_3" in t:
            raise self.error(f"{where}: tables over three indices are not read")
        own = [self._index(t, k, where) for k in ("index_1", "index_2")]
        if tmpl == "scalar":
            idx = own
        else:
            kind = "power_lut_template" if group == "internal_power" else "lu_table_template"
            if (kind, tmpl) in self._templates:
                idx = [o or b for o, b in zip(own, self.template(tmpl, kind))]
            elif own[0]:
                idx = own
            else:
                raise self.error(f"{where}: no {kind} {tmpl}")
        vals = t.get_attributes("values")
        if len(vals) > 1:
            raise self.error(f"{where}: values given twice")
        rows = [self._floats(str(r), f"{where} values") for r in _listed(vals[0])]
        want = (len(idx[0]) if idx[1] else 1, len(idx[1]) or len(idx[0]) or 1)
        if len(rows) != want[0] or any(len(r) != want[1] for r in rows):
            got = "/".join(str(n) for n in sorted({len(r) for r in rows}))
            raise self.error(f"{where}: values {len(rows)} rows of {got}, want {want[0]} of "
                             f"{want[1]} for its index ({tmpl})")
        return Table(group, t.group_name, related, ttype, tmpl, idx[0], idx[1], rows)


def read_tables(text: str) -> dict:
    """The cell_rise tables: {(cell, pin): [[ns]]} (for checks and tests)."""
    lib = Liberty(text)
    return {(c, p): tabs[0].values for c in lib.cells for p in lib.pins(c)
            if (tabs := [t for t in lib.tables(c, p) if t.name == "cell_rise"])}


def read_index(text: str) -> tuple[list[float], list[float]]:
    """(index_1, index_2) of the pfal_ramp_load template: PC ramps (ns), loads (pF)."""
    return Liberty(text).template("pfal_ramp_load", "lu_table_template")
