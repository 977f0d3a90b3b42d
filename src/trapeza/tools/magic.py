# SPDX-License-Identifier: Apache-2.0
"""Magic in batch: DRC (full style), LVS and R+C extraction, LEF and GDS.
Each function writes a short Tcl script beside the cell and parses what Magic prints."""
from __future__ import annotations

import re
from pathlib import Path

from .. import TrapezaError
from ..formats import parasitics
from . import pdk, run

LEF_CLASS = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def run_tcl(workdir: Path, tag: str, body: str, paths=()) -> str:
    """Run `body` in batch Magic (kit magicrc) from workdir, with `paths` added to the
    cell search path; returns the output (also in <tag>.log)."""
    script = workdir / f"{tag}.tcl"
    script.write_text("".join(f"addpath {p}\n" for p in paths) + body + "\nquit -noprompt\n")
    rc = pdk() / "libs.tech" / "magic" / "sky130A.magicrc"
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
               workdir, workdir / f"{tag}.log")


def drc_tcl(cell: str) -> str:
    """Load `cell` and run drc(full) on it, printing the total and every error box (um)."""
    return f"""load {cell}
select top cell
drc style drc(full)
drc check
drc catchup
puts "TRAPEZA_DRC_COUNT [drc list count total]"
foreach {{why boxes}} [drc listall why] {{
  foreach b $boxes {{ puts "TRAPEZA_DRC_AT [lmap v $b {{expr {{$v * 0.005}}}}] $why" }}
}}
"""


def parse_drc(out: str, where: str) -> dict:
    """{'count': n, 'why': {reason: n}, 'at': [(box, reason)]} from drc_tcl's output."""
    m = re.search(r"^TRAPEZA_DRC_COUNT (\d+)$", out, re.M)
    if not m:
        raise TrapezaError(f"magic drc: no count in the output ({where})")
    at = re.findall(r"^TRAPEZA_DRC_AT (\S+ \S+ \S+ \S+) (.*)$", out, re.M)
    why: dict[str, int] = {}
    for _, w in at:
        why[w] = why.get(w, 0) + 1
    return {"count": int(m.group(1)), "why": why, "at": at}


def drc(workdir: Path, cell: str, gds: bool = True) -> dict:
    """drc(full) on `cell` (its .mag in workdir): parse_drc's dict. Also writes <cell>.gds
    when gds is set, so KLayout checks the same layout."""
    out = run_tcl(workdir, f"drc_{cell}",
                 drc_tcl(cell) + (f"gds write {cell}.gds\n" if gds else ""))
    return parse_drc(out, str(workdir))


def gds_drc(gds: Path, top: str) -> dict:
    """drc(full) on `top` of a GDS read into Magic: parse_drc's dict. Magic runs in the
    GDS's folder with no cell path added, so every cell comes from the GDS; give the GDS
    a folder of its own when another layout of the same cells (.mag, ext/) is about."""
    out = run_tcl(gds.parent, f"drc_{gds.stem}", f"gds read {gds.name}\n" + drc_tcl(top))
    return parse_drc(out, str(gds))


def gds_extract(gds: Path, top: str) -> Path:
    """`top` of a GDS read into Magic (as in gds_drc), extracted for LVS (ext2spice lvs)
    into <gds stem>.lvs.spice beside the GDS."""
    spice = gds.with_name(f"{gds.stem}.lvs.spice")
    spice.unlink(missing_ok=True)
    run_tcl(gds.parent, f"extract_{gds.stem}",
            f"gds read {gds.name}\nload {top}\n" + extract_tcl("ext") + lvs_tcl(spice.name))
    if not spice.exists():
        raise TrapezaError(f"magic wrote no {spice.name} for {gds}")
    return spice


def extract_tcl(ext: str) -> str:
    """Tcl, the top cell loaded: `extract all` into the folder `ext`."""
    return f"""select top cell
file mkdir {ext}
extract path {ext}
extract all
"""


def lvs_tcl(spice: str, ext: str = "ext") -> str:
    """Tcl, after extract_tcl(ext): the LVS netlist (ext2spice lvs) into the file `spice`."""
    return f"ext2spice lvs\next2spice -p {ext} -o {spice}\n"


def flatten_tcl(top: str, flat: str) -> str:
    """Tcl: `top` flattened into a new cell `flat`, saved as <flat>.mag."""
    return f"load {top}\nflatten {flat}\nload {flat}\nsave {flat}\n"


def def_merge_tcl(tech_lef: Path, cells: list[str], top: str) -> str:
    """Tcl: the cells' full layouts loaded first (so `def read` places them, not LEF
    abstracts), the routed <top>.def read over them into <top>.mag and <top>.gds; prints
    the top's children (def_children reads them)."""
    return (f"lef read {tech_lef}\n" + "".join(f"load {n}\n" for n in cells) +
            f"load {top} -silent\ndef read {top}.def\nselect top cell\n"
            f'puts "TRAPEZA_CHILDREN [cellname list children]"\n'
            f"save {top}\ngds write {top}.gds\n")


def def_children(out: str) -> set[str]:
    """The children def_merge_tcl printed."""
    m = re.search(r"^TRAPEZA_CHILDREN (.*)$", out, re.M)
    if not m:
        raise TrapezaError("magic def merge: no children printed")
    return set(m.group(1).split())


def rc_tcl(stem: str, ext: str) -> str:
    """Tcl, after extract_tcl(ext): the two netlists that parasitics.merge joins, from the
    one extraction: <stem>.c.spice (C only: substrate and coupling, each once) and
    <stem>.raw.spice (extresist's R+C, its capacitance counted twice: Magic issue 550)."""
    return f"""ext2spice lvs
ext2spice cthresh 0
ext2spice -p {ext} -o {stem}.c.spice
extresist tolerance 10
extresist all
ext2spice rthresh 0
ext2spice extresist on
ext2spice -p {ext} -o {stem}.raw.spice
ext2spice extresist off
"""


def rc_netlist(workdir: Path, stem: str, out: Path) -> Path:
    """Join rc_tcl's two netlists into `out` (parasitics.merge) and check every net's total C
    against the C-only one (parasitics.compare); raises naming the worst nets."""
    raw, conly = (parasitics.top(workdir / f"{stem}.{k}.spice") for k in ("raw", "c"))
    merged = parasitics.merge(raw, conly)
    bad = parasitics.compare(merged, conly)
    if bad:
        raise TrapezaError(f"{out.name}: per-net capacitance off the C-only extraction: "
                           + "; ".join(bad[:3]))
    return parasitics.write(merged, out, f"R+C of {raw.name}: extresist's R, the C-only "
                                  f"extraction's C (trapeza.parasitics)")


def views(workdir: Path, cell: str, lef_class: str, site: str, pex: bool = True) -> dict[str, Path]:
    """Extract (LVS netlist and, with pex, C-only and R+C netlists), write LEF and GDS for
    `cell`. Cells without devices get no R+C netlist: Magic 8.3.629's extresist crashes
    on them."""
    run_tcl(workdir, f"views_{cell}", f"""
load {cell}
{extract_tcl("ext")}{lvs_tcl(f"{cell}.lvs.spice")}{rc_tcl(cell, "ext") if pex else ""}
property LEFclass {{{lef_class}}}
property LEFsite {site}
property LEFsymmetry {{X Y}}
lef write {cell}.lef
gds write {cell}.gds
""")
    kinds = ("lvs.spice", "c.spice", "raw.spice", "lef", "gds") if pex else ("lvs.spice", "lef", "gds")
    res = {k: workdir / f"{cell}.{k}" for k in kinds}
    for k, p in res.items():
        if not p.exists() or p.stat().st_size == 0:
            raise TrapezaError(f"magic did not write {p.name} for {cell}")
    if pex:
        res["pex.spice"] = rc_netlist(workdir, cell, workdir / f"{cell}.pex.spice")
    return res
