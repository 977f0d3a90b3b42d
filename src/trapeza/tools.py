# SPDX-License-Identifier: Apache-2.0
"""Where the external tools and the process kit are; a one-line error when one is missing."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from . import TrapezaError

TOOLS = ("magic", "netgen", "ngspice", "klayout")


def pdk() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "sky130A").is_dir():
        raise TrapezaError(f"process kit not found: $PDK_ROOT/sky130A (PDK_ROOT={root!r})")
    return Path(root) / "sky130A"


def check_tools() -> None:
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        raise TrapezaError(f"not on PATH: {', '.join(missing)}")
    pdk()


def run(cmd: list[str], cwd: Path, log: Path, timeout: int = 600) -> str:
    """Run a tool, keep its output in `log`, return it. A tool that crashes is an error."""
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, text=True, timeout=timeout)
    log.write_text(p.stdout)
    if p.returncode != 0:
        raise TrapezaError(f"{cmd[0]} failed (exit {p.returncode}), see {log}")
    return p.stdout
