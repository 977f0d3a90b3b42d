# SPDX-License-Identifier: Apache-2.0
"""Read and check the sizing table (an input file: device W/L per cell and drive)."""
from __future__ import annotations

import tomllib
from pathlib import Path

from .. import TrapezaError
from ..paths import SIZING
from ..tech.rules import GRID, Rules

DEFAULT_SIZING = SIZING / "trapeza_pfal.toml"


def _nm(cell: str, key: str, um) -> int:
    if not isinstance(um, (int, float)) or isinstance(um, bool):
        raise TrapezaError(f"sizing: {cell}.{key} = {um!r} is not a number (micrometres)")
    nm = round(um * 1000)
    if abs(nm - um * 1000) > 1e-6 or nm % GRID:
        raise TrapezaError(f"sizing: {cell}.{key} = {um} um is off the {GRID} nm grid")
    return nm


def load_sizing(path: Path, rules: Rules) -> dict[str, dict[str, int]]:
    """Return {entry: {key: nm}}; every W and L is checked against the rule table."""
    try:
        raw = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TrapezaError(f"sizing: file {path} not found") from None
    except tomllib.TOMLDecodeError as e:
        raise TrapezaError(f"sizing: {path} is malformed: {e}") from None
    out = {}
    for cell, entry in raw.items():
        if not isinstance(entry, dict):
            raise TrapezaError(f"sizing: {cell} is not a table")
        vals = {}
        for key, um in entry.items():
            if key not in ("wn", "ln", "wp", "lp"):
                raise TrapezaError(f"sizing: {cell}.{key} is not a known key (wn, ln, wp, lp)")
            nm = _nm(cell, key, um)
            if key[0] == "w" and nm < rules["mos.min_w"]:
                raise TrapezaError(
                    f"sizing: {cell}.{key} = {um} um is below the minimum W "
                    f"{rules['mos.min_w'] / 1000} um")
            if key[0] == "l" and nm < rules["poly.width"]:
                raise TrapezaError(
                    f"sizing: {cell}.{key} = {um} um is below the minimum L "
                    f"{rules['poly.width'] / 1000} um ({rules.rule_id('poly.width')})")
            vals[key] = nm
        out[cell] = vals
    return out
