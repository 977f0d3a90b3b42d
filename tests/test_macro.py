# SPDX-License-Identifier: Apache-2.0
"""The CRC macro plan and its transistor-level proof against the slice model.

The proof here runs the plan's netlist of the cells' Magic-extracted R+C netlists (wires
between cells ideal); cases come from tests/cases/crc_cases.json."""
import json

import pytest

from conftest import CASES, assert_capacitance_counted_once, nsdm_pulled_in_gds
from trapeza.designs.crc import plan as macro
from trapeza.library.cells import LIB
from trapeza.cli import main
from trapeza.library import abutment
from trapeza.tools import klayout

BUF = "trapeza_pfal__buf_1"


def _case(width, poly, init, nbits):
    cases = json.loads((CASES / "crc_cases.json").read_text())["cases"]
    return next(c for c in cases if c["width"] == width and int(c["poly"], 16) == poly
                and int(c["init"], 16) == init and len(c["bits"]) == nbits)


@pytest.mark.parametrize("args, needle", [
    (["--width", "1"], "macro width 1 is outside what the tiler supports"),
    (["--width", "33"], "macro width 33 is outside what the tiler supports"),
    (["--width", "8", "--init", "0", "--poly", "0x1FF"], "poly 0x1ff does not fit in 8 bits"),
    (["--width", "8", "--poly", "7", "--init", "0x100"], "init 0x100 does not fit in 8 bits"),
    (["--width", "8", "--poly", "0x1G"], "--poly '0x1G' is not an integer"),
    (["--width", "8", "--init", "0", "--poly", "0x06", "--fixed"], "has no x^0 term"),
    (["--width", "8", "--liberty"], "--liberty needs --layout"),
    (["--width", "8", "--rc"], "--rc needs --layout"),
])
def test_bad_macro_input(args, needle, tmp_path, capsys):
    assert main(["macro", "--out", str(tmp_path)] + args) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and needle in err[0], err
    assert not (tmp_path / "macro").exists()


def test_plan_structure_and_linear_growth(sizing):
    pl = macro.plan(16, 0x1021, 0x6363)
    kinds = sorted(i.cell.split("__")[1] for i in pl.insts)
    assert len(pl.insts) == 16 * 4 + 16 + 15 == 95
    assert kinds.count("xor2_1") == 16 and kinds.count("mux2_2") == 16
    assert kinds.count("rbuf0_1") == 16 and kinds.count("buf_1") == 15
    assert kinds.count("and2_1") == 16 + 16     # poly ANDs, poly MUXes with a 0 input, s0.gate
    assert {f"G{i}" for i in range(16)} <= {r for n in pl.inputs for r in pl.rails(n)} or \
        {f"g{i}" for i in range(16)} <= set(pl.inputs)
    reps = [macro.report(macro.plan(n, 0x3, 0x0), sizing) for n in (8, 16, 32)]
    t = [r["transistors"] for r in reps]
    assert t[2] - t[1] == 2 * (t[1] - t[0])       # linear in n
    a = [r["cell_area_um2"] for r in reps]
    assert abs((a[2] - a[1]) - 2 * (a[1] - a[0])) < 0.05   # rounded to 0.01 um2


def test_fixed_plan_folds_constants():
    pl = macro.plan(16, 0x1021, 0x6363, fixed=True)
    assert pl.inputs == ["R0", "R1", "R2", "R3", "m"]
    cells = [i.cell.split("__")[1] for i in pl.insts]
    # 0x1021 has 3 ones: three poly buffers + three poly ANDs (PG) + s0.gate; 16 load muxes
    # become reset buffers by init bit, 13 slice XORs become buffers
    assert cells.count("rbuf1_1") == bin(0x6363).count("1")
    assert cells.count("xor2_1") == 1 + 2   # s0.xor and the two slices with g_i = 1 (i > 0)


def _proof(name_cells, views_cache, width, poly, init, nbits, corner, tmp_path, **kw):
    case = _case(width, poly, init, nbits)
    pl = macro.plan(width, poly, init, **kw)
    net = macro.write_schematic(pl, tmp_path / "macro.spice",
                                lambda c: views_cache(c) / f"{c}.pex.spice")
    st = macro.Stimulus([int(b) for b in case["bits"]])
    res = macro.simulate_macro(pl, net, st, corner, tmp_path)
    return macro.compare(pl, st, res), int(case["crc"], 16)


@pytest.mark.spice
def test_n8_macro_reproduces_the_model(views_cache, tmp_path):
    cmp, want = _proof(None, views_cache, 8, 0x1D, 0x00, 8, "tt_025C_1v80", tmp_path)
    assert cmp["expected"] == want and cmp["crc"] == want
    assert cmp["mismatches"] == []


@pytest.mark.spice
def test_n16_macro_reproduces_the_model(views_cache, tmp_path):
    cmp, want = _proof(None, views_cache, 16, 0x1021, 0x6363, 8, "tt_025C_1v80", tmp_path)
    assert cmp["expected"] == want == 0x1156 and cmp["crc"] == want
    assert cmp["mismatches"] == []


@pytest.mark.spice
@pytest.mark.damage("a slice's PC tap on the wrong phase track (CRC model)")
def test_wrong_phase_tap_is_caught(views_cache, tmp_path):
    """One slice's power-clock tap moved to the next phase track: the model comparison fails."""
    cmp, want = _proof(None, views_cache, 8, 0x1D, 0x00, 8, "tt_025C_1v80", tmp_path,
                       wrong_phase="s3_rbuf")
    assert cmp["mismatches"]
    assert cmp["crc"] != want


@pytest.mark.spice
def test_n16_fixed_macro_at_ss(views_cache, tmp_path):
    cmp, want = _proof(None, views_cache, 16, 0x1021, 0x6363, 8, "ss_100C_1v60", tmp_path,
                       fixed=True)
    assert cmp["crc"] == want and cmp["mismatches"] == []


@pytest.mark.magic
@pytest.mark.klayout
def test_tiles_are_clean_and_abut(R, T, sizing, tmp_path):
    """The tiler's unrouted macro (tiles of abutting cells, phase tracks, one via1 per
    cell on its phase) is clean in both decks; rows are padded to one width."""
    from trapeza.assembly import tiler
    from trapeza.tools import klayout, magic
    pl = macro.plan(8, 0x07, 0x00)
    top, placed = tiler.write_tiles(pl, R, T, sizing, tmp_path)
    assert top.height == 8 * T.height
    tiles = {i.cell.name for i in top.instances}
    assert len(tiles) == 2                       # the LSB row and the identical slice rows
    rows = {}
    for p in placed:
        rows.setdefault(p.row, []).append(p)
    for r in rows.values():   # rows abut end to end, no gaps, a tap at both ends
        r.sort(key=lambda p: p.x)
        assert r[0].cell.endswith("tap_1") and r[-1].cell.endswith("tap_1")
        assert r[-1].x + T.site_w == top.width
    m = magic.drc(tmp_path, top.name)
    k = klayout.drc(tmp_path / f"{top.name}.gds", top.name)
    assert m["count"] == 0 and k["count"] == 0, (m, k)


# ------------------------------------------------------------------ routed layout (issue 6)
@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.netgen
@pytest.mark.spice
@pytest.mark.damage("two nets swapped in the routed macro's schematic (LVS); one cell's nsdm "
                    "pulled 0.01 um in, in the KLayout rewrite (nsdm.1); the VGND port cut "
                    "from its resistor network in the flat R+C netlist: floating ground (ngspice); "
                    "the doubled R+C netlist and one net's C x1.03 / x0.97 (per-net check)")
def test_routed_macro_is_drc_clean_and_matches_its_plan(views_cache, capsys, tmp_path, R, T,
                                                        sizing):
    """The tiler's own routing of a 4-slice programmable macro: both DRC decks 0 on the
    merged layout, LVS of its extraction against the schematic written from the plan, and
    a schematic with two nets swapped must not match. Its flat R+C extraction (wire
    resistance too) counts each capacitance once and gives the reference CRC in ngspice at
    tt; with the VGND port cut from its resistors (the floating ground that Magic's naming
    once caused, docs/extraction.md) it must not."""
    import time

    from trapeza.assembly import layout as macro_layout
    from trapeza.library.cells import CELLS
    from trapeza.tools import netgen
    pl = macro.plan(4, 0x7, 0x0)
    placed_cells = {i.cell for i in pl.insts} | {c for c in CELLS if "fill" in c or "tap" in c}
    build = None
    for c in sorted(placed_cells):
        build = views_cache(c).parents[2]
    t0 = time.time()
    rep = macro_layout.build_layout(pl, build, tmp_path / "layout", pex=True,
                                    progress=lambda s: None)
    with capsys.disabled():
        print(f"\n[macro layout] n=4: {rep['pin_stacks']} pin stacks, {rep['nets_routed']} nets, "
              f"die {rep['die_um']} um, Magic {rep['magic_drc']}, KLayout {rep['klayout_drc']}, "
              f"LVS {rep['lvs']}, {time.time() - t0:.0f} s {rep['seconds']}")
    pins = sum(2 * (len(CELLS[i.cell].inputs) + 1) for i in pl.insts)
    assert rep["pin_stacks"] == pins
    assert rep["magic_drc"] == 0, rep["magic_drc_at"][:5]
    assert rep["klayout_drc"] == 0, rep["klayout_drc_why"]
    assert rep["lvs"] == "match"
    # the GDS rewritten by KLayout from the cells' own GDS: clean in both decks, and Magic
    # wrote no patch into a parent (nothing to drop); with one cell's nsdm pulled 0.01 um in
    # from its edge, the rewrite shows the gap (nsdm.1)
    rw = rep["rewrite"]
    assert (rw["magic_drc"], rw["klayout_drc"], rw["dropped"]) == (0, 0, {}), rw
    d = tmp_path / "layout"
    leaves = {c: build / LIB / "cells" / c / f"{c}.gds" for c in placed_cells}
    leaves[BUF] = nsdm_pulled_in_gds(BUF, R, T, sizing, tmp_path / "bad_cell")
    abutment.rewrite_gds(d / f"{pl.name}.gds", leaves, tmp_path / "bad.gds")
    assert klayout.drc(tmp_path / "bad.gds", pl.name)["why"].get("nsdm.1", 0) > 0
    # the macro LEF (Magic, everything but the pins hidden) has exactly the plan's ports
    assert rep["lef_pins"] == sorted(pl.ports())
    # damaged copy: the schematic with a mux's select and data nets swapped
    sch = (d / f"{pl.name}.sch.spice").read_text().splitlines()
    k = next(i for i, ln in enumerate(sch) if ln.startswith("Xs1_mux "))
    f = sch[k].split()
    a, b = f.index("R3"), f.index("s1_x")      # select and data of a MUX2: not symmetric
    f[a], f[b] = f[b], f[a]
    sch[k] = " ".join(f)
    bad = tmp_path / "bad.sch.spice"
    bad.write_text("\n".join(sch) + "\n")
    assert not netgen.lvs(d / f"{pl.name}.lvs.spice", bad, pl.name, tmp_path)["match"]
    fd = d / "flat"
    assert_capacitance_counted_once(fd, pl.name)
    # R+C: the register, read in hold of every cycle, against the model (the internal nets
    # of a flat R extraction are split into many nodes, so only the outputs are read)
    st = macro.Stimulus([1, 0, 1, 1, 0, 0, 1, 0])
    res = macro.simulate_macro(pl, fd / f"{pl.name}.rc.spice", st, "tt_025C_1v80",
                               tmp_path / "sim_rc", probe_gates=False)
    cmp = macro.compare(pl, st, res)
    assert len(res["trace"]) == pl.width * st.cycles
    assert cmp["mismatches"] == [] and cmp["crc"] == cmp["expected"], cmp["mismatches"][:5]
    # damaged copy: every resistor into the VGND port node removed, so the nfet sources and
    # the substrate (the VGND.t* nodes) float: the low rails do not reach 0.1 VDD
    lines = (fd / f"{pl.name}.rc.spice").read_text().splitlines()
    cut = [ln for ln in lines if not (ln.startswith("R") and "VGND" in ln.split()[1:3])]
    assert len(lines) - len(cut) >= 10
    bad = tmp_path / "floating_ground.spice"
    bad.write_text("\n".join(cut) + "\n")
    from trapeza import TrapezaError
    from trapeza.formats import parasitics
    with pytest.raises(TrapezaError, match="net VGND is split"):
        parasitics.net_of(parasitics.top(bad))
    res = macro.simulate_macro(pl, bad, st, "tt_025C_1v80", tmp_path / "sim_rc_bad",
                               probe_gates=False)
    assert macro.compare(pl, st, res)["mismatches"]


def _routed_proof(views_cache, tmp_path, capsys, width, runs, rc_corners):
    """Route the programmable macro, check both DRC decks, LVS and the LEF pins, extract it
    flat (per-net capacitance of the R+C netlist against the C-only one, with its damaged
    copies), and on the C-only netlist run an 8-bit message from tests/cases for each (poly, init,
    corner) in `runs` on that one layout (polynomial and init are pins), 25 ns ramps:
    every gate output, read mid-hold of its phase in every cycle, must follow the slice
    model and the register must give the reference CRC. Then the flat R+C extraction (wire
    resistance too) with the first message at each of `rc_corners`: the register outputs
    (its internal nets are split into R nodes) in every cycle."""
    import time

    from trapeza.assembly import layout as macro_layout
    from trapeza.library.cells import CELLS
    pl = macro.plan(width, *runs[0][:2])
    build = None
    for c in sorted({i.cell for i in pl.insts} | {c for c in CELLS if "fill" in c or "tap" in c}):
        build = views_cache(c).parents[2]
    t0 = time.time()
    d = tmp_path / "layout"
    rep = macro_layout.build_layout(pl, build, d, pex=True, progress=lambda s: None)
    assert (rep["magic_drc"], rep["klayout_drc"], rep["lvs"]) == (0, 0, "match"), rep
    rw = rep["rewrite"]     # rewritten by KLayout from the cells' GDS (issue 15)
    assert (rw["magic_drc"], rw["klayout_drc"], rw["dropped"]) == (0, 0, {}), rw
    assert rep["lef_pins"] == sorted(pl.ports())
    assert_capacitance_counted_once(d / "flat", pl.name)
    net = d / "flat" / f"{pl.name}.c.spice"
    nodes = macro_layout.extracted_nodes(d, pl.name, rep["inst_paths"])
    for poly, init, corner in runs:
        run = macro.plan(width, poly, init)
        assert run.insts == pl.insts     # the same cells and nets: only the pin values differ
        case = _case(width, poly, init, 8)
        st = macro.Stimulus([int(b) for b in case["bits"]])
        res = macro.simulate_macro(run, net, st, corner, tmp_path / f"sim_{run.name}_{corner}",
                                   subckt=pl.name, nodes=nodes)
        cmp = macro.compare(run, st, res)
        with capsys.disabled():
            print(f"\n[macro routed proof] n={width} {poly:#x}/{init:#x} {corner}: die "
                  f"{rep['die_um']} um, route {rep['seconds']['route']} s, "
                  f"{len(res['trace'])} gate reads, CRC {cmp['crc']:#x} (want {case['crc']}), "
                  f"{time.time() - t0:.0f} s")
        assert len(res["trace"]) == len(pl.insts) * st.cycles
        assert cmp["mismatches"] == [], (corner, cmp["mismatches"][:5])
        assert cmp["crc"] == cmp["expected"] == int(case["crc"], 16), (poly, init, corner)
    case = _case(width, *runs[0][:2], 8)
    st = macro.Stimulus([int(b) for b in case["bits"]])
    for corner in rc_corners:
        res = macro.simulate_macro(pl, d / "flat" / f"{pl.name}.rc.spice", st, corner,
                                   tmp_path / f"sim_rc_{corner}", probe_gates=False)
        cmp = macro.compare(pl, st, res)
        with capsys.disabled():
            print(f"\n[macro routed proof] n={width} flat R+C {corner}: CRC {cmp['crc']:#x} "
                  f"(want {case['crc']}), {time.time() - t0:.0f} s")
        assert len(res["trace"]) == width * st.cycles
        assert cmp["mismatches"] == [], (corner, cmp["mismatches"][:5])
        assert cmp["crc"] == cmp["expected"] == int(case["crc"], 16), ("R+C", corner)


@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.netgen
@pytest.mark.spice
def test_routed_n16_default_macro_reproduces_the_model_after_extraction(views_cache, capsys, tmp_path):
    """The default macro (n = 16, 0x1021, init 0x6363: CRC 0x1156), routed and
    extracted, at tt and ss; then programmed for 0x8005, init 0xFFFF, at tt; flat R+C at tt
    and ss."""
    _routed_proof(views_cache, tmp_path, capsys, 16, [
        (0x1021, 0x6363, "tt_025C_1v80"), (0x1021, 0x6363, "ss_100C_1v60"),
        (0x8005, 0xFFFF, "tt_025C_1v80")], ["tt_025C_1v80", "ss_100C_1v60"])


@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.netgen
@pytest.mark.spice
def test_routed_n8_macro_reproduces_the_model_after_extraction(views_cache, capsys, tmp_path):
    """n = 8, routed and extracted: 0x07 / init 0 at tt and ss, 0x31 / init 0xFF at tt;
    flat R+C at tt and ss."""
    _routed_proof(views_cache, tmp_path, capsys, 8, [
        (0x07, 0x00, "tt_025C_1v80"), (0x07, 0x00, "ss_100C_1v60"), (0x31, 0xFF, "tt_025C_1v80")],
        ["tt_025C_1v80", "ss_100C_1v60"])
