# SPDX-License-Identifier: Apache-2.0
"""Each capacitance counted once (issue 14): every cell's R+C netlist against the C-only
extraction of the same layout, net by net, and the joining step on small hand-written
netlists. The routed macros are checked in test_macro.py."""
from pathlib import Path

import pytest

from conftest import assert_capacitance_counted_once
from trapeza import TrapezaError
from trapeza.formats import parasitics
from trapeza.library.cells import CELLS
from trapeza.library.sizing import DEFAULT_SIZING, load_sizing
from trapeza.tech.rules import default_rules

# the cells that get an R+C netlist (build.build_cell: those with devices)
_S = load_sizing(DEFAULT_SIZING, default_rules())
WITH_DEVICES = [n for n, s in CELLS.items() if s.schematic(_S).devices]


@pytest.mark.magic
@pytest.mark.parametrize("name", WITH_DEVICES)
@pytest.mark.damage("a cell's R+C netlist as Magic writes it (coupling twice), one net's C "
                    "x1.03 and x0.97 (per-net check)")
def test_cell_rc_netlist_counts_each_capacitance_once(name, views_cache):
    d = views_cache(name)
    assert_capacitance_counted_once(d, name, rc="pex")
    # the netlist the benches read is the joined one, and it still carries extresist's R
    rc = parasitics.top(d / f"{name}.pex.spice", name)
    assert rc.res and len(parasitics.net_of(rc)) > len(parasitics.net_totals(rc))


RAW = """* two nets, Y split by extresist into three nodes
.subckt t A Y VSS
X0 Y.t0 A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
R0 Y Y.n0 10
R1 Y.n0 Y.t0 20
C0 A Y 0.1f
C1 Y VSS 0.4f
C2 Y.n0 VSS 0.2f
C3 Y.t0 VSS 0.2f
C4 A VSS 0.3f
.ends
"""
CONLY = """.subckt t A Y VSS
X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
C0 A Y 0.1f
C1 Y VSS 0.4f
C2 A VSS 0.15f
.ends
"""


def test_merge_keeps_the_resistors_and_spreads_each_capacitance_once():
    raw, c = parasitics.top(RAW), parasitics.top(CONLY)
    assert parasitics.net_totals(raw) == pytest.approx({"A": 0.4, "Y": 0.9, "VSS": 1.1})
    m = parasitics.merge(raw, c)
    assert m.res == raw.res and m.lines == raw.lines
    assert parasitics.net_totals(m) == pytest.approx({"A": 0.25, "Y": 0.5, "VSS": 0.55})
    # Y's 0.4 fF to VSS spread as extresist spread its 0.8 fF: 0.2 / 0.1 / 0.1
    to_vss = {(set((a, b)) - {"VSS"}).pop(): v for a, b, v in m.caps
              if "VSS" in (a, b) and "A" not in (a, b)}
    assert to_vss == pytest.approx({"Y": 0.2, "Y.n0": 0.1, "Y.t0": 0.1})
    assert parasitics.compare(m, c) == []
    bad = parasitics.compare(raw, c)
    assert [b.split(":")[0] for b in bad] == ["VSS", "Y", "A"]   # worst first


def test_a_node_cut_from_its_net_is_refused():
    """The floating ground: device nodes joined by resistors to each other but not to
    their net's own node, beside that node (split net)."""
    cut = RAW.replace("R0 Y Y.n0 10\n", "")
    with pytest.raises(TrapezaError, match="net Y is split"):
        parasitics.net_of(parasitics.top(cut))
    joined = RAW.replace("R1 Y.n0 Y.t0 20", "R1 Y.n0 A 20")
    with pytest.raises(TrapezaError, match="joins nets"):
        parasitics.net_of(parasitics.top(joined))


def test_nets_must_agree_between_the_two_extractions():
    other = CONLY.replace("C2 A VSS", "C2 B VSS")
    with pytest.raises(TrapezaError, match="C-only extraction has nets the R\\+C netlist lacks"):
        parasitics.merge(parasitics.top(RAW), parasitics.top(other))
    with pytest.raises(TrapezaError, match="capacitance '0.1q' is not a number"):
        parasitics.top(RAW.replace("0.1f", "0.1q"))
    with pytest.raises(TrapezaError, match="resistance '1.0.0' is not a number"):
        parasitics.top(RAW.replace("Y.n0 10", "Y.n0 1.0.0"))
    assert parasitics.top(RAW.replace("Y.n0 10", "Y.n0 0.01k")).res[0][2] == pytest.approx(10)


# ------------------------------------------------- a netlist's fingerprint (the tables' netlist)

JITTER = Path(__file__).parent / "cases" / "jitter"        # one cell built twice by Magic: values moved in the 5th digit


def _scaled(text: str, kind: str, node: str, factor: float) -> str:
    """The netlist with every R (C) of one net (touching one node) times factor."""
    out = []
    for ln in text.splitlines():
        t = ln.split()
        if t and t[0][0] == kind and (node in t[1:3] if kind == "C" else
                                      any(x == node or x.startswith(node + ".") for x in t[1:3])):
            unit = "f" if t[3].endswith("f") else ""
            ln = " ".join(t[:3] + [f"{float(t[3].rstrip('f')) * factor:.9g}{unit}"])
        out.append(ln)
    return "\n".join(out) + "\n"


def test_two_builds_of_one_cell_have_one_fingerprint():
    """Magic's two runs of one layout write different values (the CI failure of stop 33 hashed
    them exactly); their fingerprints agree, so committed tables are not called stale."""
    a, b = (JITTER / f"xnor2_1.run_{k}.pex.spice" for k in "ab")
    assert parasitics.top(a).caps != parasitics.top(b).caps
    assert parasitics.differences(parasitics.fingerprint(a), parasitics.fingerprint(b)) == []


def _moved_by(kind: str, node: str, step: float) -> list[str]:
    """Differences after one net's R (kind R) or one node's C (kind C) moved by step times
    the fingerprint's limit (relative tolerance and floor) on it."""
    text = (JITTER / "xnor2_1.run_a.pex.spice").read_text()
    ref = parasitics.fingerprint(text)
    key, floor = {"R": ("R_ohm", parasitics.ABS_OHM), "C": ("C_fF", parasitics.ABS_FF)}[kind]
    factor = 1 + step * (parasitics.FINGERPRINT_REL + floor / ref[key][node])
    return parasitics.differences(parasitics.fingerprint(_scaled(text, kind, node, factor)), ref)


NET_AND_NODE = [("R", "Y"), ("C", "B_N")]


@pytest.mark.parametrize("kind,node", NET_AND_NODE)
@pytest.mark.parametrize("step", [1.1, -1.1])
@pytest.mark.damage("one net's R, one node's C of a cell's netlist 1.1x its limit past the "
                    "tables' netlist, each way (fingerprint)")
def test_a_value_just_past_the_tolerance_changes_the_fingerprint(kind, node, step):
    assert _moved_by(kind, node, step)


@pytest.mark.parametrize("kind,node", NET_AND_NODE)
@pytest.mark.parametrize("step", [0.9, -0.9])
def test_a_value_just_inside_the_tolerance_keeps_the_fingerprint(kind, node, step):
    assert _moved_by(kind, node, step) == []


@pytest.mark.parametrize("old,new", [
    ("X2 Y.t2 A.t1 a_362_80.t0 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.0651 pd=0.73 as=0.0798 "
     "ps=0.8 w=0.42", "X2 Y.t2 A.t1 a_362_80.t0 VNB.t1 sky130_fd_pr__nfet_01v8 ad=0.0651 "
     "pd=0.73 as=0.0798 ps=0.8 w=0.43"),
    ("C50 B_N VPWR", "C50 B_N VGND")])
def test_a_device_or_capacitor_moved_changes_the_topology(old, new):
    text = (JITTER / "xnor2_1.run_a.pex.spice").read_text()
    assert old in text
    moved = text.replace(old, new)
    diff = parasitics.differences(parasitics.fingerprint(moved), parasitics.fingerprint(text))
    assert diff and diff[0].startswith("topology"), diff
