# SPDX-License-Identifier: Apache-2.0
"""Functional proof of a PFAL cell on its extracted netlist: every input combination,
dual-rail inputs as ideal trapezoids on phase 0, the cell on phase 1, both output rails
sampled mid-hold against the registry function. Quick and exhaustive, not a
characterization (that is charact.py): one ngspice run per cell and corner."""
from __future__ import annotations

import itertools
import re
from pathlib import Path
from string import Template as StrTemplate

from .. import TrapezaError
from .cells import CellSpec
from ..paths import BENCHES, pdk
from ..sim.decks import subckt_ports
from ..sim.stimulus import clock
from ..tech.corners import REF_LOAD, REF_RAMP, SWING, corner
from ..tools import ngspice


def truth_check(spec: CellSpec, netlist: Path, corner_name: str, workdir: Path,
                T: float = REF_RAMP, cload: float = REF_LOAD, hookup: dict | None = None) -> list[str]:
    """Returns the failures (empty when the cell is right). `hookup` renames which bench
    node a cell port is tied to (a damaged wiring, for tests)."""
    c = corner(corner_name)
    ins = spec.inputs
    combos = list(itertools.product((0, 1), repeat=len(ins))) * 2   # each twice, in order
    n = len(combos)
    node = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0", "PC": "pc1",
            "Y": "y", "Y_N": "y_n"}
    src = [f"Vpc1 pc1 0 {clock(1, T, c.vdd, n + 1)}"]
    for i, x in enumerate(ins):
        node[x], node[f"{x}_N"] = x.lower(), f"{x.lower()}_n"
        src.append(f"V{x} {x.lower()} 0 {clock(0, T, c.vdd, n, [cb[i] for cb in combos])}")
        src.append(f"V{x}_N {x.lower()}_n 0 "
                   f"{clock(0, T, c.vdd, n, [1 - cb[i] for cb in combos])}")
    node.update(hookup or {})
    ports = subckt_ports(netlist, spec.name)
    unknown = [p for p in ports if p not in node]
    if unknown:
        raise TrapezaError(f"{spec.name}: the truth bench does not know ports {unknown}")
    meas = [f"meas tran {o}{m} FIND v({o}) AT={(1 + 4 * m + 1.5) * T:.6g}"
            for m in range(n) for o in ("y", "y_n")]
    meas.append("print " + " ".join(f"y{m} y_n{m}" for m in range(n)))
    deck = StrTemplate((BENCHES / "pfal_hold.spice.tmpl").read_text()).substitute(
        cell=spec.name, models=pdk() / "libs.tech" / "combined" / "continuous", fet=c.fet,
        netlist=netlist.resolve(), temp=c.temp, vdd=c.vdd, sources="\n".join(src),
        ports=" ".join(node[p] for p in ports),
        loads=f"Cy y 0 {cload:g}\nCy_n y_n 0 {cload:g}", tstep=f"{T / 100:g}",
        tstop=f"{4 * (n + 1) * T:g}", measures="\n".join(meas))
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / f"{spec.name}.{c.name}.truth.spice"
    path.write_text(deck)
    out = ngspice(path)
    v = {k: float(x) for k, x in re.findall(r"^(y(?:_n)?\d+)\s*=\s*(\S+)", out, re.M)}
    if len(v) != 2 * n:
        raise TrapezaError(f"{spec.name} at {c.name}: ngspice gave {len(v)} of {2 * n} "
                           f"samples, see {path.with_suffix('.log')}")
    bad = []
    for m, cb in enumerate(combos):
        want = spec.evaluate(dict(zip(ins, cb)))["Y"]
        y, yn = v[f"y{m}"], v[f"y_n{m}"]
        hi, lo = (y, yn) if want else (yn, y)
        if hi < SWING * c.vdd or lo > (1 - SWING) * c.vdd:
            bad.append(f"{spec.name} {c.name} {dict(zip(ins, cb))}: Y={y:.3f} V "
                       f"Y_N={yn:.3f} V, want Y={want}")
    return bad
