# SPDX-License-Identifier: Apache-2.0
"""Tool runners: one `run`, one `ngspice` (one thread), and the Magic, netgen, KLayout and
OpenROAD drivers with their Tcl (flow/). Imports formats and tech. Also: a one-line error
when a tool or the process kit is missing."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from .. import TrapezaError
from ..paths import pdk  # noqa: F401  (the kit, for the tool drivers)

TOOLS = ("magic", "netgen", "ngspice", "klayout")
FLOW = Path(__file__).resolve().parent / "flow"   # the block flow's OpenROAD Tcl (package data)




def check_tools() -> None:
    missing = [t for t in TOOLS if shutil.which(t) is None]
    if missing:
        raise TrapezaError(f"not on PATH: {', '.join(missing)}")
    pdk()


# Runs are bounded by what they are asked to do (a deck's cycles, a layout's cells), not by
# seconds: a wall-clock limit would pass or fail a run by the machine's load.
def run(cmd: list[str], cwd: Path, log: Path, env: dict | None = None) -> str:
    """Run a tool, keep its output in `log`, return it. A tool that crashes is an error."""
    p = subprocess.run(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, text=True, env=env)
    log.write_text(p.stdout)
    if p.returncode != 0:
        raise TrapezaError(f"{cmd[0]} failed (exit {p.returncode}), see {log}")
    return p.stdout


# One thread per ngspice run, set here and nowhere else: runs go side by side instead (one
# per core), and a result does not depend on how OpenMP splits the device evaluation.
# ngspice built with OpenMP takes 2 threads unless `num_threads` is set before the circuit
# loads, which is what a .spiceinit beside the deck does (ngspice reads it from its cwd).
NGSPICE_INIT = "set num_threads=1\n"


def ngspice(deck: Path) -> str:
    """ngspice in batch on `deck`, in its folder, one thread; the output goes to
    <deck>.log and is returned. A non-zero exit is an error naming the log."""
    (deck.parent / ".spiceinit").write_text(NGSPICE_INIT)
    env = {**os.environ, "OMP_NUM_THREADS": "1"}
    return run(["ngspice", "-b", deck.name], deck.parent, deck.with_suffix(".log"), env)
