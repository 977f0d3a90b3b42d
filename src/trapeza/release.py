# SPDX-License-Identifier: Apache-2.0
"""`trapeza release` (`make release`): bump the version and tag it, never while the list of
figures not met (docs/shortfalls.toml) holds a row. The version lives in one place,
src/trapeza/__init__.py (pyproject.toml reads it from there)."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

from . import TrapezaError
from . import shortfalls

VERSION_FILE = Path("src") / "trapeza" / "__init__.py"
VERSION_RE = re.compile(r'^__version__ = "(\d+)\.(\d+)\.(\d+)"$', re.M)


def _git(root: Path, *args: str) -> str:
    p = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True)
    if p.returncode != 0:
        raise TrapezaError(f"git {' '.join(args)}: {(p.stderr or p.stdout).strip()}")
    return p.stdout


def next_version(text: str) -> str:
    m = VERSION_RE.search(text)
    if not m:
        raise TrapezaError(f"{VERSION_FILE}: no line like __version__ = \"0.1.0\"")
    major, minor, _ = map(int, m.groups())
    return f"{major}.{minor + 1}.0"


def release(root: Path) -> str:
    """Refuse (one line naming every row) while the list holds a row, or on a dirty tree;
    otherwise commit the bumped version and tag it. Returns the new version."""
    if rows := shortfalls.load(root):
        raise TrapezaError(f"release refused: {len(rows)} figures not met in "
                           f"{shortfalls.LIST}: {', '.join(r.id for r in rows)}")
    if dirty := _git(root, "status", "--porcelain").strip():
        raise TrapezaError(f"release refused: uncommitted changes ({dirty.splitlines()[0]} ...)")
    vf = root / VERSION_FILE
    text = vf.read_text()
    new = next_version(text)
    if _git(root, "tag", "--list", f"v{new}").strip():
        raise TrapezaError(f"release refused: tag v{new} exists")
    vf.write_text(VERSION_RE.sub(f'__version__ = "{new}"', text, count=1))
    _git(root, "commit", "-q", "-m", f"release v{new}", "--", str(VERSION_FILE))
    _git(root, "tag", "-a", f"v{new}", "-m", f"trapeza v{new}")
    return new


def add_arguments(p) -> None:
    p.add_argument("--root", type=Path, default=shortfalls.REPO,
                   help="the git tree to release (default: this one)")


def run_cli(args) -> int:
    print(f"trapeza: released v{release(args.root.resolve())}")
    return 0
