# SPDX-License-Identifier: Apache-2.0
"""`trapeza macro`: the CRC macro's plan (plan.py), its routed layout (assembly/layout.py)
and its Liberty (liberty.py) into build/macro/<name>/, with report.md. Kept apart from the
plan so that the plan does not import what measures it."""
from __future__ import annotations

import time
from pathlib import Path

from ... import TrapezaError
from .model import parse_int
from .plan import plan, write_plan_views
from .plan import CrcPlan as Plan
from ...tech.names import LIB


def add_arguments(p) -> None:
    p.add_argument("--width", default="16", help="CRC width n (default 16)")
    p.add_argument("--poly", default="0x1021", help="generator polynomial, x^n implied")
    p.add_argument("--init", default="0x6363", help="initial register load")
    p.add_argument("--fixed", action="store_true",
                   help="fold polynomial and init into the logic (default: programmable pins)")
    p.add_argument("--out", type=Path, default=Path("build"))
    p.add_argument("--layout", action="store_true",
                   help="also route the macro (trapeza.router) and check it: Magic and "
                        "KLayout DRC, netgen LVS against the plan (build/macro/<name>/layout)")
    p.add_argument("--rc", action="store_true",
                   help="with --layout: also the flat extraction, layout/<name>.c.spice (wire "
                        "C) and <name>.rc.spice (wire R and C, each capacitance once)")
    p.add_argument("--liberty", action="store_true",
                   help="with --layout: extract with wire capacitance and measure the macro "
                        "Liberty at tt (ngspice, about 15 min at n = 16): <name>.lib")


def run_cli(args) -> int:
    from ...library.sizing import DEFAULT_SIZING, load_sizing  # noqa: F401 (validates the table)
    width = parse_int("width", args.width)
    lib = getattr(args, "liberty", False)
    if lib and not getattr(args, "layout", False):
        raise TrapezaError("--liberty needs --layout (it is measured on the routed extraction)")
    if getattr(args, "rc", False) and not getattr(args, "layout", False):
        raise TrapezaError("--rc needs --layout (it extracts the routed layout)")
    pl = plan(width, parse_int("poly", args.poly), parse_int("init", args.init), args.fixed)
    cells = args.out.resolve() / LIB / "cells"
    missing = sorted({i.cell for i in pl.insts if not (cells / i.cell / f"{i.cell}.cdl").exists()})
    if missing:
        raise TrapezaError(f"cells not built in {cells}: {', '.join(missing)} (run `make cells`)")
    out = args.out.resolve() / "macro" / pl.name
    rep = write_plan_views(pl, out, lambda c: cells / c / f"{c}.cdl")
    # the tiler's rows as tile .mag files and their (unrouted) top, with a GDS of it
    from ...assembly import tiler
    from ...library.sizing import DEFAULT_SIZING as S, load_sizing as L
    from ...tech.rules import default_rules
    from ...tech.template import DEFAULT
    from ...tools import magic
    R = default_rules()
    top, _ = tiler.write_tiles(pl, R, DEFAULT, L(S, R), out / "tiles")
    d = magic.drc(out / "tiles", top.name)
    rep["tiles_magic_drc"] = d["count"]
    print(f"{pl.name}: tiles in {out / 'tiles'}, Magic DRC {d['count']}")
    print(f"{pl.name}: {rep['instances']} cells, {rep['transistors']} transistors, "
          f"{rep['cell_area_um2']} um2 of cells -> {out}")
    if getattr(args, "layout", False):
        from ...assembly.layout import build_layout
        lay = build_layout(pl, args.out, out / "layout", pex=lib or getattr(args, "rc", False))
        rw = lay["rewrite"]
        bad = [k for k in ("magic_drc", "klayout_drc") if lay[k]] + \
            [f"{k} of the KLayout-written GDS" for k in ("magic_drc", "klayout_drc") if rw[k]] + \
            (["lvs"] if lay["lvs"] != "match" else [])
        print(f"{pl.name}: routed layout {lay['die_um'][0]} x {lay['die_um'][1]} um, Magic DRC "
              f"{lay['magic_drc']}, KLayout DRC {lay['klayout_drc']}, LVS {lay['lvs']}; "
              f"rewritten by KLayout from the cells' GDS: Magic DRC {rw['magic_drc']}, "
              f"KLayout DRC {rw['klayout_drc']}")
        if bad:
            raise TrapezaError(f"{pl.name}: routed layout fails {', '.join(bad)} "
                               f"(see {out / 'layout' / 'layout.json'})")
        rep["layout"] = {k: lay[k] for k in ("die_um", "magic_drc", "klayout_drc", "lvs")}
        rep["layout"]["rewrite"] = f"{rw['magic_drc']} / {rw['klayout_drc']}"
    if lib:
        from .liberty import write_macro_liberty
        print(f"{pl.name}: measuring the macro Liberty at tt (ngspice on the extraction)",
              flush=True)
        t0 = time.time()
        d = write_macro_liberty(pl, out / "layout", out / f"{pl.name}.lib",
                                progress=lambda s: print(s, flush=True))
        rep["liberty"] = {"file": f"{pl.name}.lib", "seconds": round(time.time() - t0),
                          "setup_ns": round(d["setup"] * 1e9, 3),
                          "hold_ns": round(d["hold"] * 1e9, 3),
                          "energy_fJ": round(d["energy_per_cycle"] * 1e15, 1),
                          "leakage_nW": round(d["leakage"] * 1e9, 3)}
        print(f"{pl.name}: Liberty {out / f'{pl.name}.lib'} ({rep['liberty']['seconds']} s)")
    (out / "report.md").write_text(report_md(pl, rep))
    return 0


def report_md(pl: Plan, rep: dict) -> str:
    """The macro's short report: cells per slice, transistors, area, checks."""
    per_slice: dict[int, list[str]] = {}
    for i in pl.insts:
        per_slice.setdefault(i.row, []).append(i.cell.split("__")[1])
    kinds = sorted({tuple(sorted(v)) for v in per_slice.values()})
    lines = [f"# {pl.name} (generated by trapeza macro, do not edit)", "",
             f"n = {pl.width}, polynomial {pl.poly:#x}, init {pl.init:#x}, "
             f"{'fixed at generation' if pl.fixed else 'programmable (G/B pins)'}", "",
             "| cells | transistors | cell area um2 | die um | Magic / KLayout DRC | LVS "
             "| KLayout-written GDS: Magic / KLayout DRC |",
             "|---|---|---|---|---|---|---|"]
    lay = rep.get("layout", {})
    die = " x ".join(str(v) for v in lay.get("die_um", [])) or "not routed"
    lines.append(f"| {rep['instances']} | {rep['transistors']} | {rep['cell_area_um2']} | {die} "
                 f"| {lay.get('magic_drc', '-')} / {lay.get('klayout_drc', '-')} "
                 f"| {lay.get('lvs', '-')} | {lay.get('rewrite', '-')} |")
    lines += ["", "Cells per slice (row):", ""]
    for k in kinds:
        rows = [r for r, v in per_slice.items() if tuple(sorted(v)) == k]
        lines.append(f"- {len(k)} cells ({', '.join(k)}): {len(rows)} slice(s)")
    if "liberty" in rep:
        lb = rep["liberty"]
        lines += ["", f"Liberty (tt): {lb['file']}, setup {lb['setup_ns']} ns, hold "
                  f"{lb['hold_ns']} ns to the reading power-clock; energy "
                  f"{lb.get('energy_fJ', '-')} fJ per cycle, leakage {lb.get('leakage_nW', '-')} "
                  f"nW; measured in {lb['seconds']} s."]
    return "\n".join(lines) + "\n"
