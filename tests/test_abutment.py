# SPDX-License-Identifier: Apache-2.0
"""Issue 15: cells abut cleanly in any assembler. Every ordered pair of cells (taps and fills
included) side by side in R0/MY and stacked MX across each rail, assembled by klayout.db,
clean in the kit's KLayout deck and in Magic drc(full) on the same GDS; a cell whose nsdm
stops 0.01 um short of its edge fails. The edge profile every row cell shares is checked
without tools."""
import dataclasses

import pytest
from conftest import nsdm_pulled_in_gds

from trapeza.library.cells import CELLS, TAP
from trapeza.library.cells.mos import implant_strip
from trapeza.library import abutment
from trapeza.tools import klayout, magic

BUF = "trapeza_pfal__buf_1"
EDGE_LAYERS = ("nsdm", "psdm", "nwell", "npc")


def _edge(c, layer, x):
    """The y intervals of `layer` touching the vertical line x, merged."""
    spans = sorted((r.y0, r.y1) for r in c.rects if r.layer == layer and r.x0 <= x <= r.x1)
    out = []
    for y0, y1 in spans:
        if out and y0 <= out[-1][1]:
            out[-1] = (out[-1][0], max(out[-1][1], y1))
        else:
            out.append((y0, y1))
    return out


@pytest.mark.parametrize("name", list(CELLS))
def test_implants_and_nwell_reach_both_edges(name, R, T, sizing):
    """Every row cell carries nsdm up to implant_y and psdm above it on both edges, past each
    rail by the strip; the tap carries strips of those along its rails and its own implants a
    min space away from implant_y. The nwell reaches past both sides."""
    c = CELLS[name].build(R, T, sizing)
    e, y = implant_strip(R), T.implant_y
    for x in (0, c.width):
        if name == TAP:
            assert _edge(c, "nsdm", x) == [(-e, e), (y + R["nsdm.space"], T.height - e)]
            assert _edge(c, "psdm", x) == [(e, y - R["psdm.space"]), (T.height - e, T.height + e)]
        else:
            assert _edge(c, "nsdm", x) == [(-e, y)] and _edge(c, "psdm", x) == [(y, T.height + e)]
    for x in (-T.nwell_overhang, c.width + T.nwell_overhang):
        assert _edge(c, "nwell", x) == [(T.nwell_y0, T.height + T.nwell_overhang)]
    # a cell with poly pads on the input track has one npc band across it, edge to edge
    y_in, h = T.track_y(T.in_track), R["licon.size"] // 2 + R["npc.enclose_polylicon"]
    pads = any(r.layer == "polycont" and r.y0 < y_in < r.y1 for r in c.rects)
    for x in (0, c.width):
        assert _edge(c, "npc", x) == ([(y_in - h, y_in + h)] if pads else [])


@pytest.mark.parametrize("change, what", [
    (dict(implant_y=3420), "licon.9"),          # psdm 105 nm from the cross-couple licon
    (dict(implant_y=3500), "pfet diffusion inside psdm"),   # 120 nm psdm around the pfet
    (dict(nwell_overhang=185), "nwell.1"),      # a one-site cell's nwell 830 nm wide
])
def test_template_just_past_an_implant_limit_is_refused(change, what, R, T, sizing):
    bad = dataclasses.replace(T, **change)
    with pytest.raises(ValueError, match=what):
        for name in (BUF, TAP, "trapeza_pfal__fill_1"):
            CELLS[name].build(R, bad, sizing)


@pytest.mark.parametrize("change", [dict(implant_y=3425), dict(implant_y=3495)])
def test_template_at_an_implant_limit_builds(change, R, T, sizing):
    ok = dataclasses.replace(T, **change)
    for name in CELLS:
        CELLS[name].build(R, ok, sizing)


@pytest.fixture(scope="module")
def every_gds(views_cache):
    return {n: views_cache(n) / f"{n}.gds" for n in CELLS}


@pytest.mark.magic
@pytest.mark.klayout
def test_every_pair_is_clean_in_both_decks(every_gds, tmp_path):
    slots = abutment.pairs_gds(every_gds, TAP, tmp_path / "pairs.gds")
    n = len(CELLS)
    assert len(slots) == (len(abutment.SIDE) + len(abutment.STACK)) * n * n
    r = abutment.check(tmp_path / "pairs.gds", "trapeza_pairs", slots)
    assert (r["klayout"], r["magic"]) == (0, 0), list(r["pairs"].items())[:5]


@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.damage("one cell's nsdm pulled 0.01 um in from its edge (pairs, KLayout deck)")
def test_nsdm_pulled_in_from_the_edge_fails(views_cache, R, T, sizing, tmp_path):
    gds = {BUF: nsdm_pulled_in_gds(BUF, R, T, sizing, tmp_path / "bad"),
           TAP: views_cache(TAP) / f"{TAP}.gds"}
    slots = abutment.pairs_gds(gds, TAP, tmp_path / "pairs.gds")
    r = abutment.check(tmp_path / "pairs.gds", "trapeza_pairs", slots)
    assert r["klayout_why"].get("nsdm.1", 0) > 0, r
    # the gap shows where the damaged left edge meets a neighbour: after the tap, or after
    # another cell whose right edge is whole, and never between two whole edges
    for pair in r["pairs"]:
        assert BUF in pair, pair


@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.parametrize("seed", [1, 2])
def test_shuffled_rows_are_clean_in_both_decks(seed, every_gds, tmp_path):
    """Four rows sharing rails, every cell but the tap in each, in a random order and
    orientation (fixed seed), taps as the 15 um rule asks: what a placer could make."""
    rows = abutment.shuffled_rows_gds(every_gds, TAP, tmp_path / "rows.gds", 4, seed)
    assert all(sum(not c.startswith(TAP) for c in r) == len(CELLS) - 1 for r in rows)
    k = klayout.drc(tmp_path / "rows.gds", "trapeza_rows")
    m = magic.gds_drc(tmp_path / "rows.gds", "trapeza_rows")
    assert (k["count"], m["count"]) == (0, 0), (k["why"], m["why"])
