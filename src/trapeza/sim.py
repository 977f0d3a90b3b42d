# SPDX-License-Identifier: Apache-2.0
"""ngspice benches on Magic-extracted (R+C) netlists, driven by four-phase trapezoidal
power-clocks. A cycle of phase k: idle, evaluate (ramp up), hold, recover (ramp down), each
one ramp time T long, phase k lagging phase 0 by k*T. Models: the kit's `combined/continuous`
FET pieces, the fastest load (see the tool notes)."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path
from string import Template as StrTemplate

from . import TrapezaError
from .tools import pdk, run

BENCHES = Path(__file__).resolve().parents[2] / "benches"


@dataclass(frozen=True)
class Corner:
    name: str  # e.g. tt_025C_1v80
    fet: str
    temp: float
    vdd: float


def corner(name: str) -> Corner:
    m = re.fullmatch(r"(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d)v(\d\d)", name)
    if not m:
        raise TrapezaError(f"corner {name!r} is not like tt_025C_1v80")
    t = float(m.group(3)) * (-1 if m.group(2) else 1)
    return Corner(name, m.group(1), t, float(f"{m.group(4)}.{m.group(5)}"))


def pc_pwl(phase: int, T: float, vdd: float, cycles: int, gate: list[int] | None = None) -> str:
    """PWL of power-clock `phase`: ramp up at (phase + 4m) T. With `gate`, cycle m is
    drawn only where gate[m] is 1 (an ideal dual-rail data rail on that phase)."""
    pts = [(0.0, 0.0)]
    for m in range(cycles):
        if gate is not None and not gate[m]:
            continue
        t0 = (phase + 4 * m) * T
        pts += [(t0, 0.0)] if t0 > pts[-1][0] else []
        pts += [(t0 + T, vdd), (t0 + 2 * T, vdd), (t0 + 3 * T, 0.0)]
    return "PWL(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in pts) + ")"


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    """Port names of `.subckt cell`, continuation ('+') lines included."""
    text = re.sub(r"\n\+", " ", netlist.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", text, re.M | re.I)
    if not m:
        raise TrapezaError(f"{netlist}: no .subckt {cell}")
    return m.group(1).split()


def hold_check(netlist: Path, cell: str, function, corner_name: str, workdir: Path,
               T: float = 25e-9, cload: float = 5e-15, data=(0, 1, 1, 0, 1)) -> dict:
    """Run the cell (dual-rail A/A_N in, Y/Y_N out, PC on phase 1) over `data`; sample both
    output rails mid-hold of each cycle and in the middle of the following idle.
    Returns {'samples': [(a, want, y, y_n, y_idle, y_n_idle)], 'vdd': v}."""
    c = corner(corner_name)
    n = len(data)
    ports = subckt_ports(netlist, cell)
    node = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "PC": "pc1",
            "A": "a", "A_N": "a_n", "Y": "y", "Y_N": "y_n"}
    missing = [p for p in ports if p not in node]
    if missing:
        raise TrapezaError(f"{cell}: bench does not know ports {missing}")
    src = [f"Vpc1 pc1 0 {pc_pwl(1, T, c.vdd, n + 1)}",
           f"Va a 0 {pc_pwl(0, T, c.vdd, n, list(data))}",
           f"Va_n a_n 0 {pc_pwl(0, T, c.vdd, n, [1 - d for d in data])}"]
    meas = []
    for m in range(n):
        th = (1 + 4 * m + 1.5) * T    # phase 1 hold centre
        ti = (1 + 4 * m + 3.5) * T    # phase 1 idle centre
        for tag, t in (("h", th), ("i", ti)):
            for out in ("y", "y_n"):
                meas.append(f"meas tran {out}_{tag}{m} FIND v({out}) AT={t:.6g}")
    meas.append("echo TRAPEZA_RESULTS")
    meas += [f"print {out}_{tag}{m}" for m in range(n) for tag in "hi" for out in ("y", "y_n")]
    deck = StrTemplate((BENCHES / "pfal_hold.spice.tmpl").read_text()).substitute(
        cell=cell, models=pdk() / "libs.tech" / "combined" / "continuous", fet=c.fet,
        netlist=netlist.resolve(), temp=c.temp, vdd=c.vdd, sources="\n".join(src),
        ports=" ".join(node[p] for p in ports),
        loads=f"Cy y 0 {cload:g}\nCy_n y_n 0 {cload:g}",
        tstep=f"{T / 100:g}", tstop=f"{4 * (n + 1) * T:g}", measures="\n".join(meas))
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{cell}.{c.name}.hold.spice"
    path.write_text(deck)
    out = run(["ngspice", "-b", path.name], workdir, path.with_suffix(".log"))
    vals = dict(re.findall(r"^(y(?:_n)?_[hi]\d+)\s*=\s*(\S+)", out, re.M))
    if len(vals) != 4 * n:
        raise TrapezaError(f"{cell} at {c.name}: ngspice gave {len(vals)} of {4 * n} samples, "
                           f"see {path.with_suffix('.log')}")
    v = {k: float(x) for k, x in vals.items()}
    samples = [(a, int(function(a)), v[f"y_h{m}"], v[f"y_n_h{m}"], v[f"y_i{m}"], v[f"y_n_i{m}"])
               for m, a in enumerate(data)]
    return {"samples": samples, "vdd": c.vdd}
