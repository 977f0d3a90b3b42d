# SPDX-License-Identifier: Apache-2.0
"""No Trapeza cell is a copy of a kit cell: a KLayout XOR (klayout.db Region booleans) of
diffusion, tap, poly, licon, li1 and met1 of a cell against every kit cell of the same width
in sky130_fd_sc_hd and sky130_fd_sc_hdll, at every placement that aligns their boundaries.

Placements: the kit cell's boundary box put at our cell's bottom-left (y offset 0) and with
its top at our top (y offset = our height - kit height, 2.72 um for the 2.72 um high kit
rows), in each of the four orientations R0/MX/MY/R180 about its own boundary box. The kit
boundary is its prBoundary (BOUNDARY) shape if it has one, else the SIZE of its LEF macro
(origin 0 0; the kit GDS carry no prBoundary, and their bbox includes the nwell and rail
overhang, so it is not the boundary), else the cell bbox. Ours is our prBoundary, else bbox.

The XOR area (um2) is summed over the six layers; the closest match is the placement with
the smallest sum. A cell fails if that sum is below THRESHOLD_UM2. Kit files are read from
$PDK_ROOT at run time; nothing of the kit is copied into the repository."""
from __future__ import annotations

import os
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import TrapezaError
from ..formats.lef import read_file as read_lef
from ..tech.layers import BOUNDARY, LAYERS as TECH_LAYERS

LAYERS = {n: TECH_LAYERS[n].drawing for n in ("diff", "tap", "poly", "licon", "li1", "met1")}
THRESHOLD_UM2 = 0.5
KIT_LIBS = ("sky130_fd_sc_hd", "sky130_fd_sc_hdll")
# (name, DTrans-style code): rotation code and mirror flag of klayout.db.Trans
ORIENTS = ("R0", "MX", "MY", "R180")


@dataclass
class KitCell:
    lib: str
    name: str
    box: tuple[int, int, int, int]   # boundary (x0, y0, x1, y1) in nm
    regions: dict                    # layer -> klayout.db.Region (flat, in nm)

    @property
    def width(self) -> int:
        return self.box[2] - self.box[0]

    @property
    def height(self) -> int:
        return self.box[3] - self.box[1]


@dataclass
class Match:
    cell: str
    width_um: float
    kit: str | None
    orient: str | None
    dy_um: float | None
    xor_um2: float | None
    per_layer: dict
    candidates: int   # kit cells of the same width compared

    @property
    def ok(self) -> bool:
        return self.xor_um2 is None or self.xor_um2 >= THRESHOLD_UM2


def _db():
    try:
        import klayout.db as db
    except ImportError as e:  # pragma: no cover - installed by pyproject
        raise TrapezaError("kitxor needs the klayout Python module (pip install -e .)") from e
    return db


def kit_gds(lib: str) -> Path:
    """The kit library's GDS: $PDK_ROOT/sky130A/libs.ref/<lib>/gds/ or $PDK_ROOT/<lib>/gds/."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    for p in (root / "sky130A" / "libs.ref" / lib / "gds" / f"{lib}.gds",
              root / lib / "gds" / f"{lib}.gds"):
        if p.exists():
            return p
    raise TrapezaError(f"kitxor: no GDS of {lib} under {root}")


def _lef_sizes(gds: Path) -> dict[str, tuple[int, int, int, int]]:
    """MACRO -> boundary box (nm) from ORIGIN/SIZE of the LEF files beside the GDS."""
    out = {}
    for lef in sorted((gds.parent.parent / "lef").glob("*.lef")):
        for name, m in read_lef(lef, errors="replace").items():
            if m.size is not None:
                out.setdefault(name, m.box_nm())
    return out


def _flat_regions(layout, cell) -> dict:
    """Layer -> merged Region of the cell's flattened shapes, in nm (any dbu)."""
    db = _db()
    scale = layout.dbu / 0.001
    out = {}
    for name, (l, d) in LAYERS.items():
        li = layout.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        if abs(scale - 1) > 1e-9:
            r = r.transformed(db.ICplxTrans(scale))
        out[name] = r.merged()
    return out


def _boundary(layout, cell, fallback=None) -> tuple[int, int, int, int]:
    scale = layout.dbu / 0.001
    li = layout.find_layer(*BOUNDARY)
    b = cell.bbox_per_layer(li) if li is not None else None
    if b is None or b.empty():
        if fallback is not None:
            return fallback
        b = cell.bbox()
    return (round(b.left * scale), round(b.bottom * scale),
            round(b.right * scale), round(b.top * scale))


_KIT: list[KitCell] | None = None


def kit_cells(libs=KIT_LIBS) -> list[KitCell]:
    """Every cell of the kit libraries (name prefixed by its library), read once per process."""
    global _KIT
    if _KIT is not None and libs == KIT_LIBS:
        return _KIT
    db = _db()
    cells = []
    for lib in libs:
        gds = kit_gds(lib)
        sizes = _lef_sizes(gds)
        ly = db.Layout()
        ly.read(str(gds))
        for c in ly.each_cell():
            if not c.name.startswith(lib + "__"):
                continue
            cells.append(KitCell(lib, c.name, _boundary(ly, c, sizes.get(c.name)),
                                 _flat_regions(ly, c)))
    if libs == KIT_LIBS:
        _KIT = cells
    return cells


def _placed(kit: KitCell, orient: str, x: int, y: int) -> dict:
    """Kit regions in orientation `orient` about its boundary box, box lower-left at (x, y)."""
    db = _db()
    x0, y0, x1, y1 = kit.box
    t = {"R0": db.Trans(db.Trans.R0, -x0, -y0),
         "MX": db.Trans(db.Trans.M0, -x0, y1),      # flip about the x axis
         "MY": db.Trans(db.Trans.M90, x1, -y0),     # flip about the y axis
         "R180": db.Trans(db.Trans.R180, x1, y1)}[orient]
    t = db.Trans(x, y) * t
    return {k: r.transformed(t) for k, r in kit.regions.items()}


def compare(gds: Path, top: str | None = None, kit: list[KitCell] | None = None) -> Match:
    """Closest kit match of the top cell of `gds` over same-width kit cells and placements."""
    db = _db()
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top) if top else ly.top_cell()
    if cell is None:
        raise TrapezaError(f"kitxor: no cell {top!r} in {gds}")
    ours = _flat_regions(ly, cell)
    bx0, by0, bx1, by1 = _boundary(ly, cell)
    kit = kit_cells() if kit is None else kit
    same = [k for k in kit if k.width == bx1 - bx0 and k.height <= by1 - by0]
    best = Match(cell.name, (bx1 - bx0) / 1000, None, None, None, None, {}, len(same))
    for k in same:
        for dy in sorted({0, (by1 - by0) - k.height}):
            for o in ORIENTS:
                placed = _placed(k, o, bx0, by0 + dy)
                per = {n: (ours[n] ^ placed[n]).area() / 1e6 for n in LAYERS}
                total = sum(per.values())
                if best.xor_um2 is None or total < best.xor_um2:
                    best = Match(cell.name, best.width_um, k.name, o, dy / 1000, total,
                                 per, len(same))
    return best


def check_dir(root: Path, names, progress=None) -> list[Match]:
    """Compare root/<name>/<name>.gds for each name."""
    kit = kit_cells()
    out = []
    for i, n in enumerate(names, 1):
        t = time.monotonic()
        m = compare(root / n / f"{n}.gds", n, kit)
        out.append(m)
        if progress:
            progress(f"[{i}/{len(names)}] {n}: {_fmt(m)} ({time.monotonic() - t:.1f} s)")
    return out


def _fmt(m: Match) -> str:
    if m.kit is None:
        return f"no kit cell {m.width_um:.2f} um wide"
    return (f"closest {m.kit} {m.orient} dy={m.dy_um:.2f} um, XOR {m.xor_um2:.2f} um2 "
            f"over {m.candidates} kit cells {'ok' if m.ok else 'EQUAL TO A KIT CELL'}")


def report_md(matches: list[Match]) -> str:
    lines = [
        "# Kit XOR: closest kit cell per Trapeza cell",
        "",
        "Generated by `trapeza kitxor` (src/trapeza/library/kitxor.py). Layers XORed: "
        + ", ".join(f"{n} {l}/{d}" for n, (l, d) in LAYERS.items())
        + ". Every cell is compared with every cell of the same width in "
        + " and ".join(KIT_LIBS) + ", kit boundary at our bottom-left (dy 0) or its top at "
        "our top (dy 2.72 um), in R0/MX/MY/R180. XOR area is the sum over the layers; a cell "
        f"fails below {THRESHOLD_UM2} um2. Fill cells hold only rails, so their distance "
        "to a kit fill cell is our second (top) rail: small by nature, still above the "
        "threshold.",
        "",
        "Regenerate: `trapeza cells --out build && trapeza kitxor --report docs/kitxor.md`.",
        "",
        "| cell | width um | kit cells compared | closest kit cell | orient | dy um "
        "| XOR um2 | " + " | ".join(LAYERS) + " |",
        "|---|---|---|---|---|---|---|" + "---|" * len(LAYERS),
    ]
    for m in matches:
        if m.kit is None:
            lines.append(f"| {m.cell} | {m.width_um:.2f} | 0 | - | - | - | - |"
                         + " - |" * len(LAYERS))
        else:
            lines.append(f"| {m.cell} | {m.width_um:.2f} | {m.candidates} | {m.kit} | {m.orient}"
                         f" | {m.dy_um:.2f} | {m.xor_um2:.2f} | "
                         + " | ".join(f"{m.per_layer[n]:.2f}" for n in LAYERS) + " |")
    return "\n".join(lines) + "\n"


def add_arguments(p):
    p.add_argument("--build", default="build", type=Path,
                   help="build directory holding trapeza_pfal/cells/<cell>/<cell>.gds "
                   "(from `trapeza cells`)")
    p.add_argument("--report", type=Path, help="write the markdown report here")
    p.add_argument("cells", nargs="*", help="cells to check (default: every registry cell)")


def run_cli(args) -> int:
    from .cells import CELLS, LIB
    names = args.cells or list(CELLS)
    root = args.build / LIB / "cells"
    missing = [n for n in names if not (root / n / f"{n}.gds").exists()]
    if missing:
        raise TrapezaError(f"kitxor: no GDS for {', '.join(missing)} under {root} "
                           "(run `trapeza cells` first)")
    t = time.monotonic()
    print("kitxor: reading kit cells ...", flush=True)
    n = len(kit_cells())
    print(f"kitxor: {n} kit cells in {time.monotonic() - t:.1f} s", flush=True)
    matches = check_dir(root, names, lambda s: print(s, flush=True))
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(report_md(matches))
    bad = [m.cell for m in matches if not m.ok]
    print(f"kitxor: {len(matches)} cells, {len(bad)} equal to a kit cell, "
          f"{time.monotonic() - t:.1f} s", flush=True)
    if bad:
        print(f"kitxor: FAIL: {', '.join(bad)}", file=sys.stderr)
        return 1
    return 0
