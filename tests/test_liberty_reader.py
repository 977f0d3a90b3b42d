# SPDX-License-Identifier: Apache-2.0
"""The one Liberty reader (formats.liberty.Liberty, on liberty-parser): a committed cell
Liberty reads back as the characterization data it was written from, the kit's layout
(quoted names, a table's own index) reads too, and malformed Liberty or a question the
file cannot answer is a one-line TrapezaError naming the file."""
from __future__ import annotations

import re

import pytest

from trapeza import TrapezaError
from trapeza.formats.liberty import (NS, PF, Liberty, lib_name, liberty_function,
                                     read_index, read_tables)
from trapeza.library import views

CORNER = views.REF_CORNER
LIB_FILE = views.VIEWS / "lib" / f"{lib_name(CORNER)}.lib"


@pytest.fixture(scope="module")
def committed():
    return Liberty.read(LIB_FILE), views.load_results()[CORNER]


def _as_written(rows, scale=NS):
    """A table as the writer prints it (4 decimals), read back as floats."""
    return [[float(f"{v * scale:.4f}") for v in row] for row in rows]


def test_a_committed_liberty_reads_back_as_its_data(committed):
    lib, d = committed
    assert lib.name == lib_name(CORNER)
    assert lib.cells == list(d["cells"])
    first = next(iter(d["cells"].values()))
    ramps, loads = [float(f"{t * NS:.4f}") for t in first["ramps"]], \
        [float(f"{c * PF:.4f}") for c in first["loads"]]
    assert lib.template("pfal_ramp_load") == (ramps, loads)
    assert lib.template("pfal_input_energy", "power_lut_template") == (ramps, [])
    assert lib.attrs["leakage_power_unit"] == "1pW"
    back = read_tables(LIB_FILE.read_text())
    assert set(back) == {(n, rail) for n in d["cells"] for o in views.FUNCTIONS[n]
                         for rail in (o, o + "_N")}
    for n, r in d["cells"].items():
        assert lib.cell(n)["area"] == pytest.approx(d["area_um2"][n], abs=1e-4)
        assert {p: a["pg_type"] for p, a in lib.pg_pins(n).items()} == {
            "VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
        pins = lib.pins(n)
        assert pins["PC"]["clock"] == "true" and pins["PC"]["direction"] == "input"
        for o, expr in views.FUNCTIONS[n].items():
            for rail, f in ((o, expr), (o + "_N", f"~({expr})")):
                assert pins[rail]["direction"] == "output"
                assert pins[rail]["function"] == liberty_function(f)
                t = lib.table(n, rail, "cell_rise", related_pin="PC", timing_type="rising_edge")
                assert (t.group, t.template, t.index_1, t.index_2) == (
                    "timing", "pfal_ramp_load", ramps, loads)
                assert t.values == _as_written(r["cell_rise"][rail])
                assert back[(n, rail)] == t.values
        setup = [t for p in pins if p != "PC" and pins[p]["direction"] == "input"
                 for t in lib.tables(n, p) if t.name == "rise_constraint"
                 and t.timing_type == "setup_rising"]
        assert setup and all(t.values == _as_written([r["setup"]]) for t in setup)
    assert read_index(LIB_FILE.read_text()) == (ramps, loads)


KIT_STYLE = r"""
/* the kit's layout: quoted names and values, a table's own index */
library ("kit_style") {
    lu_table_template ("del_1_3_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3");
        index_2("1, 2");
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3");
    }
    cell ("kit__inv_1") {
        area : 3.7536000000;
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            clock : "false";
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.01, 0.02, 0.05");
                    values("0.1, 0.2, 0.3");
                }
            }
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_fall ("del_1_3_2") {
                    index_1("0.01, 0.02, 0.05");
                    index_2("0.0005, 0.0013");
                    values("1, 2", \
                        "3, 4", \
                        "5, 6");
                }
                fall_transition (scalar) {
                    values("0.5");
                }
            }
        }
    }
}
"""


def test_the_kits_layout_reads_with_each_tables_own_index():
    lib = Liberty(KIT_STYLE, "kit_style.lib")
    assert (lib.name, lib.cells) == ("kit_style", ["kit__inv_1"])
    assert lib.pg_pins("kit__inv_1") == {"VPWR": {"pg_type": "primary_power",
                                                  "voltage_name": "VPWR"}}
    assert lib.pins("kit__inv_1")["A"]["clock"] == "false"
    t = lib.table("kit__inv_1", "Y", "cell_fall", related_pin="A")
    assert (t.index_1, t.index_2, t.values) == ([0.01, 0.02, 0.05], [0.0005, 0.0013],
                                                [[1, 2], [3, 4], [5, 6]])
    assert lib.table("kit__inv_1", "Y", "fall_transition").values == [[0.5]]
    p = lib.table("kit__inv_1", "A", "rise_power")
    assert (p.group, p.index_1, p.index_2, p.values) == (
        "internal_power", [0.01, 0.02, 0.05], [], [[0.1, 0.2, 0.3]])
    assert lib.template("del_1_3_2") == ([1, 2, 3], [1, 2])


def _one_line_error(tmp_path, text: str, ask=lambda lib: None) -> str:
    f = tmp_path / "bad.lib"
    f.write_text(text)
    with pytest.raises(TrapezaError) as e:
        ask(Liberty.read(f))
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(f"{f}: "), msg
    return msg


def _damaged_row(text: str) -> str:
    """The committed text with the first cell_rise table's first row one value short."""
    m = re.search(r'cell_rise \(pfal_ramp_load\) \{\s*values \("([^"]*)"', text)
    return text[:m.start(1)] + m.group(1).rsplit(", ", 1)[0] + text[m.end(1):]


def _all_tables(lib):
    return [lib.tables(c, p) for c in lib.cells for p in lib.pins(c)]


def test_malformed_liberty_is_a_one_line_error(tmp_path):
    text = LIB_FILE.read_text()
    # an unclosed group: the library's closing brace cut
    cut = text.rstrip()
    assert cut.endswith("}")
    msg = _one_line_error(tmp_path, cut[:-1])
    assert "not read by liberty-parser" in msg and "end of file" in msg
    # a stray closing brace, a missing colon
    assert "not read by liberty-parser" in _one_line_error(tmp_path, text + "}\n")
    assert "not read by liberty-parser" in _one_line_error(
        tmp_path, text.replace("area : ", "area ", 1))
    # a values table one value short for its index: found when its pin's tables are read
    bad = _damaged_row(text)
    assert bad != text
    msg = _one_line_error(tmp_path, bad, _all_tables)
    assert "timing cell_rise: values 4 rows of 4/5, want 4 of 5 for its index " \
           "(pfal_ramp_load)" in msg, msg
    with pytest.raises(TrapezaError):
        read_tables(bad)
    # a values table with a row too many
    extra = re.sub(r'(cell_rise \(pfal_ramp_load\) \{\s*values \()', r'\1"1, 2, 3, 4, 5", ',
                   text, count=1)
    assert extra != text
    assert "values 5 rows of 5, want 4 of 5" in _one_line_error(tmp_path, extra, _all_tables)


def test_what_the_file_lacks_is_a_one_line_error(tmp_path):
    text = LIB_FILE.read_text()
    cell = re.search(r"cell \((\S+)\)", text).group(1)
    assert "no cell nand9" in _one_line_error(tmp_path, text, lambda lib: lib.pins("nand9"))
    assert "no pin Q" in _one_line_error(tmp_path, text, lambda lib: lib.tables(cell, "Q"))
    assert "no lu_table_template pfal_other" in _one_line_error(
        tmp_path, text, lambda lib: lib.template("pfal_other", "lu_table_template"))
    assert "0 cell_fall tables" in _one_line_error(
        tmp_path, text, lambda lib: lib.table(cell, "Y", "cell_fall"))
    assert "not a list of numbers" in _one_line_error(
        tmp_path, text.replace('index_1 ("25.0000', 'index_1 ("x25.0000', 1),
        lambda lib: lib.template("pfal_ramp_load"))
    assert "no lu_table_template pfal_ramp_load" in _one_line_error(
        tmp_path, text.replace("lu_table_template (pfal_ramp_load)", "lu_table_template (x)"),
        lambda lib: lib.tables(cell, "Y"))
    missing = tmp_path / "missing.lib"
    with pytest.raises(TrapezaError, match=f"^{re.escape(str(missing))}: cannot read"):
        Liberty.read(missing)
