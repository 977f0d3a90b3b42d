# SPDX-License-Identifier: Apache-2.0
"""The kit's KLayout DRC deck (sky130A_mr.drc) with FEOL and BEOL on, parsed from its report."""
from __future__ import annotations

import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .. import TrapezaError
from ..tools import pdk, run


def drc(gds: Path, top: str) -> dict:
    """Returns {'count': items, 'why': {rule: n}}."""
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
    rules = Counter(i.find("category").text.strip("'") for i in items.findall("item"))
    return {"count": sum(rules.values()), "why": dict(rules)}
