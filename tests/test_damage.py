# SPDX-License-Identifier: Apache-2.0
"""Damaged copies: each must be caught by the check that guards it."""
import dataclasses

import pytest

from trapeza import harness
from trapeza.build import check_cell
from trapeza.cells import CELLS, TAP
from trapeza.verify import klayout, magic, netgen
from trapeza.writers.cdl import write_cdl
from trapeza.writers.mag import write_mag

BUF = "trapeza_pfal__buf_1"


@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.parametrize("rule, value", [("poly.space", 150), ("li.space", 120)])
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
def test_lone_cell_without_taps_is_not_clean(R, T, sizing, tmp_path):
    """Why the harness places cells between taps: alone, Magic reports the tap rules."""
    cell = CELLS[BUF].build(R, T, sizing)
    write_mag(cell, tmp_path)
    m = magic.drc(tmp_path, BUF, gds=False)
    assert any("nwell.4" in w for w in m["why"]) and m["count"] > 0
