# SPDX-License-Identifier: Apache-2.0
"""Damaged copies: each must be caught by the check that guards it."""
import dataclasses
import itertools

import pytest

from trapeza.library import harness
from trapeza.library.cells import CELLS, TAP
from trapeza.tools import klayout, magic, netgen
from trapeza.formats.cdl import write_cdl
from trapeza.formats.mag import write_mag

BUF = "trapeza_pfal__buf_1"


@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.parametrize("rule, value", [("poly.space", 150), ("li.space", 120)])
@pytest.mark.damage("a spacing cut below its rule (DRC)")
def test_spacing_cut_below_rule_is_caught(rule, value, R, T, sizing, tmp_path):
    D = R.replace(**{rule: value})
    cell = CELLS[BUF].build(D, T, sizing)
    tap = CELLS[TAP].build(R, T, sizing)
    w = harness.between_taps(cell, tap, R, T)
    write_mag(w, tmp_path)
    m = magic.drc(tmp_path, w.name)
    k = klayout.drc(tmp_path / f"{w.name}.gds", w.name)
    assert m["count"] > 0 and k["count"] > 0, (m, k)


@pytest.mark.netgen
@pytest.mark.damage("two inputs swapped in a schematic (LVS)")
def test_swapped_inputs_in_schematic_fail_lvs(views_cache, sizing, tmp_path):
    d = views_cache(BUF)
    sch = CELLS["trapeza_pfal__inv_1"].circuit(BUF, sizing["pfal_buf_1"])  # A/A_N swapped
    write_cdl(sch, tmp_path / "swapped.cdl")
    r = netgen.lvs(d / f"{BUF}.lvs.spice", tmp_path / "swapped.cdl", BUF, tmp_path)
    assert not r["match"]
    ok = netgen.lvs(d / f"{BUF}.lvs.spice", d / f"{BUF}.cdl", BUF, tmp_path)
    assert ok["match"]


@pytest.mark.magic
@pytest.mark.netgen
@pytest.mark.damage("the only contact of a node removed (LVS)")
def test_removed_contact_fails_lvs(R, T, sizing, tmp_path):
    """The only poly contact of input A removed: A is no longer a gate, LVS must fail."""
    cell = CELLS[BUF].build(R, T, sizing)
    a = next(p for p in cell.pins if p.name == "A")
    cell.rects = [r for r in cell.rects if not (
        r.layer == "polycont" and r.x0 >= a.x0 and r.x1 <= a.x1 and r.y0 >= a.y0 and r.y1 <= a.y1)]
    assert len(cell.rects) == len(CELLS[BUF].build(R, T, sizing).rects) - 1
    write_mag(cell, tmp_path)
    write_cdl(CELLS[BUF].schematic(sizing), tmp_path / f"{BUF}.cdl")
    views = magic.views(tmp_path, BUF, "CORE", T.site_name)
    r = netgen.lvs(views["lvs.spice"], tmp_path / f"{BUF}.cdl", BUF, tmp_path)
    assert not r["match"]


@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.netgen
@pytest.mark.damage("a lone cell without taps (DRC)")
def test_lone_cell_without_taps_is_not_clean(R, T, sizing, tmp_path):
    """Why the harness places cells between taps: alone, Magic reports the tap rules."""
    cell = CELLS[BUF].build(R, T, sizing)
    write_mag(cell, tmp_path)
    m = magic.drc(tmp_path, BUF, gds=False)
    assert any("nwell.4" in w for w in m["why"]) and m["count"] > 0


def _swapped_schematic(name, sizing, a, b, tmp_path):
    """The cell's schematic with input rails a<->b (and a_N<->b_N) exchanged."""
    spec = CELLS[name]
    sch = spec.schematic(sizing)
    ren = {a: b, b: a, f"{a}_N": f"{b}_N", f"{b}_N": f"{a}_N"}
    devs = tuple(dataclasses.replace(d, g=ren.get(d.g, d.g)) for d in sch.devices)
    path = tmp_path / f"{name}.swapped.cdl"
    write_cdl(dataclasses.replace(sch, devices=devs), path)
    return path


@pytest.mark.netgen
@pytest.mark.spice
@pytest.mark.parametrize("name, a, b, sim_sees", [("trapeza_pfal__rbuf0_1", "A", "R", True),
                                                  ("trapeza_pfal__rbuf1_1", "A", "R", False),
                                                  ("trapeza_pfal__mux2_1", "S", "A", True)])
@pytest.mark.damage("asymmetric/resettable cell pins swapped (LVS, sim)")
def test_swapped_pins_fail_lvs_and_simulation(name, a, b, sim_sees, views_cache, sizing,
                                              tmp_path):
    """Reset and data of a resettable buffer (and S and A of the MUX) swapped: netgen
    must not match, and where the function is not symmetric in the two, the cell driven
    with the two inputs crossed must fail its truth table. rbuf1 (Y = A | R) is symmetric
    in A and R: no simulation can see the swap, and LVS (asserted for every cell) is what
    catches it; the test asserts that symmetry rather than skipping."""
    from trapeza.library.logicsim import truth_check
    d = views_cache(name)
    r = netgen.lvs(d / f"{name}.lvs.spice", _swapped_schematic(name, sizing, a, b, tmp_path),
                   name, tmp_path)
    assert not r["match"], r["final"]
    spec = CELLS[name]
    combos = [dict(zip(spec.inputs, v)) for v in itertools.product((0, 1), repeat=len(spec.inputs))]
    symmetric = all(spec.evaluate(v) == spec.evaluate({**v, a: v[b], b: v[a]}) for v in combos)
    assert symmetric != sim_sees, f"{spec.function['Y']}: symmetric in {a}, {b} is {symmetric}"
    if not sim_sees:
        return
    hook = {a: b.lower(), f"{a}_N": f"{b.lower()}_n", b: a.lower(), f"{b}_N": f"{a.lower()}_n"}
    bad = truth_check(spec, d / f"{name}.pex.spice", "tt_025C_1v80", tmp_path, hookup=hook)
    assert bad, "crossed inputs passed the truth table"


@pytest.mark.magic
@pytest.mark.netgen
@pytest.mark.damage("an inner node cut (LVS)")
def test_inner_node_cut_fails_lvs(R, T, sizing, tmp_path):
    """The series node between AND2's A and B gates cut out of the diffusion."""
    name = "trapeza_pfal__and2_1"
    cell = CELLS[name].build(R, T, sizing)
    gates = sorted(r.x0 for r in cell.rects if r.layer == "nmos")
    # AND2's left chain is Y | A | B | PC read outward: the two leftmost gates, series node between
    xa, xb = gates[0], gates[1]
    mid = (xa + R["poly.width"] + xb) // 2
    diff = next(r for r in cell.rects if r.layer == "ndiff" and r.x0 < mid < r.x1)
    cut = R["diff.space"] // 2
    cell.rects.remove(diff)
    cell.add("ndiff", diff.x0, diff.y0, mid - cut, diff.y1)
    cell.add("ndiff", mid + cut, diff.y0, diff.x1, diff.y1)
    write_mag(cell, tmp_path)
    write_cdl(CELLS[name].schematic(sizing), tmp_path / f"{name}.cdl")
    views = magic.views(tmp_path, name, "CORE", T.site_name)
    r = netgen.lvs(views["lvs.spice"], tmp_path / f"{name}.cdl", name, tmp_path)
    assert not r["match"]
