# SPDX-License-Identifier: Apache-2.0
"""What every CI run must be (issue 16): nothing skipped, one thread per ngspice run, no
limit in seconds, fixed seeds, every fixture a test reads committed, and a .ci/run that
installs what it uses and runs from an empty HOME."""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from trapeza import tools

REPO = Path(__file__).resolve().parents[1]
TESTS = REPO / "tests"
SRC = REPO / "src" / "trapeza"
# Spelled in pieces so that this file does not match its own scan.
SK, XF = "sk" + "ip", "x" + "fail"
FORBIDDEN = [rf"pytest\.{SK}\(", rf"mark\.{SK}\b", rf"{SK}if", XF, rf"importor{SK}",
             "--de" + "select", "collect_" + "ignore", "--ig" + r"nore\b", r"pytest.*\s-[km]\s",
             "config.hook.pytest_de" + "selected"]


def _scan(paths, patterns) -> list[str]:
    hits = []
    for p in paths:
        for k, ln in enumerate(p.read_text().splitlines(), 1):
            name = p.relative_to(REPO) if p.is_relative_to(REPO) else p.name
            hits += [f"{name}:{k}: {ln.strip()}" for pat in patterns
                     if re.search(pat, ln)]
    return hits


def test_nothing_in_the_suite_skips_or_deselects():
    files = sorted(TESTS.rglob("*.py")) + [REPO / f for f in ("Makefile", "pyproject.toml",
                                                              ".ci/run")]
    assert _scan(files, FORBIDDEN) == []
    assert not any((REPO / f).exists() for f in ("pytest.ini", "tox.ini", "setup.cfg"))


def test_the_scan_finds_each_way_to_skip(tmp_path):
    ways = [f"pytest.{SK}('x')", f"@pytest.mark.{SK}", f"@pytest.mark.{SK}if(1, reason='')",
            f"@pytest.mark.{XF}", f"m = pytest.importor{SK}('m')", "pytest --de" + "select a",
            "collect_" + "ignore = ['a']", "pytest --ig" + "nore=tests/a", "pytest -" + "k fast",
            "$(BIN)/pytest -" + "m 'not magic'", "config.hook.pytest_de" + "selected(items=[])"]
    for w in ways:
        (tmp_path / "f.py").write_text(f"x = 1\n{w}\n")
        assert len(_scan([tmp_path / "f.py"], FORBIDDEN)) == 1, w
    (tmp_path / "f.py").write_text("$(PY) -m venv .venv\nskipped = 0\n--ignored\n")
    assert _scan([tmp_path / "f.py"], FORBIDDEN) == []


_CASES = {
    "skipped": f"import pytest\ndef test_a():\n    pytest.{SK}('no')\n",
    "skip if": f"import pytest\n@pytest.mark.{SK}if(True, reason='r')\ndef test_a():\n    pass\n",
    "expected failure": f"import pytest\n@pytest.mark.{XF}\ndef test_a():\n    assert 0\n",
    "missing module": f"import pytest\nnope = pytest.importor{SK}('trapeza_nokit')\n"
                      "def test_a():\n    pass\n",
}


def _pytest(tmp_path: Path, body: str, *args: str):
    (tmp_path / "test_case.py").write_text(body)
    env = {**os.environ, "PYTHONPATH": str(TESTS)}
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no_skips", "-p",
                           "no:cacheprovider", "-c", os.devnull, "--rootdir", str(tmp_path),
                           str(tmp_path), *args], capture_output=True, text=True, env=env)


@pytest.mark.parametrize("kind", sorted(_CASES))
def test_a_run_with_a_test_not_run_fails(tmp_path, kind):
    p = _pytest(tmp_path, _CASES[kind])
    assert p.returncode == 1, p.stdout
    assert "tests not run (issue 16" in p.stdout and "test_case.py" in p.stdout


def test_a_deselected_test_fails_the_run_and_a_clean_run_passes(tmp_path):
    body = "def test_one():\n    pass\ndef test_two():\n    pass\n"
    p = _pytest(tmp_path, body, "-k", "two")
    assert p.returncode == 1 and "test_case.py::test_one (deselected)" in p.stdout, p.stdout
    p = _pytest(tmp_path, body)
    assert p.returncode == 0, p.stdout


# ----------------------------------------------------------------------------- determinism
def test_every_ngspice_run_goes_through_one_runner():
    py = sorted(SRC.rglob("*.py")) + sorted(TESTS.rglob("*.py"))
    calls = _scan(py, [r"""["']ngspice["'],\s*["']-b"""])
    assert len(calls) == 1 and calls[0].startswith("src/trapeza/tools/__init__.py:"), calls
    threads = _scan(py, [r"num_threads\s*" + "=", "OMP_NUM_" + "THREADS"])
    assert len(threads) == 2 and all(t.startswith("src/trapeza/tools/__init__.py:") for t in threads)


@pytest.mark.spice
def test_ngspice_runs_on_one_thread(tmp_path):
    deck = tmp_path / "threads.spice"
    deck.write_text("* threads\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n"
                    "echo \"THREADS $num_threads\"\nquit\n.endc\n.end\n")
    assert re.search(r"^THREADS 1$", tools.ngspice(deck), re.M)


def test_no_limit_in_seconds_and_every_draw_seeded():
    py = sorted(SRC.rglob("*.py")) + sorted(TESTS.rglob("*.py"))
    assert _scan(py, [r"\btime" + r"out\s*=", r"pytest\.mark\.time" + "out"]) == []
    # random draws only from a generator with a seed given where it is made
    assert _scan(py, [r"random\.Random\(\s*\)", r"\brandom\.(random|randint|choice|shuffle|"
                      r"sample|getrandbits|seed)\(", r"np\.random\.(?!default_rng\(\d)"]) == []


def _hidden(root: Path) -> list[str]:
    """Files under tests/cases and tests/fixtures that an ignore pattern hides from git."""
    return subprocess.run(["git", "ls-files", "--others", "--ignored", "--exclude-standard",
                           "tests/cases", "tests/fixtures"], cwd=root, capture_output=True,
                          text=True, check=True).stdout.split()


def test_every_fixture_a_test_reads_is_committed(tmp_path):
    assert _hidden(REPO) == []
    # the check sees a fixture that the project's .gitignore would hide (*.def, *.log ...)
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    (tmp_path / ".gitignore").write_text((REPO / ".gitignore").read_text())
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    for f in ("routed.def", "run.log", "crc.json"):
        (tmp_path / "tests" / "cases" / f).write_text("x\n")
    assert _hidden(tmp_path) == ["tests/cases/routed.def", "tests/cases/run.log"]
    tracked = set(subprocess.run(["git", "ls-files", "tests"], cwd=REPO, capture_output=True,
                                 text=True, check=True).stdout.split())
    for d in ("cases", "fixtures"):
        files = [p for p in (TESTS / d).rglob("*") if p.is_file()]
        assert files
        assert [str(p.relative_to(REPO)) for p in files
                if str(p.relative_to(REPO)) not in tracked] == []


# ----------------------------------------------------------------------------- .ci/run
def test_ci_run_installs_what_it_uses_and_runs_from_an_empty_home():
    text = (REPO / ".ci" / "run").read_text()
    code = "\n".join(ln for ln in text.splitlines() if not ln.lstrip().startswith("#"))
    assert len(re.findall(r"apt-get update", code)) == 1
    assert re.search(r"apt-get install -y", code)
    assert re.search(r'export HOME="?\$\(mktemp -d\)"?', code)
    assert re.search(r"^\s*make test\b", code, re.M)
    assert "trapeza shortfalls" in code
