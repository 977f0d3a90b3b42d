# SPDX-License-Identifier: Apache-2.0
"""Cells abutted, and routed layouts rewritten, by another writer than Magic (issue 15).

`pairs_gds` places, with klayout.db, every ordered pair of cells side by side in all four
left/right orientations (N|N, N|MY, MY|N, MY|MY) and every ordered pair stacked across
each rail (the upper cell flipped MX over the lower, sharing VGND; the lower flipped
under the upper, sharing VPWR), each pair alone in its own slot. KLayout writes the top
cell: no implant patch is added in it, as a router's GDS merge adds none. `check` runs the
kit's KLayout deck on that GDS and Magic drc(full) on the same GDS read into Magic, and
names the pair at each error.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from .. import TrapezaError
from ..tech.layers import BOUNDARY, LAYERS, ROUTING
from ..tools import klayout, magic

SIDE = ("N|N", "N|MY", "MY|N", "MY|MY")
STACK = ("VGND", "VPWR")
GAP = 4000   # nm between slots: beyond nwell.2a (1.27 um) plus every overhang


@dataclass(frozen=True)
class Slot:
    kind: str            # one of SIDE (left|right) or STACK (the shared rail)
    a: str               # left cell, or the unflipped one of a stack
    b: str               # right cell, or the flipped one
    box: tuple           # (x0, y0, x1, y1) nm in the top cell, the pair's abutment boxes

    def __str__(self):
        if self.kind in SIDE:
            oa, ob = self.kind.split("|")
            return f"tap | {self.a} {oa} | {self.b} {ob}"
        return f"tap | {self.a} N over tap | {self.b} MX, sharing {self.kind}"


def abutment_box(cell: kdb.Cell, layout: kdb.Layout) -> kdb.Box:
    li = layout.find_layer(*BOUNDARY)
    box = kdb.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else kdb.Box()
    if box.empty():
        raise TrapezaError(f"{cell.name}: no abutment box (layer {BOUNDARY[0]}/{BOUNDARY[1]})")
    if (box.left, box.bottom) != (0, 0):
        raise TrapezaError(f"{cell.name}: abutment box {box} does not start at the origin")
    return box


def _trans(orient: str, x: int, y: int, w: int, h: int) -> kdb.Trans:
    """The placement of a w x h cell whose abutment box lands at (x, y) in `orient`."""
    return {"N": kdb.Trans(0, False, x, y), "MY": kdb.Trans(2, True, x + w, y),
            "MX": kdb.Trans(0, True, x, y + h), "R180": kdb.Trans(2, False, x + w, y + h)}[orient]


def _slots(names: list[str], sizes: dict, tap: str) -> list[tuple]:
    """(kind, a, b, [(cell, orient, x, y)]) of every pair, at the slot's origin. Each row
    of a slot starts with a tap (so Magic's well-tap rules, nwell.4 and LU.2/3, hold);
    tap|a is itself one of the pairs."""
    out = []
    t = sizes[tap][0]
    for a in names:
        for b in names:
            (wa, ha), (wb, hb) = sizes[a], sizes[b]
            for kind in SIDE:
                oa, ob = kind.split("|")
                out.append((kind, a, b, [(tap, "N", 0, 0), (a, oa, t, 0), (b, ob, t + wa, 0)]))
            # VGND shared: b flipped below a; VPWR shared: b flipped above a
            out.append(("VGND", a, b, [(tap, "N", 0, hb), (a, "N", t, hb),
                                       (tap, "MX", 0, 0), (b, "MX", t, 0)]))
            out.append(("VPWR", a, b, [(tap, "N", 0, 0), (a, "N", t, 0),
                                       (tap, "MX", 0, ha), (b, "MX", t, ha)]))
    return out


def pairs_gds(gds: dict[str, Path], tap: str, out: Path, top: str = "trapeza_pairs") -> list[Slot]:
    """Write `out` (GDS, top cell `top`) with every pair of the cells in `gds`
    ({cell: its GDS}, `tap` among them); returns the slots in placement order."""
    layout, sizes = _read_cells(gds)
    names = list(gds)
    t = layout.create_cell(top)
    if tap not in sizes:
        raise TrapezaError(f"no GDS given for the tap {tap}")
    pitch_x = 2 * max(w for w, _ in sizes.values()) + sizes[tap][0] + GAP
    pitch_y = 2 * max(h for _, h in sizes.values()) + GAP
    items = _slots(names, sizes, tap)
    cols = math.ceil(math.sqrt(len(items)))
    slots = []
    for k, (kind, a, b, places) in enumerate(items):
        x0, y0 = (k % cols) * pitch_x, (k // cols) * pitch_y
        box = kdb.Box()
        for cell, orient, dx, dy in places:
            w, h = sizes[cell]
            t.insert(kdb.CellInstArray(layout.cell(cell).cell_index(),
                                       _trans(orient, x0 + dx, y0 + dy, w, h)))
            box += kdb.Box(x0 + dx, y0 + dy, x0 + dx + w, y0 + dy + h)
        slots.append(Slot(kind, a, b, (box.left, box.bottom, box.right, box.top)))
    _write(layout, out)
    return slots


def _read_cells(gds: dict[str, Path]) -> tuple[kdb.Layout, dict]:
    """One layout holding every cell of `gds` ({cell: its GDS}) and {cell: (w, h)} nm."""
    layout = kdb.Layout()
    opts = kdb.LoadLayoutOptions()
    opts.cell_conflict_resolution = kdb.LoadLayoutOptions.CellConflictResolution.RenameCell
    for name, path in gds.items():
        layout.read(str(path), opts)
        if not layout.has_cell(name):
            raise TrapezaError(f"{path}: no cell {name}")
    if layout.dbu != 0.001:
        raise TrapezaError(f"GDS database unit {layout.dbu} um, expected 0.001")
    boxes = {n: abutment_box(layout.cell(n), layout) for n in gds}
    return layout, {n: (b.width(), b.height()) for n, b in boxes.items()}


def _write(layout: kdb.Layout, out: Path) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(out.stem + ".partial.gds")   # the suffix tells KLayout the format
    layout.write(str(tmp))
    tmp.replace(out)


def shuffled_rows_gds(gds: dict[str, Path], tap: str, out: Path, rows: int, seed: int,
                      tap_every: int = 12000, top: str = "trapeza_rows") -> list[list[str]]:
    """Write `out` with `rows` rows (odd rows MX, sharing rails) of every cell but the tap,
    each row in its own random order and orientation (N or MY, fixed seed), a tap first and
    again before a cell would end more than `tap_every` nm past the last one (LU.2/LU.3).
    Returns each row's cells as placed, e.g. 'trapeza_pfal__buf_1 MY'."""
    import random
    layout, sizes = _read_cells(gds)
    t = layout.create_cell(top)
    rnd = random.Random(seed)
    cells = [n for n in gds if n != tap]
    placed = []
    for r in range(rows):
        order = rnd.sample(cells, len(cells))
        x, last, row = 0, 0, []
        for name in [tap] + order:
            w, h = sizes[name]
            if name != tap and x + w - last > tap_every:
                x, last = _put(t, layout, tap, "N", x, r, sizes), x
                row.append(f"{tap} N")
            orient = "N" if name == tap else rnd.choice(("N", "MY"))
            x = _put(t, layout, name, orient, x, r, sizes)
            row.append(f"{name} {orient}")
        placed.append(row)
    _write(layout, out)
    return placed


def _put(t: kdb.Cell, layout: kdb.Layout, name: str, orient: str, x: int, row: int,
         sizes: dict) -> int:
    """Place `name` at x in row `row` (odd rows flipped MX); returns the next x."""
    w, h = sizes[name]
    o = {"N": "MX", "MY": "R180"}[orient] if row % 2 else orient
    t.insert(kdb.CellInstArray(layout.cell(name).cell_index(), _trans(o, x, row * h, w, h)))
    return x + w


def locate(slots: list[Slot], x_um: float, y_um: float) -> Slot | None:
    """The slot holding the point, with GAP/2 of slack around each pair."""
    x, y, m = round(x_um * 1000), round(y_um * 1000), GAP // 2
    for s in slots:
        x0, y0, x1, y1 = s.box
        if x0 - m <= x <= x1 + m and y0 - m <= y <= y1 + m:
            return s
    return None


def check(gds: Path, top: str, slots: list[Slot]) -> dict:
    """Both decks on `gds`: {'klayout': n, 'magic': n, 'pairs': {pair: [rules]}}."""
    k = klayout.drc(gds, top)
    m = magic.gds_drc(gds, top)
    pairs: dict[str, list[str]] = {}
    for (x, y, rule) in k["at"] + [(*map(float, b.split()[:2]), why) for b, why in m["at"]]:
        s = locate(slots, x, y)
        pairs.setdefault(str(s) if s else f"outside every pair at ({x}, {y})", []).append(rule)
    return {"klayout": k["count"], "magic": m["count"], "klayout_why": k["why"],
            "magic_why": m["why"], "pairs": pairs}


# A parent cell of ours (tiles, routed top) draws routing only: li1 up to met5 with their
# cuts, pins and labels (their GDS layers, any datatype), and its abutment box (BOUNDARY,
# where Magic writes FIXED_BBOX). Anything else Magic writes into a parent is a patch it
# derived from the children (implants, npc).
PARENT_LAYERS = frozenset(LAYERS[n].drawing[0] for n in ROUTING) | {BOUNDARY[0]}


def rewrite_gds(src: Path, leaves: dict[str, Path], out: Path) -> dict:
    """Rewrite Magic's GDS of a routed layout with KLayout, as a GDS merge by another tool
    would see it: every leaf cell replaced by its own GDS ({cell: path}; cells not placed
    are ignored, a placed leaf without one is an error), every parent stripped of what
    Magic added beyond its routing. Returns {'dropped': {layer: shapes}}."""
    layout = kdb.Layout()
    layout.read(str(src))
    dropped: dict[str, int] = {}
    for c in layout.each_cell():
        if c.name in leaves:
            continue
        for li in layout.layer_indexes():
            info, shapes = layout.get_info(li), c.shapes(li)
            if info.layer not in PARENT_LAYERS and shapes.size():
                key = f"{info.layer}/{info.datatype}"
                dropped[key] = dropped.get(key, 0) + shapes.size()
                shapes.clear()
    kept = [c.name for c in layout.each_cell() if c.child_cells() == 0 and c.name not in leaves]
    if kept:
        raise TrapezaError(f"{src.name}: no GDS given for the leaf cells {', '.join(kept)}")
    for name, path in leaves.items():
        if not layout.has_cell(name):
            continue     # not placed in this layout
        lib = kdb.Layout()
        lib.read(str(path))
        if not lib.has_cell(name):
            raise TrapezaError(f"{path}: no cell {name}")
        cell = layout.cell(name)
        cell.clear()
        cell.copy_tree(lib.cell(name))
    tmp = out.with_name(out.stem + ".partial.gds")
    layout.write(str(tmp))
    tmp.replace(out)
    return {"dropped": dropped}
