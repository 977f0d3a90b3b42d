# SPDX-License-Identifier: Apache-2.0
"""A routed DEF merged into GDS the way OpenROAD-flow-scripts does it (issue 15): ORFS's
own scripts, run where they lie under $FLOW_HOME, as its Makefile's `do-klayout` and
`do-gds-merged` run them. `klayout_tech` fills the platform's .lyt with our LEFs
(util/generate_klayout_tech.py); `def2stream` has KLayout read the DEF through that
tech and put each cell's GDS under it (util/def2stream.py). Nothing of ORFS is copied:
the generated .lyt and the merged GDS go to the caller's (build) folder.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from .. import TrapezaError
from . import run
from ..tech.layers import LAYERS, METALS

PLATFORM = "sky130hd"   # its .lyt: the sky130 layer map for KLayout's LEF/DEF reader
# KLayout's DEF reader only warns when a LEF is not found, and def2stream still exits 0:
# a macro missing from the LEFs becomes an empty dummy cell (filled later by its GDS, so
# def2stream's own check passes) and a via missing from them is dropped. Taken as errors.
READER = re.compile(r"^Warning: (Macro not found in LEF file|Invalid via name): (\S+)", re.M)
# def2stream's own errors: a DEF cell that no GDS fills, a cell left outside the top
DEF2STREAM = re.compile(
    r"^\[ERROR\] (?:LEF Cell '(\S+)' has no matching|Found orphan cell '(\S+)')", re.M)


def flow_home() -> Path:
    """$FLOW_HOME (ORFS's flow/ folder), checked for the two scripts used here."""
    root = os.environ.get("FLOW_HOME")
    if not root or not all((Path(root) / "util" / s).is_file()
                           for s in ("def2stream.py", "generate_klayout_tech.py")):
        raise TrapezaError(f"OpenROAD-flow-scripts not found: $FLOW_HOME/util/def2stream.py "
                           f"(FLOW_HOME={root!r})")
    return Path(root)


def klayout_tech(d: Path, lefs: list[Path], def_dir: Path) -> Path:
    """ORFS's do-klayout: <d>/klayout.lyt, the platform's .lyt with `lefs` in it. The LEF
    paths are written relative to `def_dir`, the routed DEF's folder, because KLayout
    resolves them from the DEF it reads (ORFS passes its results folder for the same
    reason). No --map-files: sky130hd has none, as in ORFS."""
    home = flow_home()
    lyt = d / "klayout.lyt"
    run([sys.executable, str(home / "util" / "generate_klayout_tech.py"),
         "--template", str(home / "platforms" / PLATFORM / f"{PLATFORM}.lyt"),
         "--output", str(lyt), "--lef-files", *map(str, lefs),
         "--reference-dir", str(def_dir)], d, d / "klayout_tech.log")
    return lyt


def merge_errors(log: str) -> list[str]:
    """What went wrong in a def2stream run, one short phrase per kind, naming the cells."""
    kinds = {}
    for missing, orphan in DEF2STREAM.findall(log):
        kinds.setdefault("cells without GDS" if missing else "orphan cells", []).append(
            missing or orphan)
    for why, name in READER.findall(log):
        kinds.setdefault("macros not in the LEFs" if why.startswith("Macro")
                         else "vias not in the LEFs", []).append(name)
    return [f"{k}: {sorted(set(v))}" for k, v in kinds.items()]


def def2stream(d: Path, top: str, def_path: Path, gds: list[Path], lyt: Path) -> Path:
    """ORFS's do-gds-merged with no seal ring and no layer map (sky130hd sets neither):
    writes <d>/<top>.klayout.gds. Raises one line naming every cell or via in trouble."""
    out = d / f"{top}.klayout.gds"
    out.unlink(missing_ok=True)
    log = d / "def2stream.log"
    cmd = ["klayout", "-zz", "-rd", f"design_name={top}", "-rd", f"in_def={def_path}",
           "-rd", "in_files=" + " ".join(str(p) for p in gds), "-rd", "seal_file=",
           "-rd", f"out_file={out}", "-rd", f"tech_file={lyt}", "-rd", "layer_map=",
           "-r", str(flow_home() / "util" / "def2stream.py")]
    p = subprocess.run(cmd, cwd=d, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, text=True)
    log.write_text(p.stdout)
    if bad := merge_errors(p.stdout):
        raise TrapezaError(f"klayout merge: {'; '.join(bad)} (see {log})")
    if p.returncode or not out.exists():
        raise TrapezaError(f"klayout merge: def2stream exit {p.returncode}, see {log}")
    return out


def pin_only(gds: Path, top: str, layers=METALS) -> list[tuple]:
    """The top cell's pin shapes (pin purpose) outside drawn metal (drawing purpose) of
    `layers` (names in tech/layers.py), as (GDS layer, x0, y0, x1, y1) um. KLayout's DEF
    reader puts a DEF PIN on the pin purpose only (sky130hd.lyt: special-pins datatype),
    where Magic's `def read` draws it as metal; the kit deck reads the drawing purpose
    alone, Magic's GDS input reads both as metal. Reported, not copied to the drawing
    purpose: no rule needs it (the router's wire overlaps the pin)."""
    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    out = []
    for name in layers:
        lay = LAYERS[name]
        n = lay.drawing[0]
        pin, drawn = ly.find_layer(*lay.pin), ly.find_layer(*lay.drawing)
        if pin is None:
            continue
        metal = kdb.Region(cell.begin_shapes_rec(drawn)) if drawn is not None else kdb.Region()
        for p in (kdb.Region(cell.shapes(pin)) - metal).each():
            b = p.bbox()
            out.append((n, *(round(v * ly.dbu, 3) for v in (b.left, b.bottom, b.right, b.top))))
    return out
