# SPDX-License-Identifier: Apache-2.0
"""Energy per CRC computation (issue 20), the reduced sweep: the routed n = 4 macro's flat
R+C extraction, two ramps at tt in one ngspice session. Every point reads the reference
CRC; one point is measured again by an independent deck (numeric sources, one ramp,
ngspice's own integral) within 5 %; a phase source wired backwards gives a failed point,
never an energy; a halved ramp draws more, as the adiabatic model says."""
import json
import re

import pytest

from trapeza import TrapezaError
from trapeza.cli import main
from trapeza.designs.crc import energy, plan as macro
from trapeza.designs.crc.model import lfsr
from trapeza.sim.decks import corner, deck_head, subckt_ports
from trapeza.tools import ngspice

BITS = [1, 0, 1, 1, 0]
RAMPS_NS = (5.0, 10.0)          # the second is the first doubled
TT = "tt_025C_1v80"


@pytest.fixture(scope="module")
def routed4(routed4_rc, tmp_path_factory):
    """The routed n = 4 macro (conftest): its plan, flat R+C netlist, a folder of ours."""
    pl, lay, _ = routed4_rc
    return pl, lay / "flat" / f"{pl.name}.rc.spice", tmp_path_factory.mktemp("energy")


@pytest.fixture(scope="module")
def swept(routed4):
    pl, net, d = routed4
    rows = energy.sweep(pl, net, BITS, RAMPS_NS, [TT], d / "sweep", jobs=1,
                        progress=lambda s: None)
    return energy.with_model(pl, net.parents[1], rows, d / "sweep")


@pytest.mark.spice
@pytest.mark.magic
def test_every_point_reads_the_reference_crc(swept):
    want = f"{lfsr(4, 0x7, 0x0, BITS):#x}"
    assert [r["tr_ns"] for r in swept] == list(RAMPS_NS)
    for r in swept:
        assert r["ok"] and r["crc"] == r["reference"] == want, r
        assert r["fJ_per_computation"] == pytest.approx(r["fJ_per_bit"] * len(BITS))
        assert r["fJ_per_computation"] == pytest.approx(sum(r["fJ_per_source"].values()))
        assert r["fJ_per_bit"] > 0


@pytest.mark.spice
@pytest.mark.magic
@pytest.mark.damage("a ramp halved: the energy per bit rises, as the model's does")
def test_a_halved_ramp_draws_more_as_the_model_says(swept):
    e = {r["tr_ns"]: r["fJ_per_bit"] for r in swept}
    m = {r["tr_ns"]: r["model_fJ_per_bit"] for r in swept}
    assert e[RAMPS_NS[0]] > 1.1 * e[RAMPS_NS[1]], e
    assert m[RAMPS_NS[0]] > m[RAMPS_NS[1]] > 0, m
    # the model is an estimate, compared, not passed: within a factor of 3 of the measurement
    for t in RAMPS_NS:
        assert 1 / 3 < m[t] / e[t] < 3, (t, e, m)


def _independent_energy(pl, net, T: float, workdir) -> float:
    """Own deck (numeric PWL at one ramp, one transient) and ngspice's own integral of the
    four phases' and VPWR's power over the message's cycles, in J."""
    c = corner(TT)
    st = macro.Stimulus(BITS)
    ports = subckt_ports(net, pl.name)
    lines = deck_head("independent energy bench", c, net, ports)
    lines += macro.sources(pl, st, T, c.vdd)
    lines.append(f"Xm {' '.join(ports)} {pl.name}")
    lines += [f"Cl_{r} {r} 0 10f" for n in pl.outputs for r in pl.rails(n)]
    t0, t1 = 4 * (macro.LEAD + st.reset_cycles) * T, 4 * (macro.LEAD + st.cycles) * T
    power = " + ".join(f"v({n})*i({s})" for n, s in
                       [(f"PC{k}", f"VPC{k}") for k in range(4)] + [("VPWR", "VVPWR")])
    lines += [".control", f"tran {T / 100:g} {4 * (st.cycles + macro.LEAD + 1) * T:g}",
              f"let p = -({power})", f"meas tran etot INTEG p from={t0:g} to={t1:g}",
              "print etot", "quit", ".endc", ".end"]
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "independent.spice"
    deck.write_text("\n".join(lines) + "\n")
    m = re.search(r"^etot\s*=\s*(\S+)", ngspice(deck), re.M)
    assert m, "ngspice printed no etot"
    return float(m.group(1))


@pytest.mark.spice
@pytest.mark.magic
def test_one_point_equals_an_independent_bench(routed4, swept, tmp_path):
    pl, net, _ = routed4
    T = RAMPS_NS[1] * 1e-9
    e = _independent_energy(pl, net, T, tmp_path)
    got = next(r for r in swept if r["tr_ns"] == RAMPS_NS[1])["fJ_per_computation"]
    assert got == pytest.approx(e * 1e15, rel=0.05)


@pytest.mark.spice
@pytest.mark.magic
@pytest.mark.damage("a phase source wired with its sign reversed: a failed point, no energy")
def test_a_reversed_phase_source_is_a_failed_point(routed4, tmp_path, monkeypatch):
    pl, net, _ = routed4
    good = energy.sweep_deck

    def reversed_pc1(*a, **k):
        text = good(*a, **k)
        assert "\nVPC1 PC1 0 " in text
        return text.replace("\nVPC1 PC1 0 ", "\nVPC1 0 PC1 ")
    monkeypatch.setattr(energy, "sweep_deck", reversed_pc1)
    rows = energy.run_corner(pl, net, TT, macro.Stimulus(BITS), [RAMPS_NS[1]], tmp_path)
    assert len(rows) == 1 and not rows[0]["ok"] and "fJ_per_bit" not in rows[0], rows


@pytest.mark.parametrize("args,what", [
    (["--message-bits", "10x1"], "--message-bits"),
    (["--ramp-ns", "5,a"], "--ramp-ns"),
    (["--ramp-ns", "0"], "--ramp-ns"),
    (["--corner", "xx_025C_1v80"], "xx_025C_1v80"),
    (["--width", "4", "--poly", "0x7", "--init", "0x0"], "give --message-bits"),
    (["--width", "4", "--poly", "0x7", "--init", "0x0", "--message-bits", "101"],
     "no R+C extraction")])
def test_bad_input_is_one_line_naming_it(args, what, tmp_path, capsys):
    assert main(["energy", "--out", str(tmp_path), *args]) != 0
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1 and what in err, err
    assert not any(tmp_path.iterdir())


def test_the_default_message_is_a_16_bit_case():
    pl = macro.plan(16, 0x1021, 0x6363)
    bits = energy.default_message(pl)
    case = next(c for c in json.loads(energy.CASES.read_text())["cases"] if c["bits"] == bits
                and c["width"] == 16 and c["poly"] == "0x1021" and c["init"] == "0x6363")
    assert len(bits) == 16 and lfsr(16, 0x1021, 0x6363, [int(b) for b in bits]) == \
        int(case["crc"], 16)
    with pytest.raises(TrapezaError, match="give --message-bits"):
        energy.default_message(macro.plan(4, 0x7, 0x0))


def test_the_report_says_fail_for_a_failed_point_and_gives_no_energy(tmp_path):
    pl = macro.plan(4, 0x7, 0x0)
    ok = {"corner": TT, "tr_ns": 10.0, "vdd": 1.8, "ok": True, "crc": "0x3", "reference": "0x3",
          "fJ_per_bit": 100.0, "fJ_per_computation": 500.0, "model_fJ_per_bit": 80.0,
          "model_residue_fJ": 30.0, "sweep": "ramp"}
    bad = {"corner": "ss_100C_1v60", "tr_ns": 10.0, "vdd": 1.6, "ok": False, "crc": "0x2",
           "reference": "0x3", "sweep": "ramp"}
    low = {**bad, "corner": TT, "vdd": 1.0, "sweep": "vdd", "tr_ns": 25.0}
    energy.write_doc(pl, BITS, [ok, bad, low], tmp_path)
    md = (tmp_path / "energy.md").read_text()
    assert "| 10 | 25 | 100.0 / 0.500 | FAIL (CRC 0x2) | - |" in md
    assert "| 1 | - | - | 0x2 FAIL, reference 0x3 |" in md
    assert "100 / 80 (0.80x)" in md
    assert (tmp_path / "energy.png").stat().st_size > 1000
    data = json.loads((tmp_path / "energy.json").read_text())
    assert data["rows"][1]["ok"] is False and "fJ_per_bit" not in data["rows"][1]
    assert (tmp_path / "energy.csv").read_text().splitlines()[2].startswith("ramp,ss_100C_1v60,10,1.6,False,0x2,0x3,,")
    assert not list(tmp_path.glob("*.partial*"))
