# SPDX-License-Identifier: Apache-2.0
from pathlib import Path

import pytest

from trapeza.sizing import DEFAULT_SIZING, load_sizing
from trapeza.tech.rules import default_rules
from trapeza.template import DEFAULT

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def R():
    return default_rules()


@pytest.fixture(scope="session")
def T():
    return DEFAULT


@pytest.fixture(scope="session")
def sizing(R):
    return load_sizing(DEFAULT_SIZING, R)


@pytest.fixture(scope="session")
def views_cache(tmp_path_factory, R, T, sizing):
    """Build a cell's views (no checks) once per test session worker."""
    from trapeza.build import build_cell
    from trapeza.cells import CELLS, LIB
    root = tmp_path_factory.mktemp("views")
    done = {}

    def get(name):
        if name not in done:
            build_cell(CELLS[name], R, T, sizing, root, check=False)
            done[name] = root / LIB / "cells" / name
        return done[name]
    return get
