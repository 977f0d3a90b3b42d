# SPDX-License-Identifier: Apache-2.0
"""The one SKY130 rule table (periphery rules, integer nanometres).

Every rule value a generator uses is read from here by name; no other module
holds a rule number. Values are from the SkyWater periphery rules, each beside
its rule ID as the kit's KLayout deck (sky130A_mr.drc) names it.
Not here: template choices (site, track pitch, rail width) -> template.py.
"""
from __future__ import annotations

from dataclasses import dataclass

GRID = 5  # x.1b: manufacturing grid, nm


@dataclass(frozen=True)
class Rule:
    value: int  # nm
    rule_id: str
    what: str


_TABLE = [
    # name                      nm    rule ID     description
    ("diff.width",              150, "difftap.1", "min diff/tap width"),
    ("diff.space",              270, "difftap.3", "min diff to diff spacing"),
    ("tap.licon_enclose_1dir",  120, "licon.7",   "tap encloses licon in one direction"),
    ("nwell.width",             840, "nwell.1",   "min nwell width"),
    ("nwell.space",            1270, "nwell.2a",  "min nwell spacing"),
    ("nwell.enclose_pdiff",     180, "difftap.8", "nwell encloses p+ diff"),
    ("nwell.to_ndiff",          340, "difftap.9", "nwell to n+ diff spacing"),
    ("nwell.enclose_ntap",      180, "difftap.10", "nwell encloses n+ tap"),
    ("nwell.to_ptap",           130, "difftap.11", "nwell to p+ tap spacing"),
    ("poly.width",              150, "poly.1a",   "min poly width (gate length)"),
    ("poly.space",              210, "poly.2",    "min poly spacing"),
    ("poly.to_diff",             75, "poly.4",    "poly (off gate) to diff spacing"),
    ("poly.endcap",             130, "poly.8",    "poly extends past diff (gate endcap)"),
    ("diff.past_poly",          250, "poly.7",    "diff extends past poly (source/drain)"),
    ("licon.size",              170, "licon.1",   "licon is a 0.17 square"),
    ("licon.space",             170, "licon.2",   "min licon spacing"),
    ("diff.enclose_licon",       40, "licon.5a",  "diff encloses licon"),
    ("diff.enclose_licon_1dir",  60, "licon.5c",  "diff encloses licon, one direction"),
    ("poly.enclose_licon",       50, "licon.8",   "poly encloses poly licon"),
    ("poly.enclose_licon_1dir",  80, "licon.8a",  "poly encloses poly licon, opposite sides"),
    ("licon.to_gate",            55, "licon.11",  "diff licon to gate spacing"),
    ("polylicon.to_diff",       190, "licon.14",  "poly licon to diff spacing"),
    ("npc.enclose_polylicon",   100, "licon.6",   "npc around a poly licon as Magic draws it (>=0.045)"),
    ("npc.width",               270, "npc.1",     "min npc width"),
    ("npc.space",               270, "npc.2",     "min npc spacing"),
    ("npc.to_difflicon",         90, "licon.4",   "licon on diff to npc spacing"),
    ("nsdm.width",              380, "nsdm.2",    "min nsdm width"),
    ("nsdm.space",              380, "nsdm.1",    "min nsdm spacing"),
    ("psdm.width",              380, "psdm.2",    "min psdm width"),
    ("psdm.space",              380, "psdm.1",    "min psdm spacing"),
    ("sdm.enclose_diff",        125, "psdm.5a",   "nsdm/psdm encloses diff and tap (Magic's implant grow)"),
    ("polylicon.to_psdm",       110, "licon.9",   "poly licon to psdm spacing"),
    ("li.width",                170, "li.1",      "min li1 width"),
    ("li.space",                170, "li.3",      "min li1 spacing"),
    ("li.enclose_licon_1dir",    80, "li.5",      "li1 encloses licon on two adjacent/opposite edges"),
    ("li.area",               56100, "li.6",      "min li1 area, nm^2"),
    ("mcon.size",               170, "ct.1",      "mcon is a 0.17 square"),
    ("mcon.space",              190, "ct.2",      "min mcon spacing"),
    ("m1.width",                140, "m1.1",      "min met1 width"),
    ("m1.space",                140, "m1.2",      "min met1 spacing"),
    ("m1.area",               83000, "m1.6",      "min met1 area, nm^2"),
    ("m1.enclose_mcon",          30, "m1.4",      "met1 encloses mcon"),
    ("m1.enclose_mcon_1dir",     60, "m1.5",      "met1 encloses mcon, two edges"),
    ("via.size",                150, "via.1a",    "via1 is a 0.15 square"),
    ("m1.enclose_via",           55, "via.4a",    "met1 encloses via1"),
    ("m1.enclose_via_1dir",      85, "via.5a",    "met1 encloses via1, two edges"),
    ("m2.width",                140, "m2.1",      "min met2 width"),
    ("m2.space",                140, "m2.2",      "min met2 spacing"),
    ("m2.enclose_via",           55, "m2.4",      "met2 encloses via1"),
    ("m2.enclose_via_1dir",      85, "m2.5",      "met2 encloses via1, two edges"),
    ("via.space",               170, "via.2",     "min via1 spacing"),
    ("via2.size",               200, "via2.1a",   "via2 is a 0.20 square"),
    ("via2.space",              200, "via2.2",    "min via2 spacing"),
    ("m2.enclose_via2",          40, "via2.4",    "met2 encloses via2"),
    ("m2.enclose_via2_1dir",     85, "via2.5",    "met2 encloses via2, two edges"),
    ("m3.width",                300, "m3.1",      "min met3 width"),
    ("m3.space",                300, "m3.2",      "min met3 spacing"),
    ("m3.enclose_via2",          65, "m3.4",      "met3 encloses via2"),
    ("m3.area",              240000, "m3.6",      "min met3 area, nm^2"),
    ("via3.size",               200, "via3.1",    "via3 is a 0.20 square"),
    ("via3.space",              200, "via3.2",    "min via3 spacing"),
    ("m3.enclose_via3",          60, "via3.4",    "met3 encloses via3"),
    ("m3.enclose_via3_1dir",     90, "via3.5",    "met3 encloses via3, two edges"),
    ("m4.width",                300, "m4.1",      "min met4 width"),
    ("m4.space",                300, "m4.2",      "min met4 spacing"),
    ("m4.enclose_via3",          65, "m4.3",      "met4 encloses via3"),
    ("m4.area",              240000, "m4.4a",     "min met4 area, nm^2"),
    ("mos.min_w",               420, "(device)",  "smallest W that extracts as nfet_01v8/pfet_01v8, not special_*"),
]


@dataclass(frozen=True)
class Rules:
    """Attribute access by name: rules.get('poly.space') -> 210."""

    table: dict

    def __getitem__(self, name: str) -> int:
        return self.table[name].value

    get = __getitem__

    def rule_id(self, name: str) -> str:
        return self.table[name].rule_id

    def replace(self, **changes: int) -> "Rules":
        """A copy with values changed (used by tests that damage a rule on purpose)."""
        t = dict(self.table)
        for k, v in changes.items():
            k = k.replace("__", ".")
            if k not in t:
                raise KeyError(k)
            t[k] = Rule(v, t[k].rule_id, t[k].what)
        return Rules(t)


def default_rules() -> Rules:
    t = {}
    for name, nm, rid, what in _TABLE:
        if nm % GRID:
            raise ValueError(f"rule {name} ({rid}) = {nm} nm is off the {GRID} nm grid")
        t[name] = Rule(nm, rid, what)
    return Rules(t)

