#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Before/after tables of issue 32 (energy, leakage, input histories) for docs/views.md,
from views/trapeza_pfal/char/<corner>.json at a git revision and in the work tree:

  leakage    per cell and corner: the old value (VPWR at t = 0 of the transient, all
             power-clocks at 0, default gmin) and the new one (most leaking DC state at a
             settled gmin), with the new idle value beside it;
  histories  per cell at each corner: the largest ratio new/old over every cell_rise and
             rise_transition entry, and where it is;
  energy     per cell at tt, reference point: mean energy before and after, the spread over
             the histories, the ideal-input ratio.

    scripts/issue32_diff.py 2ca5c91 [leakage|histories|energy]
"""
import argparse

from char_diff import load   # the same reader: char JSON at a revision or in the work tree
from trapeza.library.charact import CORNERS


def leakage(rev: str) -> None:
    print("| cell | " + " | ".join(f"{c[:2]} before pW | after pW" for c in CORNERS)
          + " | idle after, tt (fW) |")
    print("|---|" + "---|---|" * len(CORNERS) + "---|")
    old = {c: load(rev, c) for c in CORNERS}
    new = {c: load(None, c) for c in CORNERS}
    for n in new[CORNERS[0]]:
        row = [f"{old[c][n]['leakage'] * 1e12:.2f} | {new[c][n]['leakage'] * 1e12:.1f}"
               for c in CORNERS]
        idle = new[CORNERS[0]][n]["leakage_states"]["idle"] * 1e15
        print(f"| {n} | " + " | ".join(row) + f" | {idle:.2f} |")


def histories(rev: str) -> None:
    print("| cell | " + " | ".join(f"{c[:2]}: max new/old" for c in CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    old = {c: load(rev, c) for c in CORNERS}
    new = {c: load(None, c) for c in CORNERS}
    for n in new[CORNERS[0]]:
        cells = []
        for c in CORNERS:
            o, w = old[c][n], new[c][n]
            best = (0.0, "")
            for kind in ("cell_rise", "rise_transition"):
                for rail, rows in w[kind].items():
                    for i, row in enumerate(rows):
                        for j, v in enumerate(row):
                            r = v / o[kind][rail][i][j]
                            if r > best[0]:
                                best = (r, f"{kind} {rail} {w['ramps'][i] * 1e9:g} ns "
                                           f"{w['loads'][j] * 1e15:g} fF")
            cells.append(f"{best[0]:.2f} ({best[1]})")
        print(f"| {n} | " + " | ".join(cells) + " |")


def energy(rev: str) -> None:
    c = CORNERS[0]
    old, new = load(rev, c), load(None, c)
    print("| cell (tt, 25 ns, 10 fF) | E before fJ | E after fJ (mean) | histories min..max fJ "
          "| ideal inputs / cells, 25 ns | largest ratio over ramps and corners |")
    print("|---|---|---|---|---|---|")
    allc = {k: load(None, k) for k in CORNERS}
    for n, w in new.items():
        ref = w["ref"]
        ratio = w["energy_ideal_vs_ramp"]["25n"] / w["energy_vs_ramp"]["25n"]
        top = max((d[n]["energy_ideal_vs_ramp"][t] / d[n]["energy_vs_ramp"][t], t, k)
                  for k, d in allc.items() for t in d[n]["energy_ideal_vs_ramp"]
                  if t in d[n]["energy_vs_ramp"])
        print(f"| {n} | {old[n]['ref']['energy'] * 1e15:.2f} | {ref['energy'] * 1e15:.2f} | "
              f"{ref['energy_min'] * 1e15:.2f}..{ref['energy_max'] * 1e15:.2f} | "
              f"{ratio:.2f} | {top[0]:.2f} ({top[2][:2]}, {top[1]}s) |")


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("rev", help="git revision of the 'before' characterization")
    ap.add_argument("what", nargs="?", default="leakage",
                    choices=("leakage", "histories", "energy"))
    a = ap.parse_args()
    {"leakage": leakage, "histories": histories, "energy": energy}[a.what](a.rev)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
