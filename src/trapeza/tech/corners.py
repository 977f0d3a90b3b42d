# SPDX-License-Identifier: Apache-2.0
"""The one table of corners and the one reference point.

A corner is named as the kit's cell libraries name theirs, process_temperature_voltage
(tt_025C_1v80, ff_n40C_1v95): `corner` reads the model section, the temperature and VDD
from the name. CORNERS are the characterized ones (each paired with an RC corner in
timing.toml). The reference point is where datasheets, checks and the macro Liberty read a
single number: power-clock ramp REF_RAMP, REF_LOAD on each output rail, and the stated
swing of every PFAL rail in hold (SWING), with the bound on any rail in recovery and idle
(RESIDUAL_LIMIT). Imports nothing of the package but its error."""
from __future__ import annotations

import re
from dataclasses import dataclass

from .. import TrapezaError

CORNERS = ("tt_025C_1v80", "ss_100C_1v60", "sf_025C_1v80", "fs_025C_1v80", "ff_n40C_1v95")
REF_CORNER = "tt_025C_1v80"
REF_RAMP = 25e-9                  # s, the power-clock ramp of the reference point
REF_LOAD = 10e-15                 # F, on each output rail
SWING = 0.9                       # stated swing, every logic cell: hi >= 0.9 VDD, lo <= 0.1 VDD
RESIDUAL_LIMIT = 0.6              # stated bound on any rail in recovery-end/idle, x VDD


@dataclass(frozen=True)
class Corner:
    name: str  # e.g. tt_025C_1v80
    fet: str   # the kit's model section: tt, ss, ff, sf, fs
    temp: float
    vdd: float


def corner(name: str) -> Corner:
    m = re.fullmatch(r"(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)", name)
    if not m:
        raise TrapezaError(f"corner {name!r} is not like tt_025C_1v80")
    t = float(m.group(3)) * (-1 if m.group(2) else 1)
    return Corner(name, m.group(1), t, float(f"{m.group(4)}.{m.group(5)}"))
