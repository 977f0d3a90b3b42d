# SPDX-License-Identifier: Apache-2.0
"""Names every stage shares: the cell library's name (cells are <LIB>__<base>_<drive>) and
how a cell's inputs follow from its logic function (Verilog operators over the true input
rails, each input X with its complement X_N). Imports nothing of the package."""
from __future__ import annotations

import re

LIB = "trapeza_pfal"


def inputs_of(function: dict[str, str]) -> list[str]:
    """True-rail logic inputs of a function {output: expression}, sorted (A, B, R, S)."""
    return sorted({t for e in function.values() for t in re.findall(r"[A-Z][A-Z0-9]*", e)})
