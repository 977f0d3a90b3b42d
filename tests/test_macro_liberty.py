# SPDX-License-Identifier: Apache-2.0
"""The routed macro's Liberty (issue 6, item 2): measured on the n = 4 extraction, read by
OpenSTA, pins equal to the macro LEF's."""
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from trapeza.assembly import liberty as al
from trapeza.designs.crc import liberty as ml

T_NS = ml.REF_T * 1e9


@pytest.fixture(scope="module")
def routed4(routed4_rc, tmp_path_factory):
    """The 4-slice programmable macro (0x7, init 0), routed and extracted (conftest), and
    its Liberty at tt."""
    pl, lay, rep = routed4_rc
    lib = tmp_path_factory.mktemp("macro_lib") / f"{pl.name}__tt_025C_1v80.lib"
    data = ml.write_macro_liberty(pl, lay, lib, jobs=6)
    return pl, lay, lib, data, rep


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
    assert al.lef_size((lay / f"{pl.name}.lef").read_text()) == pytest.approx((w, h))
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
    pins = al.liberty_pins(text)
    assert sorted(pins) == sorted(al.lef_pins(lef)) == sorted(pl.ports())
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


# ------------------------------------------------------------------------------------ power
def _report_power(tmp_path, pl, lib, d) -> dict:
    """OpenSTA's report_power (W) on a design of the one macro, every port connected: the
    four PCs as clocks of period 4 T, waveform {(k + 0.5) T, (k + 2.5) T} (VDD/2 crossings),
    clock transition T, the reference load on every CRC rail, and the output rails' activity
    from the measurement run. The activity is given with -global: OpenSTA 3.1 copies a
    -pins activity into its propagated map only on pins its activity search reaches, and
    it does not search through clock -> output (rising_edge) arcs, so on these outputs a
    -pins value would be ignored (switching 0). A global density applies to every non-clock
    pin; only the outputs book anything from it (switching), and their total is the same
    as per rail: the mean of the rails' densities times their count."""
    ports = [p for p in pl.ports() if p not in ("VPWR", "VGND")]
    outs = [r for n in pl.outputs for r in pl.rails(n)]
    ins = [p for p in ports if p not in outs]
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "top.v").write_text(
        f"module top ({', '.join(ports)});\n  input {', '.join(ins)};\n"
        f"  output {', '.join(outs)};\n"
        f"  {pl.name} u ({', '.join(f'.{p}({p})' for p in ports)});\nendmodule\n")
    clk = [f"create_clock -name pc{k} -period {4 * T_NS:g} -waveform "
           f"{{{(k + 0.5) * T_NS:g} {(k + 2.5) * T_NS:g}}} [get_ports PC{k}]" for k in range(4)]
    density = sum(d["activity"].values()) / len(d["activity"]) * 1e-9    # per ns
    out = _sta(tmp_path, [f"read_liberty {lib}", "read_verilog top.v", "link_design top", *clk,
                          f"set_clock_transition {T_NS:g} [all_clocks]",
                          f"set_load {d['cload'] * 1e12:g} [get_ports {{{' '.join(outs)}}}]",
                          f"set_power_activity -global -density {density:.8g}",
                          "report_power -format json -digits 8"])
    return json.loads(out[out.index("{"):out.rindex("}") + 1])["Total"]


def _power_differences(p: dict, pl, d) -> list[str]:
    """OpenSTA's power over one cycle (4 T) against the measurement: the total against the
    measured energy per cycle, and the internal part against what the convention leaves
    for it (the energy less C V^2 per output pair and the leakage over the cycle), each
    within 10 %. Empty when both agree."""
    cyc = 4 * ml.REF_T
    E = d["energy_per_cycle"]
    sw = len(pl.outputs) * d["cload"] * d["vdd"] ** 2
    internal = E - sw - d["leakage"] * cyc
    bad = []
    if abs(p["total"] * cyc - E) > 0.1 * E:
        bad.append(f"total {p['total'] * cyc * 1e15:.2f} fJ per cycle, measured "
                   f"{E * 1e15:.2f} fJ")
    if abs(p["internal"] * cyc - internal) > 0.1 * abs(internal):
        bad.append(f"internal {p['internal'] * cyc * 1e15:.2f} fJ per cycle, measured "
                   f"{internal * 1e15:.2f} fJ")
    return bad


def _scaled_internal(text: str, k: float) -> str:
    """The Liberty with every internal_power value multiplied by k."""
    return re.sub(r'(_power \(scalar\) \{ values \(")([-\d.]+)',
                  lambda m: f"{m.group(1)}{float(m.group(2)) * k:.7f}", text)


@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.netgen
@pytest.mark.spice
@pytest.mark.damage("internal_power x1000 / x0.5 on the PC pins (OpenSTA power vs measured)")
def test_macro_liberty_power_reported_by_opensta_is_the_measured_energy(routed4, tmp_path,
                                                                        capsys):
    """OpenSTA's report_power on the one-macro design, times the cycle 4 T, is the energy
    per cycle measured in ngspice (within 10 %), split as the convention says: switching
    C V^2 per output pair per cycle, the Liberty's leakage, the rest internal. Copies with
    the internal power x1000 and x0.5 fail."""
    pl, _, lib, d, _ = routed4
    text = lib.read_text()
    assert len(re.findall(r"internal_power \(\) \{", text)) == 4
    for k in range(4):
        pin = re.search(rf"\n    pin \(PC{k}\) \{{(.*?)\n    \}}", text, re.S).group(1)
        vals = re.findall(r'_power \(scalar\) \{ values \("([-\d.]+)"\)', pin)
        want = d["internal"][f"PC{k}"]["internal"] / 2 * 1e12     # pJ, rise and fall
        assert [float(v) for v in vals] == pytest.approx([want, want], abs=1e-7), (k, vals)
    assert re.search(r"internal_power on PC0..PC3 in pJ", text)
    cyc = 4 * ml.REF_T
    p = _report_power(tmp_path / "ok", pl, lib, d)
    assert _power_differences(p, pl, d) == [], (p, d["energy_per_cycle"])
    # the switching OpenSTA books is what the Liberty's internal power left out for it,
    # and its leakage is the Liberty's
    sw = len(pl.outputs) * d["cload"] * d["vdd"] ** 2
    assert p["switching"] * cyc == pytest.approx(sw, rel=1e-3)
    assert p["leakage"] == pytest.approx(d["leakage"], rel=1e-4)
    # damaged copies
    found = {}
    for k in (1000, 0.5):
        bad = tmp_path / f"x{k:g}" / lib.name
        bad.parent.mkdir()
        bad.write_text(_scaled_internal(text, k))
        assert bad.read_text() != text
        found[k] = _report_power(bad.parent, pl, bad, d)
        assert _power_differences(found[k], pl, d), (k, found[k])
    with capsys.disabled():
        E = d["energy_per_cycle"] * 1e15
        print(f"\n[macro liberty] n=4 power: OpenSTA total x 4T {p['total'] * cyc * 1e15:.2f} fJ "
              f"(internal {p['internal'] * cyc * 1e15:.2f}, switching "
              f"{p['switching'] * cyc * 1e15:.2f}, leakage {p['leakage'] * cyc * 1e15:.3f}), "
              f"measured {E:.2f} fJ; internal x1000: {found[1000]['total'] * cyc * 1e15:.1f} fJ, "
              f"x0.5: {found[0.5]['total'] * cyc * 1e15:.2f} fJ "
              f"({found[0.5]['total'] * cyc * 1e15 / E - 1:+.1%})")


@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.netgen
@pytest.mark.spice
def test_macro_liberty_leakage_is_the_stopped_clock_state_from_the_cells(routed4, capsys):
    """cell_leakage_power is the most leaking of the four states a power-clock stopped at a
    phase boundary leaves (two adjacent PCs at VDD), composed again here from the cells'
    DC leakage states; not the earlier VPWR power at t = 0 of the transient, which at
    ngspice's default gmin is mostly gmin current."""
    pl, _, lib, d, _ = routed4
    cells = json.loads(Path(d["leakage_source"]).read_text())["cells"]
    states = {}
    for k in range(4):
        high = {k, (k + 1) % 4}
        tot = 0.0
        for i in pl.insts:
            st = cells[i.cell]["leakage_states"]
            tot += max(v for s, v in st.items() if s.startswith("hold")) if i.pc in high \
                else st["idle"]
        states[frozenset(high)] = tot
    want = max(states.values())
    got = float(re.search(r"cell_leakage_power : ([\d.]+) ;", lib.read_text()).group(1))
    assert got == pytest.approx(want * 1e9, abs=2e-6)        # nW, printed to 1e-6
    assert d["leakage"] == pytest.approx(want, rel=1e-9)
    assert sorted(d["leakage_states"].values()) == pytest.approx(sorted(states.values()))
    # every cell's value was read at a gmin below ngspice's default, where it has settled
    for c in {i.cell for i in pl.insts}:
        assert cells[c]["leakage_gmin"] < 1e-12, (c, cells[c]["leakage_gmin"])
    # the t = 0 state of the transient (all PCs at 0) composed from the same data is far
    # below what the transient read there: that value was gmin current, not leakage
    idle = sum(cells[i.cell]["leakage_states"]["idle"] for i in pl.insts)
    assert d["leakage_all_idle"] == pytest.approx(idle, rel=1e-9)
    assert d["leakage_t0"] > 100 * idle, (d["leakage_t0"], idle)
    assert not 0.5 < d["leakage"] / d["leakage_t0"] < 2, (d["leakage"], d["leakage_t0"])
    with capsys.disabled():
        print(f"\n[macro liberty] n=4 leakage {d['leakage'] * 1e9:.3f} nW ({d['leakage_state']}); "
              f"all PCs at 0: {idle * 1e9:.6f} nW composed, {d['leakage_t0'] * 1e9:.3f} nW at "
              "t = 0 of the transient (the earlier value)")
