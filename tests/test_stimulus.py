# SPDX-License-Identifier: Apache-2.0
"""The one trapezoid builder (sim/stimulus.py): phase k of cycle m ramps up at (k + 4 m) T,
holds T, ramps down T; a gated rail is drawn only where its bit is 1; the parametric form
refuses overlapping trapezoids; the start times read back are the ones drawn."""
import pytest

from trapeza import TrapezaError
from trapeza.sim import stimulus

T, VDD = 25e-9, 1.8


def _points(text: str) -> list[tuple[float, float]]:
    v = [float(x) for x in text[len("PWL("):-1].split()]
    return list(zip(v[0::2], v[1::2]))


@pytest.mark.parametrize("phase", range(4))
def test_clock_phase_k_rises_at_k_plus_4m_T(phase):
    text = stimulus.clock(phase, T, VDD, 3)
    assert stimulus.rising_ramps(f"V1 n 0 {text}", VDD) == \
        pytest.approx([(phase + 4 * m) * T for m in range(3)], rel=1e-6)
    pts = _points(text)
    up = [t for (t, v), (_, w) in zip(pts, pts[1:]) if v == VDD and w == VDD]
    assert up == pytest.approx([(phase + 4 * m + 1) * T for m in range(3)], rel=1e-6)


def test_a_gated_rail_is_drawn_only_where_its_bit_is_1():
    text = stimulus.clock(2, T, VDD, 4, [1, 0, 0, 1])
    assert stimulus.rising_ramps(f"V1 n 0 {text}", VDD) == \
        pytest.approx([2 * T, 14 * T], rel=1e-6)
    assert stimulus.clock(2, T, VDD, 2, [0, 0]) == "PWL(0 0)"


def test_parametric_trapezoids_refuse_an_overlap_or_a_start_before_zero():
    assert stimulus.pwl_param(stimulus.starts(1, [0, 1])) == (
        "PWL(0 0 {1*T} 0 {2*T} {VDD} {3*T} {VDD} {4*T} 0 {5*T} 0 {6*T} {VDD} {7*T} {VDD} "
        "{8*T} 0)")
    assert stimulus.pwl_param([0.0, 3.0]).startswith("PWL(0 0 {1*T} {VDD} {2*T} {VDD} {3*T} 0 "
                                                     "{4*T} {VDD}")
    for bad in ([-0.5], [1.0, 3.5]):
        with pytest.raises(TrapezaError, match="starts before"):
            stimulus.pwl_param(bad)


def test_numeric_and_parametric_clocks_draw_the_same_points():
    for phase, gate in ((0, None), (3, [1, 0, 1]), (1, [0, 1, 1])):
        num = _points(stimulus.clock(phase, T, VDD, 3, gate))
        par = stimulus.clock_param(phase, 3, gate)
        par = par.replace("{VDD}", f"{VDD}")
        for k in range(20):
            par = par.replace(f"{{{k}*T}}", f"{k * T:.6g}")
        assert _points(par) == pytest.approx(num, rel=1e-6)


def test_a_line_without_pwl_is_refused():
    with pytest.raises(TrapezaError, match="not a PWL source"):
        stimulus.rising_ramps("V1 n 0 DC 1.8", VDD)
