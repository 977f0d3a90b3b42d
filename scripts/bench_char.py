#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Benchmark (not a test): characterization wall time per cell and per corner, for the whole
library at 2 jobs and at all cores. Writes a markdown table to stdout (and --out).

    .venv/bin/python scripts/bench_char.py [--corners tt_025C_1v80 ...] [--cells ...]
"""
from __future__ import annotations

import argparse
import tempfile
import time
from pathlib import Path

from trapeza.library import charact, views


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--corners", nargs="*", default=list(charact.CORNERS))
    ap.add_argument("--cells", nargs="*", default=None)
    ap.add_argument("--jobs", nargs="*", type=int, default=[2, charact.cpu_count()])
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args()
    names = a.cells or charact.logic_cells()
    lines = [f"# Characterization wall time ({len(names)} cells x {len(a.corners)} corners)", ""]
    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)
        t0 = time.time()
        dirs = views.build_cells(sorted(set(names) | {charact.DRIVER}), tmp / "b", 4)
        lines.append(f"cell build (Magic, extraction): {time.time() - t0:.1f} s\n")
        nets = {n: d / f"{n}.pex.spice" for n, d in dirs.items()}
        per_pair = {}
        for jobs in sorted(set(a.jobs)):
            t0 = time.time()
            corner_t = {}
            for c in a.corners:
                tc = time.time()
                res = charact.characterize_library(names, [c], nets, tmp / f"j{jobs}", jobs,
                                                   progress=lambda s: None)
                corner_t[c] = time.time() - tc
                for n, r in res[c].items():
                    per_pair[(n, c, jobs)] = r["sim_seconds"]
            total = time.time() - t0
            lines += [f"## {jobs} jobs: library {total:.1f} s", "",
                      "| corner | wall s |", "|---|---|"]
            lines += [f"| {c} | {t:.1f} |" for c, t in corner_t.items()]
            lines.append("")
        lines += ["## Per cell (s per corner session, at the smallest job count)", "",
                  "| cell | " + " | ".join(a.corners) + " |", "|---|" + "---|" * len(a.corners)]
        j = min(a.jobs)
        for n in names:
            lines.append(f"| {n} | " + " | ".join(f"{per_pair[(n, c, j)]:.1f}"
                                                  for c in a.corners) + " |")
    text = "\n".join(lines) + "\n"
    print(text)
    if a.out:
        a.out.write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
