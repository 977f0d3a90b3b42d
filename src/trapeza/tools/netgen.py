# SPDX-License-Identifier: Apache-2.0
"""netgen LVS of a Magic extraction against a schematic, judged from the report text."""
from __future__ import annotations

from pathlib import Path

from . import pdk, run


def lvs(layout: Path, schematic: Path, cell: str, workdir: Path) -> dict:
    """Pass = 'Final result: Circuits match uniquely.' and no property errors."""
    out = (workdir / f"{cell}.lvs.txt").resolve()
    setup = pdk() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    run(["netgen", "-batch", "lvs", f"{layout.resolve()} {cell}", f"{schematic.resolve()} {cell}",
         str(setup), str(out)], workdir, workdir / f"{cell}.netgen.log")
    text = out.read_text()
    final = [ln for ln in text.splitlines() if ln.startswith("Final result:")]
    match = bool(final) and final[-1].strip() == "Final result: Circuits match uniquely."
    prop = "Property errors were found" in text
    return {"match": match and not prop, "final": final[-1] if final else "(no final result)",
            "property_errors": prop, "report": out}
