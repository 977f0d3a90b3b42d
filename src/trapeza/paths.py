# SPDX-License-Identifier: Apache-2.0
"""Where things are: the repository's folders the package reads and writes, and the process
kit. The one place that knows the package sits at src/trapeza/ in the repository (no other
module reaches up with parents[...]); it imports nothing of the package but its error."""
from __future__ import annotations

import os
from pathlib import Path

from . import TrapezaError

REPO = Path(__file__).resolve().parents[2]
BENCHES = REPO / "benches"            # SPICE bench templates
SIZING = REPO / "sizing"              # sizing tables (input files)
VIEWS = REPO / "views"                # committed views, one folder per library
DOCS = REPO / "docs"
FIXTURES = REPO / "tests" / "fixtures"


def pdk() -> Path:
    """The kit, $PDK_ROOT/sky130A; a one-line error naming $PDK_ROOT when it is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        raise TrapezaError(f"process kit not found: $PDK_ROOT/sky130A (PDK_ROOT={root!r})")
    return Path(root) / "sky130A"
