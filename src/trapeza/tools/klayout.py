# SPDX-License-Identifier: Apache-2.0
"""The kit's KLayout DRC deck (sky130A_mr.drc) with FEOL and BEOL on, parsed from its report."""
from __future__ import annotations

import re
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .. import TrapezaError
from . import pdk, run

_POINT = re.compile(r"\(\s*(-?[\d.]+)\s*,\s*(-?[\d.]+)")


def drc(gds: Path, top: str) -> dict:
    """Returns {'count': items, 'why': {rule: n}, 'at': [(x_um, y_um, rule)]}, the point
    being the first vertex of each item's marker."""
    gds = gds.resolve()
    report = gds.with_suffix(".lyrdb")
    report.unlink(missing_ok=True)
    deck = pdk() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
         "-rd", f"report={report}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
         "-rd", "thr=1"], gds.parent, gds.with_suffix(".klayout.log"))
    if not report.exists():
        raise TrapezaError(f"klayout wrote no report for {top}")
    items = ET.parse(report).getroot().find("items")
    at = []
    for i in items.findall("item"):
        rule = i.find("category").text.strip("'")
        m = _POINT.search(i.findtext("values/value", ""))
        at.append((float(m.group(1)), float(m.group(2)), rule) if m else (None, None, rule))
    rules = Counter(r for _, _, r in at)
    return {"count": len(at), "why": dict(rules), "at": at}
