#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Before/after table of the committed characterization at one corner: per logic cell the
energy per power-clock cycle, the Y delay and the PC pin capacitance at the reference
point (T = 25 ns, 10 fF per rail), from views/trapeza_pfal/char/<corner>.json at a git
revision and in the work tree. Used for docs/extraction.md (issue 14).

    scripts/char_diff.py 0a7d112 [--corner tt_025C_1v80]
"""
import argparse
import json
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def load(rev: str | None, corner: str) -> dict:
    rel = f"views/trapeza_pfal/char/{corner}.json"
    text = (REPO / rel).read_text() if rev is None else subprocess.run(
        ["git", "show", f"{rev}:{rel}"], cwd=REPO, check=True, capture_output=True,
        text=True).stdout
    return json.loads(text)["cells"]


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rev", help="git revision of the 'before' characterization")
    ap.add_argument("--corner", default="tt_025C_1v80")
    a = ap.parse_args()
    old, new = load(a.rev, a.corner), load(None, a.corner)
    print(f"| cell ({a.corner}) | E/cycle fJ before | after | after/before "
          "| Y delay ns before | after | PC cap fF before | after |")
    print("|---|---|---|---|---|---|---|---|")
    for name in new:
        if name not in old:
            continue
        o, n = old[name], new[name]
        e0, e1 = o["ref"]["energy"] * 1e15, n["ref"]["energy"] * 1e15
        d0, d1 = (x["ref"]["delay"]["Y"] * 1e9 for x in (o, n))
        c0, c1 = o["pc_cap"] * 1e15, n["pc_cap"] * 1e15
        print(f"| {name} | {e0:.2f} | {e1:.2f} | {e1 / e0:.3f} | {d0:.3f} | {d1:.3f} "
              f"| {c0:.2f} | {c1:.2f} |")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
