# SPDX-License-Identifier: Apache-2.0
"""The package by stage (issue 18): every module in a stage, each stage importing only the
ones below it, no import cycle, no function over 80 lines, no private name used outside its
module. Damaged copies of the package, one per kind, each just past its limit, must fail."""
import shutil
from pathlib import Path

import pytest

from structure import LIMIT, STAGES, cycles, findings

PKG = Path(__file__).parents[1] / "src" / "trapeza"


def test_the_package_holds_its_structure():
    got = findings(PKG)
    assert {k: v for k, v in got.items() if v} == {}
    assert {p.name for p in PKG.iterdir() if p.is_dir() and p.name != "__pycache__"} == \
        set(STAGES)


def _function(lines: int) -> str:
    body = "".join(f"    x{k} = {k}\n" for k in range(lines - 2))
    return f"\n\ndef padded():\n{body}    return 0\n"


DAMAGE = {
    "upward imports": lambda p: (p / "tech" / "names.py").open("a").write(
        "\nfrom ..designs import crc  # noqa\n"),
    "import cycles": lambda p: (p / "library" / "sizing.py").open("a").write(
        "\nfrom . import views  # noqa\n"),
    "long functions": lambda p: (p / "sim" / "waves.py").open("a").write(_function(LIMIT + 1)),
    "private names used across modules": lambda p: (p / "assembly" / "tiler.py").open("a").write(
        "\nfrom ..tools import magic as _m\n\n\ndef _x():\n    return _m.private_name_x\n"
        "\n\nfrom ..tools.magic import _hidden  # noqa\n"),
    "loose modules": lambda p: (p / "helpers.py").write_text('"""loose."""\n'),
}


@pytest.mark.parametrize("kind", DAMAGE)
@pytest.mark.damage("a copy of the package with one upward import, one cycle, one function of "
                    "81 lines, one private name imported, one loose module")
def test_a_damaged_copy_is_caught(kind, tmp_path):
    pkg = tmp_path / "trapeza"
    shutil.copytree(PKG, pkg, ignore=shutil.ignore_patterns("__pycache__"))
    DAMAGE[kind](pkg)
    got = findings(pkg)
    assert got[kind], got
    assert not any(v for k, v in got.items() if k not in (kind, "upward imports"))


def test_a_function_of_exactly_the_limit_passes(tmp_path):
    pkg = tmp_path / "trapeza"
    shutil.copytree(PKG, pkg, ignore=shutil.ignore_patterns("__pycache__"))
    (pkg / "sim" / "waves.py").open("a").write(_function(LIMIT))
    assert findings(pkg)["long functions"] == []


def test_import_cycles_are_found():
    g = {"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}, "e": set()}
    assert cycles(g) == [["a", "b", "c"]]
    assert cycles({"a": {"b"}, "b": set()}) == []
