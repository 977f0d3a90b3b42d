# SPDX-License-Identifier: Apache-2.0
"""Power-clock and dual-rail data stimulus: the four-phase trapezoid (ramp up T, hold T, ramp
down T, idle T) as an ngspice PWL source, the one place a trapezoid is drawn.

A source is a list of trapezoid starts. `pwl` draws them in seconds; `pwl_param` in units
of a deck's `.param T` and `VDD` (charact's benches sweep T with alterparam). Phase k's
trapezoid of cycle m starts at (k + 4 m) T (`starts`); an ideal data rail on phase k is the
same trapezoid drawn only in the cycles where the rail is 1."""
from __future__ import annotations

from collections.abc import Iterable

from .. import TrapezaError

EPS = 1e-15     # time comparisons of starts read back from a PWL's printed numbers (s)


def starts(phase: float, cycles: Iterable[int], shift: float = 0.0) -> list[float]:
    """Trapezoid starts of `phase` in the cycles listed, in units of T, moved by shift."""
    return [phase + 4 * m + shift for m in cycles]


def gated(phase: int, n_cycles: int, gate: list[int] | None = None) -> list[float]:
    """Starts (units of T) of phase's trapezoids over n_cycles, only where gate[m] is 1."""
    return starts(phase, [m for m in range(n_cycles) if gate is None or gate[m]])


def pwl(t0s: Iterable[float], T: float, vdd: float) -> str:
    """Trapezoids starting at t0s (seconds), from 0 V at t = 0."""
    pts = [(0.0, 0.0)]
    for t0 in t0s:
        pts += [(t0, 0.0)] if t0 > pts[-1][0] else []
        pts += [(t0 + T, vdd), (t0 + 2 * T, vdd), (t0 + 3 * T, 0.0)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def clock(phase: int, T: float, vdd: float, n_cycles: int, gate: list[int] | None = None) -> str:
    """PWL of power-clock `phase` over n_cycles (with `gate`, an ideal data rail on it)."""
    return pwl([t * T for t in gated(phase, n_cycles, gate)], T, vdd)


def pwl_param(t0s: Iterable[float]) -> str:
    """Trapezoids starting at t0s (units of the deck's param T; level the param VDD), from
    0 V at t = 0, as `pwl` draws them. None may start before the previous one ends."""
    pts, last = ["0 0"], 0.0
    for t0 in t0s:
        if t0 < last:
            raise TrapezaError(f"pwl: a trapezoid at {t0:g} T starts before the previous one "
                               f"ends (or t = 0) at {last:g} T")
        pts += [f"{{{t0:g}*T}} 0"] if t0 > last else []
        pts += [f"{{{t0 + 1:g}*T}} {{VDD}}", f"{{{t0 + 2:g}*T}} {{VDD}}", f"{{{t0 + 3:g}*T}} 0"]
        last = t0 + 3
    return "PWL(" + " ".join(pts) + ")"


def clock_param(phase: int, n_cycles: int, gate: list[int] | None = None) -> str:
    """`clock` in units of the deck's params T and VDD (for a session that sweeps them)."""
    return pwl_param(gated(phase, n_cycles, gate))


def rising_ramps(line: str, vdd: float) -> list[float]:
    """Start times (s) of the 0 -> VDD segments of a numeric PWL source line."""
    head, sep, rest = line.partition("PWL(")
    if not sep or not rest.rstrip().endswith(")"):
        raise TrapezaError(f"not a PWL source: {line[:60]}")
    v = [float(x) for x in rest.rstrip()[:-1].split()]
    pts = list(zip(v[0::2], v[1::2]))
    return [t0 for (t0, y0), (_, y1) in zip(pts, pts[1:]) if y0 == 0 and y1 == vdd]
