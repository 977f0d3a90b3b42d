# SPDX-License-Identifier: Apache-2.0
"""A cell's LEF pins against its GDS (issue 7): every LEF pin rect lies on drawn metal of
its layer, every GDS pin label sits inside the LEF pin of that name, and every GDS pin
shape lies inside the LEF pin whose label it carries. Geometry in KLayout (batch)."""
from __future__ import annotations

import json
from pathlib import Path

from . import run
from ..tech.layers import by_lef, gds_spec

# LEF layer -> (drawing, pin, label) 'layer/datatype' (tech/layers.py). No pwell drawing:
# the cells draw none (the p-well is the substrate); Magic writes only VNB's pin and label.
LAYERS = {n: (None if n == "pwell" else gds_spec(by_lef(n).drawing),
              gds_spec(by_lef(n).pin), gds_spec(by_lef(n).label))
          for n in ("li1", "met1", "met2", "nwell", "pwell")}

SCRIPT = r'''
import json, pya
cfg = json.load(open(cfg_path))
ly = pya.Layout(); ly.read(cfg["gds"])
top = ly.cell(cfg["cell"])
dbu = ly.dbu
def idx(spec):
    l, d = map(int, spec.split("/"))
    return ly.find_layer(l, d)
def region(spec):
    r = pya.Region()
    i = idx(spec) if spec else None
    if i is not None:
        r.insert(top.begin_shapes_rec(i))
    return r.merged()
def lefreg(rects):
    r = pya.Region()
    for x0, y0, x1, y1 in rects:
        r.insert(pya.Box(round(x0 / dbu), round(y0 / dbu), round(x1 / dbu), round(y1 / dbu)))
    return r.merged()
errs = []
labels_seen = set()
aliases = {}
for layer, (draw, pin, lab) in cfg["layers"].items():
    lefs = {p: lefreg(g.get(layer, [])) for p, g in cfg["pins"].items()}
    if draw:
        d = region(draw)
        for p, r in lefs.items():
            if not (r - d).is_empty():
                errs.append(f"{p}: LEF {layer} rect not on drawn {layer}: {(r - d).bbox()}")
    texts = []
    i = idx(lab)
    if i is not None:
        for s in top.shapes(i).each():
            if s.is_text():
                texts.append((s.text.string, s.text.trans.disp))
    for name, pt in texts:
        labels_seen.add(name)
        box = pya.Region(pya.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))
        if name not in lefs:
            # Magic writes one LEF pin per net: a second label on that net (the tap's VPB
            # on its VPWR nwell) is an alias, fine only inside that pin's shapes.
            owner = [p for p, r in lefs.items() if r.interacting(box).count()]
            if owner:
                aliases[name] = owner[0]
            else:
                errs.append(f"GDS label {name} on {layer} is no LEF pin and lies on none")
        elif not lefs[name].interacting(pya.Region(pya.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))).count():
            errs.append(f"{name}: GDS label at {pt.x * dbu:.3f},{pt.y * dbu:.3f} outside its LEF {layer} pin")
    if layer in ("pwell",):
        continue
    for poly in region(pin).each():
        pr = pya.Region(poly)
        names = [n for n, pt in texts if pr.interacting(pya.Region(pya.Box(pt.x - 1, pt.y - 1, pt.x + 1, pt.y + 1))).count()]
        for n in names:
            if n in lefs and not (pr - lefs[n]).is_empty():
                errs.append(f"{n}: GDS {layer} pin shape {poly.bbox()} not inside its LEF pin")
for p in cfg["pins"]:
    if p not in labels_seen:
        errs.append(f"LEF pin {p} has no label in the GDS")
json.dump({"errors": errs, "labels": sorted(labels_seen), "aliases": aliases}, open(cfg["out"], "w"))
'''


def check(lef_pins: dict, gds: Path, cell: str, workdir: Path) -> dict:
    """lef_pins: {pin: {layer: [(x0, y0, x1, y1) um]}} (lef.Macro.pin_rects). Returns
    {'errors': [...], 'labels': [...], 'aliases': {label: pin}}; no errors means the LEF agrees with the GDS."""
    workdir.mkdir(parents=True, exist_ok=True)
    cfg = workdir / f"{cell}.lefpins.json"
    out = workdir / f"{cell}.lefpins.out.json"
    out.unlink(missing_ok=True)
    cfg.write_text(json.dumps({"gds": str(gds.resolve()), "cell": cell, "pins": lef_pins,
                               "layers": LAYERS, "out": str(out.resolve())}))
    script = workdir / "lefpins.py"
    script.write_text(SCRIPT)
    run(["klayout", "-b", "-r", str(script.resolve()), "-rd", f"cfg_path={cfg.resolve()}"],
        workdir, workdir / f"{cell}.lefpins.log")
    return json.loads(out.read_text())
