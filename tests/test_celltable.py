# SPDX-License-Identifier: Apache-2.0
"""docs/cells.md equals its regeneration from a fresh build with checks and the committed
characterization."""
import pytest

from trapeza.library import celltable
from trapeza.library.build import build_library
from trapeza.library.cells import CELLS
from trapeza.library.views import VIEWS
from trapeza.paths import DOCS


@pytest.mark.magic
@pytest.mark.klayout
@pytest.mark.netgen
def test_cell_table_is_current(R, T, sizing, tmp_path):
    built = build_library(list(CELLS), tmp_path, jobs=1, progress=lambda s: None)
    rows = celltable.rows(R, T, sizing, {r["cell"]: r for r in built}, VIEWS)
    assert len(rows) == len(CELLS)
    logic = [r for r in rows if CELLS[r["cell"]].kind == "logic"]
    assert all(r["energy_fj"] and 1 < r["energy_fj"] < 100 for r in logic), logic
    assert all(r["lvs"] in ("match", "no devices") for r in rows)
    text = celltable.markdown(rows)
    assert (DOCS / "cells.md").read_text() == text, \
        "docs/cells.md is stale: run `trapeza celltable`"
