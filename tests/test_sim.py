# SPDX-License-Identifier: Apache-2.0
"""Transistor-level sanity run on the extracted R+C netlist: with four-phase trapezoidal
power-clocks, each logic cell's dual-rail output follows its function in hold."""
import pytest

from trapeza.library.cells import CELLS
from trapeza.sim.decks import hold_check

pytestmark = pytest.mark.spice
# single-input cells here; the characterization sweep (charact.py) proves every cell
LOGIC = [n for n, s in CELLS.items() if s.kind == "logic" and s.inputs == ["A"]]
SWING = 0.9  # stated swing: high rail >= 0.9 VDD, low rail <= 0.1 VDD in hold


def _func(spec):
    return lambda a: spec.evaluate({"A": a})["Y"]


def check_hold(result):
    vdd = result["vdd"]
    for a, want, y, yn, _, _ in result["samples"]:
        hi, lo = (y, yn) if want else (yn, y)
        if hi < SWING * vdd or lo > (1 - SWING) * vdd:
            return f"A={a}: Y={y:.3f} V, Y_N={yn:.3f} V, want Y={want}"
    return None


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
@pytest.mark.parametrize("name", LOGIC)
def test_output_follows_function_in_hold(name, corner, views_cache, tmp_path):
    net = views_cache(name) / f"{name}.pex.spice"
    r = hold_check(net, name, _func(CELLS[name]), corner, tmp_path)
    assert len(r["samples"]) == 5
    assert check_hold(r) is None, check_hold(r)


def test_check_catches_the_wrong_function(views_cache, tmp_path):
    """The inverter's layout judged as a buffer must fail."""
    name = "trapeza_pfal__inv_1"
    net = views_cache(name) / f"{name}.pex.spice"
    r = hold_check(net, name, _func(CELLS["trapeza_pfal__buf_1"]), "tt_025C_1v80", tmp_path)
    assert check_hold(r) is not None


def restorer_run(net, name, corner_name, workdir, data=(1, 0, 0, 1, 1, 0), T=25e-9,
                 swap=False):
    """Dual-rail A/A_N on phase 0 into the restorer; sample the static Y just before the next
    input's evaluate (a full cycle after the input's hold) and mid-cycle."""
    from string import Template as ST

    from trapeza.sim.decks import BENCHES, corner, subckt_ports
    from trapeza.sim.stimulus import clock
    from trapeza.tools import ngspice, pdk
    c = corner(corner_name)
    n = len(data)
    node = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "A": "a", "A_N": "a_n",
            "Y": "y", "Y_N": "y_n"}
    if swap:   # a damaged hookup: the input rails crossed
        node["A"], node["A_N"] = node["A_N"], node["A"]
    meas = []
    for m in range(n):
        for tag, t in (("late", (4 * m + 3.9) * T), ("mid", (4 * m + 3.0) * T)):
            meas.append(f"meas tran {tag}{m} FIND v(y) AT={t:.6g}")
    meas.append("print " + " ".join(f"late{m} mid{m}" for m in range(n)))
    deck = ST((BENCHES / "pfal_hold.spice.tmpl").read_text()).substitute(
        cell=name, models=pdk() / "libs.tech" / "combined" / "continuous", fet=c.fet,
        netlist=net, temp=c.temp, vdd=c.vdd,
        sources=f"Va a 0 {clock(0, T, c.vdd, n, list(data))}\n"
                f"Va_n a_n 0 {clock(0, T, c.vdd, n, [1 - d for d in data])}",
        ports=" ".join(node[p] for p in subckt_ports(net, name)),
        loads="Cy y 0 10f\nCy_n y_n 0 10f", tstep=f"{T / 100:g}", tstop=f"{4 * n * T:g}",
        measures="\n".join(meas))
    (workdir / "r.spice").write_text(deck)
    out = ngspice(workdir / "r.spice")
    import re
    v = {k: float(x) for k, x in re.findall(r"^((?:late|mid)\d+)\s*=\s*(\S+)", out, re.M)}
    assert len(v) == 2 * n, out[-2000:]
    return [(d, v[f"mid{m}"], v[f"late{m}"]) for m, d in enumerate(data)], c.vdd


def held(rows, vdd):
    return all(((v >= SWING * vdd) if d else (v <= (1 - SWING) * vdd))
               for d, mid, late in rows for v in (mid, late))


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60"])
def test_restorer_holds_a_static_level(corner, views_cache, tmp_path):
    name = "trapeza_pfal__restore_1"
    rows, vdd = restorer_run(views_cache(name) / f"{name}.pex.spice", name, corner, tmp_path)
    assert held(rows, vdd), rows


def test_restorer_check_catches_crossed_inputs(views_cache, tmp_path):
    name = "trapeza_pfal__restore_1"
    rows, vdd = restorer_run(views_cache(name) / f"{name}.pex.spice", name, "tt_025C_1v80",
                             tmp_path, swap=True)
    assert not held(rows, vdd)


def s2a_run(net, name, corner_name, workdir, data=(1, 0, 0, 1, 1, 0), T=25e-9):
    """Static D (VPWR levels, switching in the cell's idle) into the input driver on phase 1;
    sample the dual-rail output mid-hold."""
    import re
    from string import Template as ST

    from trapeza.sim.decks import BENCHES, corner, subckt_ports
    from trapeza.sim.stimulus import clock
    from trapeza.tools import ngspice, pdk
    c = corner(corner_name)
    n = len(data)
    pts = []
    for m, d in enumerate(data):   # D changes 0.2 T into the idle before cycle m evaluates
        t = (4 * m + 0.2) * T
        pts += [(t, pts[-1][1] if pts else 0.0), (t + 0.1e-9, d * c.vdd)]
    pwl = "PWL(0 0 " + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"
    node = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "D": "d", "PC": "pc1",
            "Y": "y", "Y_N": "y_n"}
    meas = [f"meas tran {o}{m} FIND v({o}) AT={(1 + 4 * m + 1.5) * T:.6g}"
            for m in range(n) for o in ("y", "y_n")]
    meas.append("print " + " ".join(f"y{m} y_n{m}" for m in range(n)))
    deck = ST((BENCHES / "pfal_hold.spice.tmpl").read_text()).substitute(
        cell=name, models=pdk() / "libs.tech" / "combined" / "continuous", fet=c.fet,
        netlist=net, temp=c.temp, vdd=c.vdd,
        sources=f"Vd d 0 {pwl}\nVpc1 pc1 0 {clock(1, T, c.vdd, n + 1)}",
        ports=" ".join(node[p] for p in subckt_ports(net, name)),
        loads="Cy y 0 10f\nCy_n y_n 0 10f", tstep=f"{T / 100:g}", tstop=f"{4 * (n + 1) * T:g}",
        measures="\n".join(meas))
    (workdir / "s.spice").write_text(deck)
    out = ngspice(workdir / "s.spice")
    v = {k: float(x) for k, x in re.findall(r"^(y(?:_n)?\d+)\s*=\s*(\S+)", out, re.M)}
    assert len(v) == 2 * n, out[-2000:]
    return [(d, v[f"y{m}"], v[f"y_n{m}"]) for m, d in enumerate(data)], c.vdd


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60", "sf_025C_1v80",
                                    "fs_025C_1v80"])
def test_input_driver_samples_static_level(corner, views_cache, tmp_path):
    name = "trapeza_pfal__s2a_1"
    rows, vdd = s2a_run(views_cache(name) / f"{name}.pex.spice", name, corner, tmp_path)
    for d, y, yn in rows:
        hi, lo = (y, yn) if d else (yn, y)
        assert hi >= SWING * vdd and lo <= (1 - SWING) * vdd, rows


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_100C_1v60", "sf_025C_1v80",
                                    "fs_025C_1v80"])
@pytest.mark.parametrize("name", [n for n, s in CELLS.items() if s.kind == "logic"])
def test_truth_table_in_hold(name, corner, views_cache, tmp_path):
    from trapeza.library.logicsim import truth_check
    bad = truth_check(CELLS[name], views_cache(name) / f"{name}.pex.spice", corner, tmp_path)
    assert bad == []
