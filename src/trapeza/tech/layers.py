# SPDX-License-Identifier: Apache-2.0
"""The one SKY130 layer table: each layer's Magic type, GDS layer/datatype (drawing, and
pin and label where the kit has them) and LEF name. No other module writes a GDS number;
the smaller tables (the LEF pin check's layers, the block's contact cuts, the kit XOR's
layers, a routed parent's layers, the pin-only metals) are derived from this one.

Sources, in the kit under $PDK_ROOT/sky130A/libs.tech:
- GDS numbers: klayout/tech/sky130A.lyp, each `<name>layer.purpose - L/D</name>`
  (e.g. `li1.drawing - 67/20`, `li1.pin - 67/16`, `li1.label - 67/5`,
  `prBoundary.boundary - 235/4`); the same numbers as magic/sky130A.tech's
  `cifoutput` style gdsii (`calma L D` of LI, LIPIN, LITXT, ..., BOUND 235 4; the pwell
  pin SUBPIN 122 16 and label SUBTXT 64 59).
- Magic types: magic/sky130A.tech `types` (locali, viali, metal1, via1, ...).
- LEF names: magic/sky130A.tech `lef` (routing li1, met1..met5; cut mcon, via, via2..via4;
  masterslice nwell, pwell), as in the kit's tech LEF.
"""
from __future__ import annotations

from dataclasses import dataclass

LD = tuple[int, int]   # GDS (layer, datatype)


@dataclass(frozen=True)
class Layer:
    name: str               # the kit's layer name (sky130A.lyp)
    magic: str | None       # the Magic type drawing it; None: several (ndiff, pdiff, ...)
    drawing: LD             # for prBoundary its boundary purpose
    pin: LD | None = None
    label: LD | None = None
    lef: str | None = None  # LEF layer name; None: not a LEF layer


LAYERS: dict[str, Layer] = {r.name: r for r in (
    #     name          Magic     drawing    pin        label     LEF
    Layer("nwell",      "nwell",  (64, 20), (64, 16),  (64, 5),  "nwell"),
    Layer("pwell",      "pwell",  (64, 44), (122, 16), (64, 59), "pwell"),
    Layer("diff",       None,     (65, 20), (65, 16),  (65, 6)),    # ndiff, pdiff, ...
    Layer("tap",        None,     (65, 44), (65, 48),  (65, 5)),    # psubdiff, nsubdiff
    Layer("poly",       "poly",   (66, 20), (66, 16),  (66, 5)),
    Layer("licon",      None,     (66, 44), (66, 58)),   # kit: licon1; ndiffc, polycont, ...
    Layer("li1",        "locali", (67, 20), (67, 16),  (67, 5),  "li1"),
    Layer("mcon",       "viali",  (67, 44), (67, 48),  None,     "mcon"),
    Layer("met1",       "metal1", (68, 20), (68, 16),  (68, 5),  "met1"),
    Layer("via",        "via1",   (68, 44), (68, 58),  None,     "via"),
    Layer("met2",       "metal2", (69, 20), (69, 16),  (69, 5),  "met2"),
    Layer("via2",       "via2",   (69, 44), (69, 58),  None,     "via2"),
    Layer("met3",       "metal3", (70, 20), (70, 16),  (70, 5),  "met3"),
    Layer("via3",       "via3",   (70, 44), (70, 48),  None,     "via3"),
    Layer("met4",       "metal4", (71, 20), (71, 16),  (71, 5),  "met4"),
    Layer("via4",       "via4",   (71, 44), (71, 48),  None,     "via4"),
    Layer("met5",       "metal5", (72, 20), (72, 16),  (72, 5),  "met5"),
    # Magic writes a cell's FIXED_BBOX (its abutment box) here (cifoutput layer BOUND)
    Layer("prBoundary", None,     (235, 4)),
)}

BOUNDARY: LD = LAYERS["prBoundary"].drawing
# li1 up to met5 with their cuts: what a router draws
ROUTING = ("li1", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4",
           "met5")
METALS = ("met1", "met2", "met3", "met4", "met5")


def by_lef(name: str) -> Layer:
    """The row whose LEF name is `name`."""
    for r in LAYERS.values():
        if r.lef == name:
            return r
    raise KeyError(f"no layer with LEF name {name!r}")


def gds_spec(ld: LD | None) -> str | None:
    """'L/D' of a (layer, datatype), None for None."""
    return None if ld is None else f"{ld[0]}/{ld[1]}"
