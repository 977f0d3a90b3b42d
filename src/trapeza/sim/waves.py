# SPDX-License-Identifier: Apache-2.0
"""Waveforms ngspice writes with `wrdata` (one time column, `set wr_singlescale`), read back
with interpolation, extremes, crossings and integrals."""
from __future__ import annotations

import bisect
from pathlib import Path

from .. import TrapezaError


class Wave:
    """Columns of one wrdata file (single time scale)."""

    def __init__(self, path: Path, vectors: list[str]):
        lines = path.read_text().splitlines()
        rows = [ln.split() for ln in lines[1:] if ln.strip()]
        self.t = [float(r[0]) for r in rows]
        if len(rows[0]) != len(vectors) + 1:
            raise TrapezaError(f"{path}: {len(rows[0]) - 1} columns for {len(vectors)} vectors")
        self.col = {v.lower(): [float(r[i + 1]) for r in rows] for i, v in enumerate(vectors)}

    def v(self, name: str) -> list[float]:
        return self.col[name.lower()]

    def _idx(self, t0: float, t1: float) -> tuple[int, int]:
        return bisect.bisect_left(self.t, t0), bisect.bisect_right(self.t, t1)

    def at(self, name: str, t: float) -> float:
        y, i = self.v(name), bisect.bisect_left(self.t, t)
        i = min(max(i, 1), len(self.t) - 1)
        t0, t1 = self.t[i - 1], self.t[i]
        return y[i - 1] + (y[i] - y[i - 1]) * (t - t0) / (t1 - t0)

    def extreme(self, name: str, t0: float, t1: float) -> tuple[float, float]:
        i0, i1 = self._idx(t0, t1)
        seg = self.v(name)[i0:i1] + [self.at(name, t0), self.at(name, t1)]
        return min(seg), max(seg)

    def cross(self, name: str, level: float, t0: float, t1: float, rising: bool = True):
        """First time in [t0, t1] the vector crosses `level` in the given direction."""
        y = self.v(name)
        i0, i1 = self._idx(t0, t1)
        for i in range(max(i0, 1), min(i1 + 1, len(y))):
            a, b = y[i - 1], y[i]
            if (rising and a < level <= b) or (not rising and a > level >= b):
                return self.t[i - 1] + (level - a) * (self.t[i] - self.t[i - 1]) / (b - a)
        return None

    def integral(self, f, t0: float, t1: float) -> float:
        """Trapezoidal integral of f(index) over [t0, t1] (whole samples inside)."""
        i0, i1 = self._idx(t0, t1)
        s = 0.0
        for i in range(i0 + 1, i1):
            s += 0.5 * (f(i) + f(i - 1)) * (self.t[i] - self.t[i - 1])
        return s
