#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Benchmark (not a test): macro plan + tiler wall time, transistor count and cell area
against n, and with --sim the wall time of the transistor-level proof on an 8-bit message at
tt (every gate read in every cycle against the slice model); with --layout the routed
layout's wall time (access, routing, Magic DRC and extraction, KLayout DRC, LVS) and its die.
With both, the proof runs on the routed layout extracted with wire capacitance; --sim alone
uses the cells' R+C netlists with ideal wires. Needs `make cells` first
for --sim and --layout.

    .venv/bin/python scripts/bench_macro.py [--sim] [--layout] [--build build] [n ...]
"""
from __future__ import annotations

import argparse
import tempfile
import time
from pathlib import Path

from trapeza.designs.crc import plan as macro
from trapeza.assembly import tiler
from trapeza.library.cells import LIB
from trapeza.library.sizing import DEFAULT_SIZING, load_sizing
from trapeza.tech.rules import default_rules
from trapeza.tech.template import DEFAULT


def main() -> None:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("widths", nargs="*", type=int, default=[8, 16, 32])
    ap.add_argument("--sim", action="store_true")
    ap.add_argument("--layout", action="store_true")
    ap.add_argument("--build", type=Path, default=Path("build"))
    a = ap.parse_args()
    R = default_rules()
    sizing = load_sizing(DEFAULT_SIZING, R)
    print("| n | cells | transistors | cell area um2 | tiled area um2 | plan+tiles s | sim s "
          "| routed die um | route s | layout total s | DRC M/K, LVS |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for n in a.widths:
        with tempfile.TemporaryDirectory() as tmp:
            t0 = time.time()
            pl = macro.plan(n, 0x3, 0x0)
            top, _ = tiler.write_tiles(pl, R, DEFAULT, sizing, Path(tmp))
            t_tile = time.time() - t0
            rep = macro.report(pl, sizing)
            lay = ["-"] * 4
            nodes = None
            if a.layout:
                from trapeza.assembly.layout import build_layout, extracted_nodes
                t1 = time.time()
                r = build_layout(pl, a.build, Path(tmp) / "layout", pex=a.sim,
                                 progress=lambda s: None)
                lay = [f"{r['die_um'][0]} x {r['die_um'][1]}", f"{r['seconds']['route']:.0f}",
                       f"{time.time() - t1:.0f}", f"{r['magic_drc']}/{r['klayout_drc']}, {r['lvs']}"]
            t_sim = "-"
            if a.sim:
                if a.layout:    # the routed layout, extracted with wire capacitance
                    net = Path(tmp) / "layout" / "flat" / f"{pl.name}.c.spice"
                    nodes = extracted_nodes(Path(tmp) / "layout", pl.name, r["inst_paths"])
                else:           # the cells' R+C netlists, ideal wires
                    cells = a.build.resolve() / LIB / "cells"
                    net = macro.write_schematic(pl, Path(tmp) / "m.spice",
                                                lambda c: cells / c / f"{c}.pex.spice")
                t1 = time.time()
                st = macro.Stimulus([1, 0, 1, 1, 0, 0, 1, 0])
                res = macro.simulate_macro(pl, net, st, "tt_025C_1v80", Path(tmp), nodes=nodes)
                ok = macro.compare(pl, st, res)
                good = ok["crc"] == ok["expected"] and not ok["mismatches"]
                t_sim = f"{time.time() - t1:.0f} ({'ok' if good else 'FAIL'})"
            print(f"| {n} | {rep['instances']} | {rep['transistors']} | {rep['cell_area_um2']:.0f} "
                  f"| {top.width * top.height / 1e6:.0f} | {t_tile:.2f} | {t_sim} | "
                  + " | ".join(lay) + " |", flush=True)


if __name__ == "__main__":
    main()
