# SPDX-License-Identifier: Apache-2.0
"""The enable latch (issue 5) and its damaged copies (issue 8), docs/latch.md.

The proof runs the plan's netlist of the cells' Magic-extracted R+C netlists (wires
between cells ideal) in ngspice: write 1, hold 4 cycles while D toggles, write 0, hold 4,
write 1, hold 1 (latch.DEFAULT_STEPS); Q is decoded mid-hold of the feedback buffer's phase
in every cycle and compared with the model."""
import pytest

from trapeza import TrapezaError
from trapeza.designs import latch
from trapeza.designs.crc import plan as macro
from trapeza.library.cells import CELLS
from trapeza.cli import main
from trapeza.formats.cdl import write_cdl

TT = "tt_025C_1v80"
STEPS = latch.DEFAULT_STEPS
WANT = [1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 1, 1]


def _pex(views_cache):
    return lambda c: views_cache(c) / f"{c}.pex.spice"


def _run(pl, views_cache, tmp_path, corner=TT, damage=None):
    net = latch.write_netlist(pl, tmp_path / f"{pl.name}.spice", _pex(views_cache), damage)
    res = latch.simulate(pl, net, STEPS, corner, tmp_path / "sim")
    return latch.check(pl, STEPS, res), res


# ------------------------------------------------------------------ plan and schematic
def test_model_and_default_stimulus():
    assert latch.model(STEPS) == WANT
    # the stimulus really holds while D differs from the stored value
    holds = [(s.d, q) for s, q in zip(STEPS, WANT) if not s.en]
    assert len(holds) == 9 and sum(d != q for d, q in holds) >= 4


@pytest.mark.parametrize("k", range(4))
def test_plan_is_one_gate_per_phase_closing_in_one_cycle(k):
    pl = latch.plan(phase=k)
    assert [(i.cell.split("__")[1], i.phase) for i in pl.insts] == [
        ("mux2_1", k), ("buf_1", (k + 1) % 4), ("buf_1", (k + 2) % 4), ("buf_1", (k + 3) % 4)]
    mux, fb = pl.insts[0], pl.insts[-1]
    assert mux.conns == {"S": "EN", "A": "Q", "B": "D", "Y": "M"}
    assert fb.conns["Y"] == "Q" and pl.outputs == ["Q"] and pl.inputs == ["D", "EN"]
    # each gate reads the gate of the phase before: the loop is a chain of 4
    by_out = {i.conns["Y"]: i for i in pl.insts}
    for i in pl.insts:
        src = by_out[i.conns["A"]]
        assert (src.phase + 1) % 4 == i.phase
    assert latch.undriven(pl) == []
    assert pl.ports() == ["D", "D_N", "EN", "EN_N", "Q", "Q_N", "PC0", "PC1", "PC2", "PC3",
                          "VPWR", "VGND"]


def test_schematic_is_written_from_the_plan(sizing, tmp_path):
    pl = latch.plan()
    cdl = {}
    for c in {i.cell for i in pl.insts}:
        cdl[c] = write_cdl(CELLS[c].schematic(sizing), tmp_path / f"{c}.cdl")
    sch = macro.write_schematic(pl, tmp_path / "latch.sch.spice", lambda c: cdl[c])
    lines = sch.read_text().splitlines()
    assert f".subckt {pl.name} D D_N EN EN_N Q Q_N PC0 PC1 PC2 PC3 VPWR VGND" in lines
    x = {ln.split()[0]: ln.split() for ln in lines if ln.startswith("X")}
    assert set(x) == {"Xl_mux", "Xl_b1", "Xl_b2", "Xl_fb"}
    # mux2_1 CDL port order: A A_N B B_N S S_N PC Y Y_N VPWR VGND VPB VNB
    assert x["Xl_mux"][1:10] == ["Q", "Q_N", "D", "D_N", "EN", "EN_N", "PC0", "M", "M_N"]
    assert x["Xl_fb"][-1] == "trapeza_pfal__buf_1" and "PC3" in x["Xl_fb"]
    assert x["Xl_fb"][1:6] == ["F2", "F2_N", "PC3", "Q", "Q_N"]


def test_bad_latch_input():
    with pytest.raises(TrapezaError, match="latch phase 4"):
        latch.plan(phase=4)
    with pytest.raises(TrapezaError, match="unknown latch damage"):
        latch.plan(damage="nothing")


# ------------------------------------------------------------------ transistor-level proof
@pytest.mark.spice
@pytest.mark.parametrize("k, corner", [(0, TT), (2, TT), (0, "ss_100C_1v60")])
def test_latch_writes_and_holds_in_every_cycle(k, corner, views_cache, tmp_path):
    pl = latch.plan(phase=k)
    r, res = _run(pl, views_cache, tmp_path, corner)
    assert r["expected"] == WANT
    assert r["q"] == WANT, r["failures"]
    assert r["failures"] == []
    vdd = res["vdd"]
    # every gate of the loop is at full swing in its hold, every cycle
    for (cyc, name), (vt, vf) in res["trace"].items():
        assert max(vt, vf) >= 0.95 * vdd and min(vt, vf) <= 0.05 * vdd, (cyc, name, vt, vf)
    assert r["worst_margin_v"] >= 0.9 * vdd


@pytest.mark.spice
@pytest.mark.damage("latch feedback rails crossed: value lost in hold (ngspice)")
def test_crossed_feedback_loses_the_value_in_hold(views_cache, tmp_path):
    pl = latch.plan(damage="feedback_crossed")
    assert pl.insts[-1].cell == latch.INV
    r, _ = _run(pl, views_cache, tmp_path)
    hold_wrong = [c for c, s in enumerate(STEPS) if not s.en and r["q"][c] != WANT[c]]
    assert r["failures"] and len(hold_wrong) >= 4, r
    # the stored value alternates cycle by cycle
    assert all(a != b for a, b in zip(r["q"], r["q"][1:])), r["q"]


@pytest.mark.spice
@pytest.mark.damage("a cross-coupled gate in the latch's mux cut (ngspice)")
def test_cut_cross_coupled_gate_is_caught(views_cache, tmp_path):
    pl = latch.plan(name="enlatch_xcut")
    r, _ = _run(pl, views_cache, tmp_path, damage="cross_gate_cut")
    cut = (tmp_path / f"{latch.MUX}_xcut.spice").read_text()
    assert cut.count(" XCUT ") == 1
    assert r["failures"], r
    assert [c for c, s in enumerate(STEPS) if not s.en and r["q"][c] != WANT[c]], r


@pytest.mark.damage("latch feedback left open (plan connectivity)")
def test_open_feedback_is_caught_by_the_plan_check():
    pl = latch.plan(damage="feedback_open")
    assert latch.undriven(pl) == ["QCUT"]


@pytest.mark.spice
def test_open_feedback_is_masked_in_simulation(views_cache, tmp_path):
    """Measured, not wished: with the mux's A rails on an undriven net (both near 0 V) the
    PFAL mux re-evaluates from the residual charge of its own outputs (the high rail stays
    near |Vtp| after recovery) and holds the value by itself. ngspice therefore does NOT
    catch an open feedback; the plan's connectivity check does (test above)."""
    pl = latch.plan(damage="feedback_open")
    r, _ = _run(pl, views_cache, tmp_path)
    assert r["q"] == WANT and r["failures"] == []


def test_cli_refuses_missing_cells(tmp_path, capsys):
    assert main(["latch", "--out", str(tmp_path)]) == 2
    err = capsys.readouterr().err
    assert "cells not built" in err and "trapeza_pfal__mux2_1" in err


# ------------------------------------------------------------------ routed layout
@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.netgen
@pytest.mark.spice
@pytest.mark.damage("latch feedback rails crossed in the schematic (LVS)")
def test_routed_latch_is_clean_matches_and_holds(views_cache, tmp_path):
    """The router's layout of the latch: both DRC decks 0, LVS against the plan, and the
    extraction with wire capacitance holds and writes in ngspice; the schematic of the
    crossed-feedback copy must not match the layout."""
    from trapeza.assembly import layout as macro_layout
    from trapeza.tools import netgen
    pl = latch.plan()
    build = None
    for c in sorted({i.cell for i in pl.insts} | {c for c in CELLS if "fill" in c or "tap" in c}):
        build = views_cache(c).parents[2]
    d = tmp_path / "layout"
    rep = macro_layout.build_layout(pl, build, d, pex=True, progress=lambda s: None)
    assert (rep["magic_drc"], rep["klayout_drc"], rep["lvs"]) == (0, 0, "match"), rep
    assert rep["lef_pins"] == sorted(pl.ports())
    res = latch.simulate(pl, d / "flat" / f"{pl.name}.c.spice", STEPS, TT, tmp_path / "sim",
                         probe_gates=False)
    r = latch.check(pl, STEPS, res)
    assert r["q"] == WANT and r["failures"] == []
    bad = latch.plan(damage="feedback_crossed", name=pl.name)
    sch = macro.write_schematic(bad, tmp_path / "bad.sch.spice",
                                lambda c: views_cache(c) / f"{c}.cdl")
    assert not netgen.lvs(d / f"{pl.name}.lvs.spice", sch, pl.name, tmp_path)["match"]
