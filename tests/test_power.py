# SPDX-License-Identifier: Apache-2.0
"""Power from the cell Liberty in OpenSTA against transistor level (issue 32).

A four-phase chain of library cells (tests/power_bench.py: buf_1, inv_1, buf_1, xor2_1,
buf_1, the last rails loaded with 10 fF) runs a message holding every input history
(pb.message) in our own ngspice deck on the cells' extracted R+C netlists, each instance on its own PC and VPWR sources; and
in OpenSTA on the committed tt Liberty with four clocks pc0..pc3 (period 4 T, T = 25 ns as
clock transition). Per instance driven by library cells, OpenSTA's internal + switching +
leakage power times 4 T is the simulated energy per cycle within 10 %: the energy into the
instance through all its pins (supplies, inputs, less what its outputs deliver), which is
what it dissipates and what the Liberty books (the output tables: what the cell draws from
its supplies with a capacitor load; the input tables: what its inputs give back to their
driver). The instances' supplies alone differ by that return (printed beside). Copies of the
Liberty with every internal_power value x1000 (the fJ-as-pJ error of issue 32) and x0.5 fail.

Activity: OpenSTA 3.1 drops `set_power_activity -pins` on a PFAL output rail (the pin is
annotated but only pins its activity search reaches get an activity, and a PFAL output is
reached only through its rising_edge arc from PC, which that search does not cross): the
report then has no switching power and no output internal power (checked below). So the rails get
`-global` activity, one transition per rail per cycle: the two rails of a pair make two
transitions per cycle together, whatever the data, which is what the Liberty assumes."""
from __future__ import annotations

import pytest

import power_bench as pb
from trapeza.library import views
from trapeza.formats.liberty import lib_name

CORNER = "tt_025C_1v80"
LIB_TT = views.VIEWS / "lib" / f"{lib_name(CORNER)}.lib"
TOL = 0.10
FJ = 1e15
MSG = pb.message()
COMPARED = [i for i in pb.CHAIN if i.compared]


@pytest.fixture(scope="module")
def bench(views_cache, tmp_path_factory):
    nets = {c: views_cache(c) / f"{c}.pex.spice" for c in pb.CELLS_USED}
    return pb.run_bench(nets, CORNER, MSG, tmp_path_factory.mktemp("power_chain"))


def errors(bench: dict, sta: dict) -> dict[str, float]:
    """OpenSTA energy per cycle over the simulated one, less 1, per compared instance."""
    return {i.name: sta[i.name]["total"] * 4 * pb.T / bench["energy"][i.name] - 1
            for i in COMPARED}


def table(title: str, bench: dict, sta: dict) -> list[str]:
    out = [f"{title}: energy per cycle (fJ), bench (supplies alone) vs OpenSTA internal / "
           "switching / leakage"]
    for i in pb.CHAIN:
        s, e = sta[i.name], bench["energy"][i.name]
        w = {k: v * 4 * pb.T * FJ for k, v in s.items()}
        out.append(f"  {i.name} {i.cell.split('__')[1]:<7} bench {e * FJ:8.3f} "
                   f"({bench['supply'][i.name] * FJ:6.3f})   "
                   f"sta {w['internal']:9.3f} {w['switching']:8.3f} {w['leakage']:8.5f} "
                   f"= {w['total']:9.3f}   ratio {w['total'] / (e * FJ):7.3f}"
                   + ("" if i.compared else "   (ideal inputs: not compared)"))
    eb = sum(bench["energy"][i.name] for i in COMPARED) * FJ
    es = sum(sta[i.name]["total"] for i in COMPARED) * 4 * pb.T * FJ
    out.append(f"  compared instances together: bench {eb:.3f}, OpenSTA {es:.3f}, "
               f"ratio {es / eb:.3f}")
    return out


def test_message_pulses_both_rails_of_every_net():
    vals = pb.net_values(MSG)
    for net, bits in vals.items():
        cyc = [bits[m] for m in pb.counted()]
        assert 0 < sum(cyc) < len(cyc), (net, cyc)
    seq = list(zip(*(MSG[s] for s in pb.SOURCES)))
    assert len(set(zip(seq, seq[1:]))) == 16          # every (a, b) history once


@pytest.mark.magic
@pytest.mark.spice
def test_chain_computes_the_message_with_the_stated_swing(bench):
    want = pb.net_values(MSG)[pb.CHAIN[-1].out]
    v = bench["vdd"]
    for m, (y, y_n) in bench["hold"].items():
        hi, lo = (y, y_n) if want[m] else (y_n, y)
        assert hi >= 0.9 * v and lo <= 0.1 * v, (m, want[m], y, y_n)


@pytest.mark.magic
@pytest.mark.spice
def test_opensta_power_per_instance_within_10_percent(bench, tmp_path, capsys):
    sta = pb.run_sta(LIB_TT, MSG, tmp_path)
    err = errors(bench, sta)
    with capsys.disabled():
        print("\n" + "\n".join(table(f"{LIB_TT.name}", bench, sta)))
    bad = {n: f"{e:+.1%}" for n, e in err.items() if abs(e) > TOL}
    assert not bad, f"OpenSTA vs ngspice energy per cycle off by more than 10 %: {bad}"


@pytest.mark.magic
@pytest.mark.spice
@pytest.mark.parametrize("k", [pytest.param(1000.0, marks=pytest.mark.damage(
                             "cell Liberty internal_power x1000 (OpenSTA vs ngspice)")),
                               pytest.param(0.5, marks=pytest.mark.damage(
                             "cell Liberty internal_power x0.5 (OpenSTA vs ngspice)"))])
def test_damaged_internal_power_fails_the_comparison(bench, tmp_path, k, capsys):
    """The comparison that passes on the committed Liberty fails on the damaged copy: some
    compared instance is off by more than 10 %. (Not every one need be: xor2_1's output
    and input tables nearly cancel, so halving them moves it little.)"""
    good = errors(bench, pb.run_sta(LIB_TT, MSG, tmp_path / "good"))
    assert all(abs(e) <= TOL for e in good.values()), good
    lib = tmp_path / f"x{k:g}.lib"
    lib.write_text(pb.scale_internal_power(LIB_TT.read_text(), k))
    sta = pb.run_sta(lib, MSG, tmp_path / "bad")
    err = errors(bench, sta)
    with capsys.disabled():
        print("\n" + "\n".join(table(f"internal_power x{k:g}", bench, sta)))
    assert any(abs(e) > TOL for e in err.values()), {n: f"{e:+.1%}" for n, e in err.items()}


def test_opensta_drops_pin_activities_on_pfal_outputs(tmp_path):
    """Why the comparison uses -global: with each rail's own density set by -pins, OpenSTA
    reports no switching power for any PFAL instance (its output rails get no activity;
    only the input pins' tables and the leakage are counted). If a
    new OpenSTA applies them, this fails: then compare with the per-rail densities."""
    per_pin = pb.run_sta(LIB_TT, MSG, tmp_path / "pins", per_pin=True)
    glob = pb.run_sta(LIB_TT, MSG, tmp_path / "global")
    for i in pb.CHAIN:
        assert per_pin[i.name]["switching"] == 0, i.name   # no output activity at all
        assert glob[i.name]["switching"] > 0 and glob[i.name]["internal"] != 0, i.name
        assert per_pin[i.name]["leakage"] == pytest.approx(glob[i.name]["leakage"])
