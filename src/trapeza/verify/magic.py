# SPDX-License-Identifier: Apache-2.0
"""Magic in batch: DRC (full style), LVS and R+C extraction, LEF and GDS.
Each function writes a short Tcl script beside the cell and parses what Magic prints."""
from __future__ import annotations

import re
from pathlib import Path

from .. import TrapezaError
from ..tools import pdk, run

LEF_CLASS = {"logic": "CORE", "tap": "CORE WELLTAP", "fill": "CORE SPACER"}


def _magic(workdir: Path, tag: str, body: str) -> str:
    script = workdir / f"{tag}.tcl"
    script.write_text(body + "\nquit -noprompt\n")
    rc = pdk() / "libs.tech" / "magic" / "sky130A.magicrc"
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), script.name],
               workdir, workdir / f"{tag}.log")


def drc(workdir: Path, cell: str, gds: bool = True) -> dict:
    """drc(full) on `cell` (its .mag in workdir). Returns {'count': n, 'why': {reason: n}}.
    Also writes <cell>.gds when gds is set, so KLayout checks the same layout."""
    out = _magic(workdir, f"drc_{cell}", f"""
load {cell}
select top cell
drc style drc(full)
drc check
drc catchup
puts "TRAPEZA_DRC_COUNT [drc list count total]"
foreach {{why boxes}} [drc listall why] {{ puts "TRAPEZA_DRC_WHY [llength $boxes] $why" }}
{"gds write " + cell + ".gds" if gds else ""}
""")
    m = re.search(r"^TRAPEZA_DRC_COUNT (\d+)$", out, re.M)
    if not m:
        raise TrapezaError(f"magic drc on {cell}: no count in output ({workdir})")
    why = {w: int(n) for n, w in re.findall(r"^TRAPEZA_DRC_WHY (\d+) (.*)$", out, re.M)}
    return {"count": int(m.group(1)), "why": why}


def views(workdir: Path, cell: str, lef_class: str, site: str, pex: bool = True) -> dict[str, Path]:
    """Extract (LVS netlist and, with pex, R+C netlist), write LEF and GDS for `cell`.
    Cells without devices get no R+C netlist: Magic 8.3.629's extresist crashes on them."""
    (workdir / "ext").mkdir(exist_ok=True)
    pex_tcl = f"""extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -p ext -o {cell}.pex.spice
""" if pex else ""
    _magic(workdir, f"views_{cell}", f"""
load {cell}
select top cell
extract path ext
extract all
ext2spice lvs
ext2spice -p ext -o {cell}.lvs.spice
{pex_tcl}
property LEFclass {{{lef_class}}}
property LEFsite {site}
property LEFsymmetry {{X Y}}
lef write {cell}.lef
gds write {cell}.gds
""")
    kinds = ("lvs.spice", "pex.spice", "lef", "gds") if pex else ("lvs.spice", "lef", "gds")
    res = {k: workdir / f"{cell}.{k}" for k in kinds}
    for k, p in res.items():
        if not p.exists() or p.stat().st_size == 0:
            raise TrapezaError(f"magic did not write {p.name} for {cell}")
    return res
