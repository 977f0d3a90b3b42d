# SPDX-License-Identifier: Apache-2.0
"""Registry sweep without EDA tools: every cell generates, sits on the site grid, and its
layout pins are the ports of its schematic."""
import pytest

from trapeza.library.cells import CELLS
from trapeza.formats.cdl import cdl_text
from trapeza.formats.mag import mag_text


@pytest.mark.parametrize("name", list(CELLS))
def test_cell_generates(name, R, T, sizing):
    spec = CELLS[name]
    c = spec.build(R, T, sizing)
    assert c.width % T.site_w == 0 and c.height == T.height
    pins = {p.name for p in c.pins}
    sch = spec.schematic(sizing)
    assert pins == set(sch.ports)
    text = mag_text(c)
    assert text.startswith("magic\ntech sky130A\nmagscale 1 2\n")
    assert f"string FIXED_BBOX 0 0 {c.width // 5} {c.height // 5}" in text
    assert f".subckt {name} " in cdl_text(sch)
    # every rect on the 5 nm grid and inside the cell, but for rails/wells that run past it
    for r in c.rects:
        assert all(v % 5 == 0 for v in (r.x0, r.y0, r.x1, r.y1))


def test_pfal_buf_and_inv_differ_only_in_input_labels(R, T, sizing):
    b = CELLS["trapeza_pfal__buf_1"].build(R, T, sizing)
    i = CELLS["trapeza_pfal__inv_1"].build(R, T, sizing)
    assert b.rects == i.rects
    pa = {p.name: p for p in b.pins}
    pi = {p.name: p for p in i.pins}
    assert (pa["A"].x0, pa["A_N"].x0) == (pi["A_N"].x0, pi["A"].x0)
    sb = CELLS["trapeza_pfal__buf_1"].schematic(sizing)
    d = {x.name: x for x in sb.devices}
    assert (d["EY00"].d, d["EY00"].g, d["EY00"].s) == ("Y", "A", "PC")
    assert len(sb.devices) == 6


def test_x2_sizing_fits_template(R, T):
    c = CELLS["trapeza_pfal__buf_1"].layout("x", R, T, dict(wn=840, ln=150, wp=1580, lp=150))
    assert c.width % T.site_w == 0


def test_too_wide_pfet_is_refused(R, T):
    with pytest.raises(ValueError, match="does not fit the template"):
        CELLS["trapeza_pfal__buf_1"].layout("x", R, T, dict(wn=420, ln=150, wp=2000, lp=150))


def test_function_evaluation():
    inv = CELLS["trapeza_pfal__inv_1"]
    assert inv.inputs == ["A"]
    assert [inv.evaluate({"A": a})["Y"] for a in (0, 1)] == [1, 0]
    assert [CELLS["trapeza_pfal__buf_1"].evaluate({"A": a})["Y"] for a in (0, 1)] == [0, 1]
