#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Benchmark (not a test): the whole test suite per CI stage (test module) at 2 jobs and at
all cores. Prints a markdown table of each stage's checks, summed test time and wall span.

    .venv/bin/python scripts/bench_ci.py [--jobs 2 8] [--out report.md]
"""
from __future__ import annotations

import argparse
import json
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--jobs", nargs="*", type=int, default=[2, os.cpu_count() or 2])
    ap.add_argument("--out", type=Path, default=None)
    a = ap.parse_args()
    lines = ["# CI stages", ""]
    for j in a.jobs:
        t0 = time.time()
        rc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-n", str(j)], cwd=ROOT).returncode
        wall = time.time() - t0
        data = json.loads((ROOT / "build" / "ci_stages.json").read_text())
        lines += [f"## {j} jobs: wall {wall:.0f} s, exit {rc}", "",
                  "| stage | passed | failed | skipped | xfailed | test s | wall s |",
                  "|---|---|---|---|---|---|---|"]
        for name, s in sorted(data["stages"].items(), key=lambda kv: kv[1]["t0"]):
            lines.append(f"| {name} | {s['passed']} | {s['failed']} | {s['skipped']} | "
                         f"{s['xfailed']} | {s['sum_s']:.1f} | {s['t1'] - s['t0']:.1f} |")
        lines += ["", "Damaged copies: " + ", ".join(
            f"{w} ({v})" for w, v in sorted(data["damage"].values())), ""]
    text = "\n".join(lines)
    print(text)
    if a.out:
        a.out.write_text(text + "\n")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
