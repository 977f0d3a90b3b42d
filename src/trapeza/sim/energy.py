# SPDX-License-Identifier: Apache-2.0
"""Energy from ngspice waveforms: what a voltage source delivers over a window, and the
session that sweeps a deck's parameter (the ramp T, or VDD) in one ngspice run.

Sign: ngspice's i(Vx) is the current into the source's + node through the source, so a
source that delivers power has i < 0 and the energy it delivers is the integral of
-v(node) * i(Vx). Charge a power-clock takes back (adiabatic recovery) counts negative:
it is credited, so a sum over sources is the net energy the circuit drew."""
from __future__ import annotations

import bisect

from .. import TrapezaError
from .waves import Wave


def integral(w: Wave, f, t0: float, t1: float) -> float:
    """Trapezoidal integral of f(k) (a value at sample k) over exactly [t0, t1]: the whole
    samples inside, plus the two end pieces to values interpolated at t0 and t1."""
    t = w.t
    if not t[0] <= t0 < t1 <= t[-1]:
        raise TrapezaError(f"energy window {t0:.4g}..{t1:.4g} s is outside the waveform "
                           f"({t[0]:.4g}..{t[-1]:.4g} s)")
    i0, i1 = bisect.bisect_right(t, t0), bisect.bisect_left(t, t1)   # t[i0-1] <= t0 < t[i0]

    def at(x: float, k: int) -> float:     # f interpolated at x in [t[k-1], t[k]]
        a, b = f(k - 1), f(k)
        return a + (b - a) * (x - t[k - 1]) / (t[k] - t[k - 1])
    if i0 > i1 - 1:                        # no sample strictly inside
        return 0.5 * (at(t0, i0) + at(t1, i0)) * (t1 - t0)
    s = 0.5 * (at(t0, i0) + f(i0)) * (t[i0] - t0)
    for k in range(i0 + 1, i1):
        s += 0.5 * (f(k) + f(k - 1)) * (t[k] - t[k - 1])
    return s + 0.5 * (f(i1 - 1) + at(t1, i1)) * (t1 - t[i1 - 1])


def delivered(w: Wave, node: str, source: str, t0: float, t1: float) -> float:
    """Energy (J) the voltage source `source` (on `node`) delivers over [t0, t1]."""
    v, i = w.v(f"v({node})"), w.v(f"i({source})")
    return integral(w, lambda k: -v[k] * i[k], t0, t1)


def sweep_control(param: str, values: list[str], tstop: str, tstep: str,
                  vectors: list[str], prefix: str) -> list[str]:
    """The .control block of a session that sets `param` to each value in turn (alterparam,
    reset), runs a transient to `tstop` with step and maximum step `tstep` (expressions in
    $v, the value), and writes <prefix><value> (wrdata) with `vectors`. One session keeps
    the netlist parsed once for the whole sweep."""
    return [".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames",
            "option numdgt=7",
            f"foreach v {' '.join(values)}",
            f"  alterparam {param}=$v",
            "  reset",
            f"  let tstop = {tstop}",
            f"  let tstep = {tstep}",
            "  tran $&tstep $&tstop 0 $&tstep",
            f"  wrdata {prefix}$v {' '.join(vectors)}",
            "  echo TRAPEZA_POINT $v",
            "  rusage time tranpoints traniter",
            "  destroy all",
            "end", "quit", ".endc", ".end"]


def sweep_stats(out: str) -> dict[str, dict]:
    """What ngspice printed after each point of sweep_control's session: {value: {'seconds':
    analysis time, 'timepoints', 'iterations'}} (the benchmark's figures)."""
    stats: dict[str, dict] = {}
    cur = None
    for ln in out.splitlines():
        if ln.startswith("TRAPEZA_POINT "):
            cur = stats.setdefault(ln.split()[1], {})
        elif cur is not None and "=" in ln:
            key, _, val = ln.partition("=")
            name = {"Total analysis time (seconds)": "seconds",
                    "Transient timepoints": "timepoints",
                    "Transient iterations": "iterations"}.get(key.strip())
            if name and name not in cur:
                cur[name] = float(val.split()[0])
    return stats
