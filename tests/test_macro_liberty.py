# SPDX-License-Identifier: Apache-2.0
"""The routed macro's Liberty (issue 6, item 2): measured on the n = 4 extraction, read by
OpenSTA, pins equal to the macro LEF's."""
import re
import shutil
import subprocess

import pytest

from trapeza import macro, macro_liberty as ml
from trapeza.cells import CELLS

T_NS = ml.REF_T * 1e9


@pytest.fixture(scope="module")
def routed4(views_cache, tmp_path_factory):
    """The 4-slice programmable macro (0x7, init 0), routed and extracted with wire C, and
    its Liberty at tt."""
    from trapeza import macro_layout
    pl = macro.plan(4, 0x7, 0x0)
    build = None
    for c in sorted({i.cell for i in pl.insts} | {c for c in CELLS if "fill" in c or "tap" in c}):
        build = views_cache(c).parents[2]
    d = tmp_path_factory.mktemp("macro_lib")
    rep = macro_layout.build_layout(pl, build, d / "layout", pex=True, progress=lambda s: None)
    assert (rep["magic_drc"], rep["klayout_drc"], rep["lvs"]) == (0, 0, "match"), rep
    lib = d / f"{pl.name}__tt_025C_1v80.lib"
    data = ml.write_macro_liberty(pl, d / "layout", lib, jobs=6)
    return pl, d / "layout", lib, data, rep


def _sta(tmp_path, tcl: list[str]) -> str:
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) not on PATH")
    (tmp_path / "sta.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_splash", "-exit", "sta.tcl"], cwd=tmp_path, text=True,
                       capture_output=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "Error" not in out and "Warning" not in out, out[-2000:]
    return out


@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.netgen
@pytest.mark.spice
def test_macro_liberty_is_read_by_opensta_with_its_measured_values(routed4, capsys, tmp_path):
    """OpenSTA reads the Liberty and uses its measured setup/hold on an input and the
    PC3 -> CR0 arc: a design around the macro reports exactly those values."""
    pl, _, lib, d, _ = routed4
    ports = "m, PC0, PC1, PC2, PC3, CR0"
    (tmp_path / "top.v").write_text(
        f"module top ({ports});\n  input m, PC0, PC1, PC2, PC3;\n  output CR0;\n"
        f"  {pl.name} u (.m(m), .PC0(PC0), .PC1(PC1), .PC2(PC2), .PC3(PC3), .CR0(CR0));\n"
        "endmodule\n")
    per = 4 * T_NS
    clk = [f"create_clock -name pc{k} -period {per:g} -waveform "
           f"{{{(k + 0.5) * T_NS:g} {(k + 2.5) * T_NS:g}}} [get_ports PC{k}]" for k in range(4)]
    out = _sta(tmp_path, [f"read_liberty {lib}", "read_verilog top.v", "link_design top", *clk,
                          "set_input_delay 0 -clock pc3 [get_ports m]",
                          "set_output_delay 0 -clock pc0 [get_ports CR0]",
                          "report_checks -to u/m -format full -digits 4",
                          "report_checks -to u/m -path_delay min -format full -digits 4",
                          "report_checks -from u/PC3 -to CR0 -format full -digits 4"])
    assert d["reads"]["m"] == "PC0"
    setup = re.search(r"^\s*(-?[\d.]+)\s+[\d.]+\s+library setup time", out, re.M)
    hold = re.search(r"^\s*(-?[\d.]+)\s+[\d.]+\s+library hold time", out, re.M)
    arc = re.search(rf"^\s*([\d.]+)\s+[\d.]+ \^ u/CR0 \({pl.name}\)", out, re.M)
    assert setup and hold and arc, out[-3000:]
    assert -float(setup.group(1)) == pytest.approx(d["setup"] * 1e9, abs=1e-3)
    assert float(hold.group(1)) == pytest.approx(d["hold"] * 1e9, abs=1e-3)
    assert float(arc.group(1)) == pytest.approx(d["arcs"]["CR0"]["cell_rise"] * 1e9, abs=1e-3)
    with capsys.disabled():
        pc = ", ".join(f"{k} {v['max'] * 1e15:.0f}" for k, v in d["pc_cap"].items())
        print(f"\n[macro liberty] n=4: setup {d['setup'] * 1e9:g} ns, hold {d['hold'] * 1e9:g} ns, "
              f"CR0 {d['arcs']['CR0']['cell_rise'] * 1e9:.2f} ns, PC caps (fF) {pc}, "
              f"area {d['area_um2']:.1f} um2")


@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.netgen
@pytest.mark.spice
def test_macro_liberty_values_are_measured_and_sane(routed4):
    pl, lay, lib, d, rep = routed4
    text = lib.read_text()
    # the operating run reproduced the model (else nothing would be written)
    assert d["skews"]["+0.0000"]["ok"] and d["crc"] == d["skews"]["+0.0000"]["expected"]
    assert re.search(rf"^library \({pl.name}__tt_025C_1v80\) \{{", text, re.M)
    assert len(re.findall(r"^\s*cell \(", text, re.M)) == 1
    assert re.search(rf"^\s*cell \({pl.name}\) \{{", text, re.M)
    # area = die of the routed layout = LEF SIZE
    w, h = rep["die_um"]
    assert float(re.search(r"area : ([\d.]+)", text).group(1)) == pytest.approx(w * h, abs=1e-3)
    assert ml.lef_size((lay / f"{pl.name}.lef").read_text()) == pytest.approx((w, h))
    # capacitances: positive, in a sane range, two methods agreeing on the switching rails
    for r, c in d["cap"].items():
        assert 0.5e-15 < c < 100e-15, (r, c)
    for r, o in d["cap_op"].items():
        assert o["max"] == pytest.approx(d["cap_idle"][r], rel=0.2), (r, o, d["cap_idle"][r])
    # a rail with more loads has more capacitance: R3 selects every slice's load MUX,
    # g0 feeds one AND
    assert d["cap"]["R3"] > 2 * d["cap"]["g0"]
    for k, v in d["pc_cap"].items():
        assert 10e-15 < v["min"] <= v["max"] < 2e-12, (k, v)
    for p in re.findall(r"capacitance : ([\d.]+) ;", text):
        assert float(p) > 0
    # timing: constraints inside one phase window, arcs inside the evaluate ramp,
    # output transitions following the PC ramp (10-90 % / 0.8 = T for a linear ramp)
    T = ml.REF_T
    assert 0 < d["setup"] <= T and 0 < d["hold"] <= T, (d["setup"], d["hold"])
    assert d["skews"][f"{d['s_late'] + 0.25 / 2:+.4f}"]["ok"] is False
    assert d["skews"][f"{d['s_early'] - 0.25 / 2:+.4f}"]["ok"] is False
    assert set(d["arcs"]) == {r for n in pl.outputs for r in pl.rails(n)}
    for r, a in d["arcs"].items():
        assert a["related"] == "PC3" and a["rises"] >= 1
        assert 0 < a["cell_rise_min"] <= a["cell_rise"] < T / 2, (r, a)
        assert 0.9 * T < a["rise_transition"] < 1.5 * T, (r, a)
    assert d["leakage"] > 0 and d["energy_per_cycle"] > 0


@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.netgen
@pytest.mark.spice
@pytest.mark.damage("a pin removed from / a direction changed in the macro Liberty (LEF pins)")
def test_macro_liberty_pins_equal_the_lef(routed4):
    pl, lay, lib, _, _ = routed4
    text, lef = lib.read_text(), (lay / f"{pl.name}.lef").read_text()
    pins = ml.liberty_pins(text)
    assert sorted(pins) == sorted(ml.lef_pins(lef)) == sorted(pl.ports())
    assert ml.check_pins(text, lef) == []
    assert {p for p, v in pins.items() if v["clock"]} == {f"PC{k}" for k in range(4)}
    assert {p: v["pg_type"] for p, v in pins.items() if v["pg_type"]} == {
        "VPWR": "primary_power", "VGND": "primary_ground"}
    # damaged copies: CR2_N removed; m declared an output
    cut = re.sub(r"\n    pin \(CR2_N\) \{.*?\n    \}", "", text, flags=re.S)
    assert cut != text
    assert ml.check_pins(cut, lef) == ["in LEF only: CR2_N"]
    flip = re.sub(r"(pin \(m\) \{\n      direction : )input", r"\1output", text)
    assert flip != text
    assert ml.check_pins(flip, lef) == ["m: LEF DIRECTION INPUT, Liberty output"]
