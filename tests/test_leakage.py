# SPDX-License-Identifier: Apache-2.0
"""Leakage (issue 32, item 2): measured with ngspice's own junction conductance (gmin) made
negligible, in the most leaking DC state, at every corner; the committed Liberty carries it."""
from __future__ import annotations


import pytest

from trapeza.library import charact, views
from trapeza.library.cells import CELLS, LIB
from trapeza.formats.liberty import Liberty, lib_name

DATA = views.load_results()
BUF = f"{LIB}__buf_1"


@pytest.mark.parametrize("corner", charact.CORNERS)
def test_committed_leakage_is_settled_and_the_worst_state(corner):
    """For every cell and DC state: at the gmin it was read at, a tenfold lower gmin moves
    it by less than 1 %, or it is a named bound (a state whose ladder ended, by a solver
    jump, before it settled: idle at ff_n40C, fW) far below the cell's value. The cell's
    value is its most leaking state's, a hold state, and settled."""
    for n, d in DATA[corner]["cells"].items():
        lad = d["leakage_ladder"]
        assert set(lad) - {"gmin"} == {s for s, _, _ in charact.leak_states(CELLS[n])}
        for s, v in d["leakage_states"].items():
            i = lad["gmin"].index(d["leakage_gmins"][s])
            assert lad[s][i] == v
            if s in d["leakage_bound"]:
                assert v < d["leakage"] / 100, (n, s, v)
                continue
            assert abs(v - lad[s][i + 1]) <= charact.GMIN_SETTLED * abs(lad[s][i + 1]), (n, s)
        assert d["leakage"] == max(d["leakage_states"].values()) > 0, n
        assert d["leakage_state"].startswith("hold") and \
            d["leakage_state"] not in d["leakage_bound"], (n, d["leakage_state"])


def test_default_gmin_was_mostly_gmin_in_idle():
    """What the old Liberty reported (idle, VPWR only, default gmin) is the conductance's
    current: at tt the idle value at gmin 1e-12 is over 100x the settled one."""
    for n, d in DATA["tt_025C_1v80"]["cells"].items():
        idle = d["leakage_ladder"]["idle"]
        assert idle[0] > 100 * d["leakage_states"]["idle"], (n, idle[0])


def test_settle_rule_fails_just_past_one_percent():
    """Relative to the value at the lower gmin: 0.99 % either side settles, 1.01 % does not."""
    lad = [1e-12, 1e-13, 1e-14]
    for a in (1.0099, 0.9901):
        assert charact.settled(lad, [a, 1.0, 1.0]) == 0
    for a in (1.0101, 0.9899):
        assert charact.settled(lad, [a, 1.0, 1.0]) == 1
    assert charact.settled(lad, [1.0, 1.2, 1.5]) is None


def test_a_rise_down_the_ladder_ends_it():
    """Lowering gmin only takes current away: a rise past 1 % is another operating point
    and ends the ladder there; 0.99 % does not; a rung with no valid point is passed over."""
    assert charact.valid_rungs([3.0, 2.0, 2.0198, 2.0]) == 4
    assert charact.valid_rungs([3.0, 2.0, 2.0202, 2.0]) == 2
    assert charact.valid_rungs([3.0, None, 2.0, 1.99]) == 4
    assert charact.valid_rungs([1e-11, 1e-12, 1e-13, 1.4e-7, 1.4e-7]) == 3


@pytest.mark.parametrize("corner", charact.CORNERS)
def test_liberty_leakage_equals_the_data(corner):
    lib = Liberty.read(views.VIEWS / "lib" / f"{lib_name(corner)}.lib")
    assert lib.attrs["leakage_power_unit"] == "1pW"
    for n, d in DATA[corner]["cells"].items():
        got = float(lib.cell(n)["cell_leakage_power"])
        assert got == pytest.approx(d["leakage"] * 1e12, abs=1e-4), n


@pytest.mark.spice
@pytest.mark.magic
@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_leakage_resimulates(corner, views_cache, tmp_path):
    """buf_1 rebuilt and its leakage ladder run again: the same value and state."""
    net = views_cache(BUF) / f"{BUF}.pex.spice"
    r = charact.leakage(CELLS[BUF], corner, net, tmp_path)
    d = DATA[corner]["cells"][BUF]
    assert r["leakage_state"] == d["leakage_state"]
    assert r["leakage"] == pytest.approx(d["leakage"], rel=0.01)
    assert r["leakage_gmin"] == d["leakage_gmin"]
