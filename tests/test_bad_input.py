# SPDX-License-Identifier: Apache-2.0
"""Bad input: a one-line error naming the value, exit 2, nothing half-written in build/."""
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES
from trapeza.cli import main

TRAPEZA = Path(sys.executable).with_name("trapeza")


@pytest.mark.parametrize("case, needle", [
    ("w_below_min.toml", "pfal_buf_1.wn = 0.3 um is below the minimum W"),
    ("malformed.toml", "is malformed"),
    ("off_grid.toml", "pfal_buf_1.wn = 0.4213 um is off the 5 nm grid"),
])
def test_bad_sizing(tmp_path, case, needle):
    p = subprocess.run([str(TRAPEZA), "cells", "--out", str(tmp_path / "b"), "--sizing",
                        str(CASES / "sizing" / case), "--cells", "trapeza_pfal__buf_1"],
                       capture_output=True, text=True)
    assert p.returncode == 2
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and needle in lines[0], p.stderr
    assert not (tmp_path / "b" / "trapeza_pfal" / "cells").exists()


def test_unknown_cell(tmp_path, capsys):
    assert main(["cells", "--out", str(tmp_path), "--cells", "trapeza_pfal__nand9_1"]) == 2
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and "unknown cell 'trapeza_pfal__nand9_1'" in err[0]
    assert not any(tmp_path.iterdir())


def test_missing_tool_named(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert main(["cells", "--out", str(tmp_path / "b")]) == 2
    err = capsys.readouterr().err
    assert "not on PATH: magic, netgen, ngspice, klayout" in err


def test_missing_pdk_named(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert main(["cells", "--out", str(tmp_path / "b")]) == 2
    assert "process kit not found: $PDK_ROOT/sky130A" in capsys.readouterr().err
