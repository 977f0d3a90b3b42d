# SPDX-License-Identifier: Apache-2.0
"""Cell views (issue 4): committed Liberty/Verilog/LEF equal the regenerated ones, OpenSTA
reads every Liberty, each logic cell is functional with its stated swing at every corner on
its R+C netlist, the Verilog model matches ngspice phase by phase, one arc per cell
re-simulates within 10 % of its table (and a halved delay is caught), bad netlists fail
loudly with no Liberty written, and a datasheet is produced."""
from __future__ import annotations

import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

import pytest

from trapeza.library import charact, views
from trapeza.library.cells import CELLS, LIB
from trapeza.formats.parasitics import differences, fingerprint
from trapeza.formats.liberty import lib_name, read_index, read_tables, write_liberty
from trapeza.formats.verilog import verilog_model

LOGIC = charact.logic_cells()
DATA = views.load_results()
LIBDIR = views.VIEWS / "lib"
VFILE = views.VIEWS / "verilog" / f"{LIB}.v"
T_REF, C_REF = charact.REF_RAMP, charact.REF_LOAD


# ------------------------------------------------------------------ committed = regenerated

def test_committed_views_cover_every_logic_cell_and_corner():
    assert sorted(DATA) == sorted(charact.CORNERS), "run `make views`"
    for corner in charact.CORNERS:
        assert sorted(DATA[corner]["cells"]) == sorted(LOGIC), f"{corner}: run `make views`"
        assert (LIBDIR / f"{lib_name(corner)}.lib").is_file()
    text = VFILE.read_text()
    for n in LOGIC:
        assert f"module {n} (" in text


@pytest.mark.parametrize("corner", charact.CORNERS)
def test_liberty_equals_regenerated_from_data(corner, tmp_path):
    d = DATA[corner]
    new = write_liberty(corner, d["cells"], d["area_um2"], tmp_path / "x.lib", views.FUNCTIONS)
    assert new == (LIBDIR / f"{lib_name(corner)}.lib").read_text()


def test_verilog_equals_regenerated_from_data():
    tt = DATA[views.REF_CORNER]["cells"]
    assert "\n".join(verilog_model(n, r, CELLS[n].function) for n, r in tt.items()) == VFILE.read_text()


@pytest.mark.magic
def test_lef_and_extracted_netlists_equal_the_committed(tmp_path):
    """Rebuild every cell: the merged LEF equals the committed one byte for byte, and each
    logic cell's R+C netlist is the one the committed tables were simulated on."""
    dirs = views.build_cells(list(CELLS), tmp_path, jobs=2)
    lef = views.merged_lef(dirs, tmp_path / LIB / f"{LIB}.site.lef")
    assert lef == (views.VIEWS / f"{LIB}.lef").read_text(), "LEF changed: run `make views`"
    for corner, d in DATA.items():
        for n, fp in d["netlist"].items():
            diff = differences(fingerprint(dirs[n] / f"{n}.pex.spice"), fp)
            assert not diff, f"{n}: extracted netlist changed since the {corner} tables " \
                             f"({diff[0]}): run `make views`"


# ---------------------------------------------------------------------------------- OpenSTA

def _sta_netlist(cells: list[str]) -> str:
    ports, body = ["pc"], []
    for i, n in enumerate(cells):
        spec = CELLS[n]
        conn = [".PC(pc)"]
        for x in spec.inputs:
            for r in (x, x + "_N"):
                ports.append(f"i{i}_{r}")
                conn.append(f".{r}(i{i}_{r})")
        for o in spec.function:
            for r in (o, o + "_N"):
                ports.append(f"o{i}_{r}")
                conn.append(f".{r}(o{i}_{r})")
        body.append(f"  {n} u{i} ({', '.join(conn)});")
    ins = [p for p in ports if not p.startswith("o")]
    outs = [p for p in ports if p.startswith("o")]
    return (f"module top ({', '.join(ports)});\n  input {', '.join(ins)};\n"
            f"  output {', '.join(outs)};\n" + "\n".join(body) + "\nendmodule\n")


@pytest.mark.parametrize("corner", charact.CORNERS)
def test_opensta_reads_liberty_and_reports_every_arc(corner, tmp_path):
    if shutil.which("sta") is None:
        pytest.fail("sta (OpenSTA) not on PATH")
    lib = LIBDIR / f"{lib_name(corner)}.lib"
    (tmp_path / "top.v").write_text(_sta_netlist(LOGIC))
    tcl = [f"read_liberty {lib}", "read_verilog top.v", "link_design top",
           "create_clock -name pc -period 100 [get_ports pc]",
           f"set_clock_transition {T_REF * 1e9:g} [get_clocks pc]",
           "set_input_delay 0 -clock pc [delete_from_list [all_inputs] [get_ports pc]]",
           "set_output_delay 0 -clock pc [all_outputs]",
           f"set_load {C_REF * 1e12:g} [all_outputs]"]
    for i, n in enumerate(LOGIC):
        tcl.append(f"report_checks -to [get_ports o{i}_Y] -format full -digits 4")
    (tmp_path / "sta.tcl").write_text("\n".join(tcl) + "\n")
    p = subprocess.run(["sta", "-no_splash", "-exit", "sta.tcl"], cwd=tmp_path, text=True,
                       capture_output=True)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and "Error" not in out, out[-2000:]
    tables = read_tables(lib.read_text())
    ramps, loads = read_index(lib.read_text())
    i, j = ramps.index(T_REF * 1e9), loads.index(C_REF * 1e12)
    for k, n in enumerate(LOGIC):
        # the path ends: "<delay> <arrival> ^ o{k}_Y (out)"; the cell arc line names the cell
        m = re.search(rf"^\s*([\d.]+)\s+([\d.]+) \^ u{k}/Y \({re.escape(n)}\)", out, re.M)
        assert m, f"{n}: no rising PC->Y arc reported at {corner}\n{out[-3000:]}"
        assert float(m.group(1)) == pytest.approx(tables[(n, "Y")][i][j], rel=0.02), n


# ------------------------------------------------------- transistor level: function, swing

NETS: dict[str, Path] = {}


@pytest.fixture(scope="module")
def nets(views_cache):
    def get(name):
        for n in (name, charact.DRIVER):
            if n not in NETS:
                NETS[n] = views_cache(n) / f"{n}.pex.spice"
        return {n: NETS[n] for n in (name, charact.DRIVER)}
    return get


@lru_cache(maxsize=None)
def _quick(name, corner, netlists_key, workdir):
    return charact.quick_check(name, corner, dict(netlists_key), Path(workdir))


def quick(name, corner, nets, tmp_path_factory):
    key = tuple(sorted(nets(name).items()))
    return _quick(name, corner, key, str(tmp_path_factory.mktemp(f"q_{corner}")))


def _verilog_trace(name: str, T: float, tmp: Path) -> list[dict[str, list[str]]]:
    """Run the committed Verilog models (driver + cell) through Icarus with the bench's
    stimulus; sample the cell's rails at the bench's phase points."""
    spec = CELLS[name]
    seq = charact.sequence(spec)
    t = T * 1e9
    ev = []  # (time, statement)
    ins, outs = spec.inputs, list(spec.function)
    for m, combo in enumerate(seq):
        for x in ins:
            r = f"s_{x}" if combo[x] else f"s_{x}_N"
            ev += [((charact.PH_SRC + 4 * m + 0.5) * t, f"{r} = 1;"),
                   ((charact.PH_SRC + 4 * m + 2.5) * t, f"{r} = 0;")]
        for ph, sig in ((charact.PH_DRV, "pcd"), (charact.PH_DUT, "pc")):
            ev += [((ph + 4 * m + 0.5) * t, f"{sig} = 1;"), ((ph + 4 * m + 2.5) * t, f"{sig} = 0;")]
        for k, at in enumerate(charact.PHASE_AT):
            fmt = " ".join("%b" for _ in outs for _r in "12")
            args = ", ".join(f"{r}" for o in outs for r in (o, o + "_N"))
            ev.append(((charact.PH_DUT + 4 * m + at) * t - 1e-3,
                       f'$display("S {m} {k} {fmt}", {args});'))
    ev.sort(key=lambda e: e[0])
    regs = ["pc", "pcd"] + [f"s_{x}{s}" for x in ins for s in ("", "_N")]
    L = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(regs)};",
         f"  wire {', '.join(f'd_{x}{s}' for x in ins for s in ('', '_N'))};",
         f"  wire {', '.join(f'{o}{s}' for o in outs for s in ('', '_N'))};",
         "  supply1 vp; supply0 vg;"]
    for x in ins:
        L.append(f"  {charact.DRIVER} drv_{x} (.A(s_{x}), .A_N(s_{x}_N), .PC(pcd), "
                 f".Y(d_{x}), .Y_N(d_{x}_N), .VPWR(vp), .VGND(vg), .VPB(vp), .VNB(vg));")
    conn = [f".{x}{s}(d_{x}{s})" for x in ins for s in ("", "_N")] + [".PC(pc)"]
    conn += [f".{o}{s}({o}{s})" for o in outs for s in ("", "_N")]
    conn += [".VPWR(vp)", ".VGND(vg)", ".VPB(vp)", ".VNB(vg)"]
    L.append(f"  {name} dut ({', '.join(conn)});")
    L.append("  initial begin")
    L += [f"    {r} = 0;" for r in regs]
    now = 0.0
    for at, st in ev:
        if at > now:
            L.append(f"    #{at - now:.3f};")
            now = at
        L.append(f"    {st}")
    L += ["    $finish;", "  end", "endmodule", ""]
    (tmp / "tb.v").write_text("\n".join(L))
    subprocess.run(["iverilog", "-gspecify", "-o", "tb.vvp", "tb.v", str(VFILE)], cwd=tmp,
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", "tb.vvp"], cwd=tmp, check=True, capture_output=True,
                         text=True).stdout
    trace = [dict() for _ in seq]
    rails = [r for o in outs for r in (o, o + "_N")]
    for m, k, *vals in (ln.split()[1:] for ln in out.splitlines() if ln.startswith("S ")):
        for r, v in zip(rails, vals):
            trace[int(m)].setdefault(r, [None] * len(charact.PHASE_AT))[int(k)] = v
    return trace


def compare_phases(name, res, trace) -> list[str]:
    """Analog samples (ref copy) against the Verilog values, phase by phase; see
    docs/views.md for the mapping. Returns the mismatches."""
    vdd, bad = res["vdd"], []
    for m, (ana, dig) in enumerate(zip(res["ref"]["phases"], trace)):
        for r, av in ana.items():
            for k, ph in enumerate(charact.PHASE_NAMES):
                a, d = av[k], dig[r][k]
                if ph == "evaluate_end":
                    ok = d == ("1" if a > vdd / 2 else "0")
                elif ph == "hold_mid":
                    ok = (d == "1" and a >= charact.SWING * vdd) or \
                        (d == "0" and a <= (1 - charact.SWING) * vdd)
                else:  # recovery end, idle: digital 0, analog at most the stated residual
                    ok = d == "0" and a <= charact.RESIDUAL_LIMIT * vdd
                if not ok:
                    bad.append(f"{name} cycle {m} {ph} {r}: verilog {d}, ngspice {a:.3f} V")
    return bad


@pytest.mark.spice
@pytest.mark.parametrize("corner", charact.CORNERS)
@pytest.mark.parametrize("name", LOGIC)
def test_function_swing_and_verilog_phase_by_phase(name, corner, nets, tmp_path_factory,
                                                   tmp_path):
    res = quick(name, corner, nets, tmp_path_factory)
    spec, vdd = CELLS[name], res["vdd"]
    truth = res["ref"]["truth"]
    seen = {tuple(sorted(r["in"].items())) for r in truth}
    assert len(seen) == 2 ** len(spec.inputs)            # every input combination
    for row in truth:
        assert row["want"] == spec.evaluate(row["in"])
        for o, want in row["want"].items():
            hi, lo = (row[o], row[o + "_N"]) if want else (row[o + "_N"], row[o])
            assert hi >= charact.SWING * vdd and lo <= (1 - charact.SWING) * vdd, (row, corner)
    # the residual is measured and bounded, not claimed to be zero
    assert 0 < max(res["residual_ref"].values()) <= charact.RESIDUAL_LIMIT * vdd
    assert compare_phases(name, res, _verilog_trace(name, T_REF, tmp_path)) == []


def test_phase_compare_catches_a_wrong_model():
    """The tt data of the inverter judged against the buffer's expectations must fail."""
    inv, buf = DATA["tt_025C_1v80"]["cells"][f"{LIB}__inv_1"], f"{LIB}__buf_1"
    seq = charact.sequence(CELLS[buf])
    fake = [{"Y": ["1" if c["A"] else "0"] * 2 + ["0", "0"],
             "Y_N": ["0" if c["A"] else "1"] * 2 + ["0", "0"]} for c in seq]
    assert compare_phases(buf, inv, fake) != []
    right = [{"Y": ["0" if c["A"] else "1"] * 2 + ["0", "0"],
              "Y_N": ["1" if c["A"] else "0"] * 2 + ["0", "0"]} for c in seq]
    assert compare_phases(buf, inv, right) == []


# ------------------------------------------------------------------- one arc within 10 %

def arc_error(lib_text: str, name: str, rail: str, measured: float) -> float:
    ramps, loads = read_index(lib_text)
    tab = read_tables(lib_text)[(name, rail)]
    v = tab[ramps.index(T_REF * 1e9)][loads.index(C_REF * 1e12)]
    return abs(v - measured * 1e9) / (measured * 1e9)


@pytest.mark.spice
@pytest.mark.parametrize("name", LOGIC)
@pytest.mark.damage("a Liberty delay halved (10% arc check)")
def test_one_arc_resimulates_within_10_percent(name, nets, tmp_path_factory):
    res = quick(name, "tt_025C_1v80", nets, tmp_path_factory)
    text = (LIBDIR / f"{lib_name('tt_025C_1v80')}.lib").read_text()
    measured = res["ref"]["delay"]["Y"]
    assert arc_error(text, name, "Y", measured) <= 0.10
    # a damaged copy: that arc's delay halved must be caught
    ramps, loads = read_index(text)
    tab = read_tables(text)[(name, "Y")]
    i, j = ramps.index(T_REF * 1e9), loads.index(C_REF * 1e12)
    cell = re.search(rf"cell \({name}\) \{{.*?\n  \}}", text, re.S)
    pin = re.search(r"pin \(Y\) \{.*?cell_rise.*?values \((.*?)\) ;", cell.group(0), re.S)
    rows = re.findall(r'"([^"]*)"', pin.group(1))
    vals = rows[i].split(", ")
    vals[j] = f"{tab[i][j] / 2:.4f}"
    new_rows = pin.group(1).replace(rows[i], ", ".join(vals))
    s0 = cell.start() + pin.start(1)
    damaged = text[:s0] + new_rows + text[cell.start() + pin.end(1):]
    assert read_tables(damaged)[(name, "Y")][i][j] == pytest.approx(tab[i][j] / 2, abs=1e-4)
    assert arc_error(damaged, name, "Y", measured) > 0.10


# --------------------------------------------------------------------------------- bad input

@pytest.mark.spice
@pytest.mark.damage("a latch pfet cut: no swing, no Liberty")
def test_cut_pfet_fails_loudly_and_writes_no_liberty(nets, tmp_path):
    """inv_1 with its Y latch pfet disconnected from Y: Y can no longer reach the swing.
    The run must fail naming cell, corner and node, and no Liberty may be written."""
    inv = f"{LIB}__inv_1"
    net = nets(inv)
    src = net[inv].read_text().splitlines()
    for k, ln in enumerate(src):
        toks = ln.split()
        if "pfet_01v8" in ln and any(t.startswith("Y.") for t in toks[1:4]):
            src[k] = " ".join("Ycut" if t.startswith("Y.") and i in (1, 3) else t
                              for i, t in enumerate(toks))
            break
    else:
        pytest.fail("no pfet on Y in the netlist")
    bad = tmp_path / f"{inv}.pex.spice"
    bad.write_text("\n".join(src) + "\n")
    dest = tmp_path / "views"
    with pytest.raises(charact.CharError) as e:
        views.produce([inv], ["tt_025C_1v80"], {}, {**net, inv: bad}, dest, tmp_path / "w",
                      jobs=1, progress=lambda s: None, ramps=(T_REF,), loads=(C_REF,), skews=())
    msg = str(e.value)
    assert inv in msg and "tt_025C_1v80" in msg and re.search(r"node Y(_N)? ", msg), msg
    assert not dest.exists() and not list(tmp_path.rglob("*.lib"))


@pytest.mark.spice
def test_unsimulatable_netlist_fails_loudly(nets, tmp_path):
    buf = f"{LIB}__buf_1"
    text = nets(buf)[buf].read_text().replace("sky130_fd_pr__nfet_01v8 ", "no_such_model ", 1)
    bad = tmp_path / "bad.spice"
    bad.write_text(text)
    with pytest.raises(charact.CharError) as e:
        charact.quick_check(buf, "ss_100C_1v60", {buf: bad, charact.DRIVER: bad}, tmp_path / "w")
    assert buf in str(e.value) and "ss_100C_1v60" in str(e.value)


# -------------------------------------------------------------------------------- datasheet

def test_datasheet_for_every_logic_cell(views_cache, sizing, tmp_path):
    import matplotlib  # noqa: F401  (pinned in the test extra: the datasheet figures need it)
    from trapeza.library.datasheet import write_datasheets
    results = {c: d["cells"] for c, d in DATA.items()}
    name = f"{LIB}__buf_1"
    dirs = {name: views_cache(name)}
    res1 = {c: {name: r[name]} for c, r in results.items()}
    (md,) = write_datasheets(res1, dirs, tmp_path)
    text = md.read_text()
    for dev in CELLS[name].schematic(sizing).devices:
        assert f"| {dev.name} | {dev.model} |" in text and f"| {dev.w / 1000:g} |" in text
    for corner in charact.CORNERS:
        assert f"| {corner} | pass |" in text
    assert "| 0 | 0 |" in text and "| 1 | 1 |" in text     # truth table rows A | Y
    for png in ("layout.png", "energy.png"):
        assert (md.parent / png).stat().st_size > 5000
