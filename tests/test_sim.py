# SPDX-License-Identifier: Apache-2.0
"""Transistor-level sanity run on the extracted R+C netlist: with four-phase trapezoidal
power-clocks, each logic cell's dual-rail output follows its function in hold."""
import pytest

from trapeza.cells import CELLS
from trapeza.sim import hold_check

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
