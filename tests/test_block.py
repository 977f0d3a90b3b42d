# SPDX-License-Identifier: Apache-2.0
"""Issue 7: the row cells in a real block. Generated netlist and SDC (no tools); cell LEF
against GDS pins (KLayout); the OpenROAD block merged twice, by Magic and as
OpenROAD-flow-scripts merges it (KLayout, issue 15), each with DRC in both decks and
netgen LVS, and a damaged copy (a PC via1 moved to the wrong phase stripe) that must fail
LVS in both merges."""
import dataclasses
import re
import shutil
import time
from pathlib import Path

import pytest

from trapeza import TrapezaError
from trapeza.designs import block
from trapeza.formats import lef
from trapeza.tools import orfs
from trapeza.library.build import cell_dir, write_site_lef
from trapeza.library.cells import CELLS, LIB
from trapeza.tech import timing
from trapeza.tools import lefpins, sdc

LOGIC = [n for n, s in CELLS.items() if s.kind == "logic"]
WITH_LOGIC = [n for n, s in CELLS.items() if s.kind != "template"]


def _macro(views_cache, name):
    return lef.read_file(views_cache(name) / f"{name}.lef")[name]


# ------------------------------------------------------------------ no tools
class FakeMacro:
    def __init__(self, pins):
        self.pins = {p: {} for p in pins}


def _fake_macros():
    out = {}
    for n, s in CELLS.items():
        if s.kind == "logic":
            pins = block.expected_pins(s) + ["VPWR", "VGND", "VPB", "VNB"]
        elif s.kind == "driver":
            pins = s.inputs + ["Y", "Y_N", "PC", "VPWR", "VGND"]
        elif s.kind == "restorer":
            pins = [p for x in s.inputs for p in (x, x + "_N")] + ["Y", "Y_N", "VPWR", "VGND"]
        else:
            pins = ["VPWR", "VGND"]
        out[n] = FakeMacro(pins)
    return out


def test_netlist_uses_every_row_cell_on_its_phase():
    logic, templ = block.row_cells()
    assert {s.name for s in logic} == set(WITH_LOGIC) and templ
    net = block.gen_netlist(logic, templ, _fake_macros())
    used = {c for _, c, _ in net.instances}
    assert used == set(CELLS)
    for inst, cell, ph in net.instances:
        if ph is None:
            continue
        m = re.search(rf"{cell} {inst} \((.*?)\);", net.verilog, re.S)
        assert f".PC(PC{ph})" in m.group(1), inst
        assert inst.startswith((f"s{ph}_", "drv_", "rst_"))
    # every kind 'logic' cell is in stage (registry index mod 4), on that phase
    for k, n in enumerate(LOGIC):
        assert (f"s{k % 4}_" , k % 4) in {(i[:3], ph) for i, c, ph in net.instances if c == n}
    assert {ph for *_, ph in net.instances} >= set(range(block.PHASES))
    # dual rail: each input X reads a (Y, Y_N) pair of one earlier cell or primary input
    for inst, cell, ph in net.instances:
        if ph is None:
            continue
        body = re.search(rf"{cell} {inst} \((.*?)\);", net.verilog, re.S).group(1)
        conns = dict(re.findall(r"\.(\w+)\(([^)]*)\)", body))
        for x in CELLS[cell].inputs:
            if f"{x}_N" not in conns:
                continue
            t, f = conns[x], conns[f"{x}_N"]
            assert {t.removesuffix("_n"), f.removesuffix("_n")} == {min(t, f, key=len)}, (inst, x)


def test_sdc_has_four_clocks_a_quarter_period_apart():
    text = block.gen_sdc(dataclasses.replace(timing.load(), period_ns=40))
    rise = [float(m) for m in re.findall(r"-waveform \{(\S+) ", text)]
    assert rise == [0, 10, 20, 30]
    assert all(f"[get_ports PC{k}]" in text for k in range(4))


def test_verilog_to_spice_keeps_port_order_and_marks_open_pins():
    v = ("module trapeza_block (a, b, PC0, VPWR, VGND);\n input a; output b;\n"
         " trapeza_pfal__buf_1 u1 (.A_N(x), .A(a), .Y(b), .PC(PC0), .VPWR(VPWR), .VGND(VGND));\n"
         "endmodule\n")
    ports = {"trapeza_pfal__buf_1": ["A", "A_N", "PC", "Y", "Y_N", "VPWR", "VGND", "VPB", "VNB"]}
    sp = block.verilog_to_spice(v, ports, "trapeza_block")
    lines = sp.splitlines()
    assert lines[0] == ".subckt trapeza_block a b PC0 VPWR VGND"
    assert lines[1].split() == ["Xu1", "a", "x", "PC0", "b", "_open1_", "VPWR", "VGND",
                                "_open2_", "_open3_", "trapeza_pfal__buf_1"]


def test_klayout_merge_errors_name_cells_and_vias():
    """def2stream's errors and the DEF reader's LEF warnings (taken as errors), as they print."""
    log = ("Warning: Macro not found in LEF file: trapeza_pfal__inv_1 - creating dummy macro "
           "(line=30, cell=, file=trapeza_block.def)\n"
           "Warning: Invalid via name: M1M2_PR_R (line=341, cell=, file=trapeza_block.def)\n"
           "Warning: Invalid via name: M1M2_PR_R (line=342, cell=, file=trapeza_block.def)\n"
           "[ERROR] LEF Cell 'trapeza_pfal__buf_1' has no matching GDS/OAS cell. Cell will be "
           "empty.\n[ERROR] Found orphan cell 'stray'\n[INFO] All LEF cells have matching\n")
    assert orfs.merge_errors(log) == [
        "cells without GDS: ['trapeza_pfal__buf_1']", "orphan cells: ['stray']",
        "macros not in the LEFs: ['trapeza_pfal__inv_1']", "vias not in the LEFs: ['M1M2_PR_R']"]
    assert orfs.merge_errors("[INFO] No orphan cells in the final layout\n") == []


# ------------------------------------------------------------------ LEF views (Magic, KLayout)
@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.parametrize("name", list(CELLS))
def test_cell_lef_agrees_with_gds_pins(name, views_cache, T, tmp_path):
    d = views_cache(name)
    m = _macro(views_cache, name)
    r = lefpins.check(m.pin_rects(), d / f"{name}.gds", name, tmp_path)
    assert r["errors"] == [], r
    assert set(m.pins) <= set(r["labels"])
    # met2 and above belong to the phase stripes and the router: only the PC pin's riser
    # crosses the stripe band, and no cell shape may sit on a stripe.
    band = [(T.pc_track_y(k) - T.pc_track_w // 2) / 1000 for k in range(4)]
    for pin, g in list(m.pin_rects().items()) + [("OBS", m.obs)]:
        for x0, y0, x1, y1 in g.get("met2", []):
            assert all(y1 <= b - 0.14 or y0 >= b + T.pc_track_w / 1000 + 0.14 for b in band), \
                (name, pin, "met2 shape within spacing of a phase stripe")
        assert not any(k in g for k in ("met3", "met4", "met5")), (name, pin)
    if "PC" in m.pins:
        x0, y0, x1, y1 = block.pc_riser(m)
        for k in range(4):   # the riser crosses every stripe with room for the via1 pad
            y = T.pc_track_y(k) / 1000
            assert y0 <= y - 0.16 and y + 0.16 <= y1, (name, k)
        assert x1 - x0 >= 0.26 - 1e-9


@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.damage("a LEF pin moved off its shape")
def test_lef_pin_moved_off_its_shape_is_caught(views_cache, tmp_path):
    name = "trapeza_pfal__buf_1"
    m = _macro(views_cache, name)
    x0, y0, x1, y1 = m.pins["A"].rects["li1"][0]
    m.pins["A"].rects["li1"][0] = (x0 + 0.3, y0, x1 + 0.3, y1)
    r = lefpins.check(m.pin_rects(), views_cache(name) / f"{name}.gds", name, tmp_path)
    assert any(e.startswith("A: LEF li1 rect not on drawn li1") for e in r["errors"]), r
    assert any("A: GDS label" in e for e in r["errors"]), r


# ------------------------------------------------------------------ the block
@pytest.fixture(scope="session")
def routed(tmp_path_factory, views_cache, T):
    for n in CELLS:
        views_cache(n)
    build = views_cache(next(iter(CELLS))).parents[2]
    write_site_lef(build / LIB / f"{LIB}.site.lef", T)
    out = tmp_path_factory.mktemp("block")
    t0 = time.time()
    rep = block.build_block(build, out, progress=lambda s: None)
    rep["_test_wall_s"] = round(time.time() - t0, 1)
    return build, out, rep


def _move_one_pc_via(out: Path, rep: dict, T) -> str:
    """Damage: the first logic instance's via1 moves to the next phase's stripe."""
    cfg = (out / "config.tcl").read_text()
    cy0 = float(re.search(r"set cfg\(core\) \{\S+ (\S+)", cfg).group(1))
    inst, ph, x, y = rep["via_list"][0]
    x, y, k = float(x), float(y), int(ph[2:])
    H = T.height / 1000
    r = int((y - cy0) // H)
    y0 = cy0 + r * H
    pcy = [T.pc_track_y(j) / 1000 for j in range(4)]
    k2 = (k + 1) % 4
    y2 = y0 + pcy[k2] if r % 2 == 0 else y0 + H - pcy[k2]
    d = out / f"{block.TOP}.def"
    text = d.read_text()
    old = f"( {round(x * 1000)} {round(y * 1000)} ) M1M2_PR_R"
    assert text.count(old) == 1, old
    d.write_text(text.replace(old, f"( {round(x * 1000)} {round(y2 * 1000)} ) M1M2_PR_R"))
    return inst


@pytest.mark.openroad
@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.netgen
@pytest.mark.damage("a PC via1 moved to the wrong phase stripe of the routed block (LVS of "
                    "the Magic and the KLayout merge); a cell's GDS left out of the KLayout merge")
def test_block_routes_clean_and_matches(routed, capsys, T, tmp_path):
    """One test, so that pytest-xdist runs the OpenROAD flow once."""
    build, out, rep = routed
    names = list(CELLS)
    # damaged copy first (it needs only the routed DEF): a PC via1 on the wrong stripe
    for f in (f"{block.TOP}.def", f"{block.TOP}.final.v", "config.tcl"):
        shutil.copy(out / f, tmp_path / f)
    shutil.copytree(out / block.FLOW_LEFS, tmp_path / block.FLOW_LEFS)
    _move_one_pc_via(tmp_path, rep, T)
    block.merge_gds(tmp_path, build, names)
    bad = block.block_lvs(tmp_path, build, names)
    assert not bad["match"], bad
    kgds = block.klayout_merge(tmp_path / block.KLAYOUT_MERGE, tmp_path, build, names)
    bad = block.gds_lvs(kgds, build, names, tmp_path / f"{block.TOP}.final.v")
    assert not bad["match"], bad
    # the KLayout merge names a cell that has no GDS (def2stream alone only logs it)
    lyt = tmp_path / block.KLAYOUT_MERGE / "klayout.lyt"
    gone = "trapeza_pfal__inv_2"
    with pytest.raises(TrapezaError, match=f"cells without GDS: \\['{gone}'\\]"):
        orfs.def2stream(tmp_path / block.KLAYOUT_MERGE, block.TOP, tmp_path / f"{block.TOP}.def",
                        [cell_dir(build, n) / f"{n}.gds" for n in names if n != gone], lyt)
    km = rep["klayout_merge"]
    with capsys.disabled():
        print(f"\n[block] {len(rep['logic_cells'])} logic cells, {sum(rep['instances'].values())}"
              f" instances, core {rep['core_um']} um, route DRC {rep['route_drc']}, Magic merge: "
              f"Magic DRC {rep['magic_drc']}, KLayout DRC {rep['klayout_drc']}, LVS {rep['lvs']}; "
              f"KLayout merge: Magic DRC {km['magic_drc']}, KLayout DRC {km['klayout_drc']}, "
              f"LVS {km['lvs']}; wall {rep['_test_wall_s']} s {rep['seconds']}")
        for c, r in rep["sta"].items():
            print(f"[block] STA {c} (RC {r['rc']}): WNS {r['wns_ns']} ns, hold {r['whs_ns']} ns,"
                  f" violations {r['violations']}, worst {r['worst']}")
    assert set(rep["instances"]) == set(CELLS)
    assert rep["route_drc"] == 0
    assert rep["lvs"] == "match"
    assert rep["tap_worst_um"] <= 15.0
    # one instance per logic cell (stage k mod 4) plus the drivers, every phase in use
    assert rep["phase_vias"] == len(rep["phase_of"]) >= len(LOGIC)
    assert set(rep["phase_of"].values()) == set(range(block.PHASES))
    # one via per PC pin, on the stripe of the phase the Verilog gives that instance
    assert sorted(i for i, *_ in rep["via_list"]) == sorted(rep["phase_of"])
    for inst, ph, _, _ in rep["via_list"]:
        assert ph == f"PC{rep['phase_of'][inst]}", (inst, ph)
    # merged GDS: every cell's rail contacts sit on site centres, so rows sharing a rail merge
    assert rep["magic_drc"] == 0, (rep["magic_drc_why"], rep["magic_drc_at"][:5])
    assert rep["klayout_drc"] == 0, rep["klayout_drc_why"]
    # the same block merged as ORFS merges it (issue 15): the cells abut cleanly there too
    assert km["magic_drc"] == 0, (km["magic_drc_why"], km["magic_drc_at"][:5])
    assert km["klayout_drc"] == 0, (km["klayout_drc_why"], km["klayout_drc_at"][:5])
    assert km["lvs"] == "match"
    # OpenSTA on every committed Liberty corner with the SPEF of the RC corner the timing
    # spec pairs it with (OpenRCX on the routed block), the spec's SDC: met, within limits
    spec = timing.load()
    corners = {block.lib_corner(p) for p in block.find_libs(block.REPO)}
    assert corners and set(rep["sta"]) == corners == set(spec.corners), rep["sta"]
    for c, r in rep["sta"].items():
        rc = spec.corners[c]
        assert (r["rc"], r["spef"]) == (rc, f"{block.TOP}.{rc}.spef"), (c, r)
        assert f"read_spef {r['spef']}\n" in (out / f"sta_{c}.tcl").read_text()
        assert (out / r["spef"]).read_text().count("*D_NET") > 0, r["spef"]
        assert set(r["unannotated"]) <= set(block.SPECIAL), (c, r["unannotated"])
        assert r["violations"] == {"max_slew": 0, "max_capacitance": 0, "max_fanout": 0}, (c, r)
        assert r["wns_ns"] >= 0 and r["whs_ns"] >= 0, (c, r)
    # the independent checker: the SDC STA read and its pairing equal the spec
    assert sdc.flow_diffs(out, spec) == [] == rep["timing_spec_diffs"]
    assert block.failures(rep) == []
