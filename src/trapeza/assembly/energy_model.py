# SPDX-License-Identifier: Apache-2.0
"""The adiabatic energy model of a routed plan, from its extraction (issue 20, item 3):

    E per cycle = sum over instances of  2 (R C / T) C V^2  +  1/2 C V_res^2

C: the instance's output rail, the mean of its two rails' extracted capacitance (the flat
C-only values, coupling included; parasitics.net_totals) plus the bench's load where the
rail is a top output; in each cycle one rail charges over one ramp T and is recovered over
another, each dissipating (R C / T) C V^2 (T >> R C). R: the extracted resistance of the
rail's wiring (the sum of its resistor network, an upper bound of the path) plus the
channel of the pfet that charges it (sim.devices: mean over the ramp above V_res, at the
corner). V_res: the residual the cell's characterization measured on a recovered rail
(about |Vtp|: the pfet stops conducting there); its charge is lost, not recovered, when the
rail is pulled down, which the model counts once a cycle per instance (an upper bound).

What the model leaves out, and so where it parts from the measurement: the evaluation
network's nfets charging the rail below |Vtp| (non-adiabatic, through a threshold drop),
the charge the inputs hand to and take from their drivers, and leakage over the cycle
(linear in T, so it rises at the longest ramps)."""
from __future__ import annotations

import json
import statistics
from collections import defaultdict
from pathlib import Path

from ..formats import parasitics
from ..library.cells import CELLS
from ..library.sizing import DEFAULT_SIZING, load_sizing
from ..library.views import VIEWS
from ..sim.devices import mean_resistance, pfet_resistance
from ..tech.corners import corner
from ..tech.rules import default_rules
from .layout import extracted_nodes
from .plan import Plan


def instance_rc(pl: Plan, layout_dir: Path) -> dict[str, tuple[float, float]]:
    """{instance: (C of one output rail in F, R of its wiring in ohm)} from the flat R+C
    extraction (mean over the two rails)."""
    info = json.loads((layout_dir / "layout.json").read_text())
    nodes = extracted_nodes(layout_dir, pl.name, info["inst_paths"])
    s = parasitics.top(layout_dir / "flat" / f"{pl.name}.rc.spice")
    cap = parasitics.net_totals(s)
    net = parasitics.net_of(s)
    res: dict[str, float] = defaultdict(float)
    for a, _, r in s.res:
        res[net[a]] += r
    out = {}
    for i in pl.insts:
        rails = [parasitics.net_name(nodes(i, p)) for p in ("Y", "Y_N")]
        out[i.name] = (statistics.fmean(cap[n] for n in rails) * 1e-15,
                       statistics.fmean(res.get(n, 0.0) for n in rails))
    return out


def cell_residuals(corner_name: str) -> dict[str, float]:
    """The residual (V) each logic cell leaves on a recovered rail at the corner, from the
    committed characterization data (mean over its two rails)."""
    d = json.loads((VIEWS / "char" / f"{corner_name}.json").read_text())
    return {n: statistics.fmean(c["residual"].values()) for n, c in d["cells"].items()}


def model(pl: Plan, layout_dir: Path, corner_name: str, ramps: list[float], cload: float,
          workdir: Path) -> dict:
    """The model's energy per cycle (J) at each ramp T (s), its two parts, and the R and C
    behind them."""
    c = corner(corner_name)
    sizing = load_sizing(DEFAULT_SIZING, default_rules())
    vres = cell_residuals(corner_name)
    rc = instance_rc(pl, layout_dir)
    sweeps: dict[tuple, dict] = {}       # one DC sweep per pfet size
    r_ch: dict[tuple, float] = {}        # its mean above each cell's residual
    adiabatic_T = residue = 0.0          # adiabatic_T: the adiabatic part times T (J s)
    for i in pl.insts:
        size = CELLS[i.cell].size(sizing)
        wl = (size["wp"], size["lp"])
        key = (*wl, vres[i.cell])
        if wl not in sweeps:
            sweeps[wl] = pfet_resistance(corner_name, *wl, workdir)
        if key not in r_ch:
            r_ch[key] = mean_resistance(sweeps[wl], vres[i.cell])
        C, r_wire = rc[i.name]
        if i.conns["Y"] in pl.outputs:
            C += cload
        adiabatic_T += 2 * (r_ch[key] + r_wire) * C * C * c.vdd ** 2
        residue += 0.5 * C * vres[i.cell] ** 2
    return {"per_cycle": {T: adiabatic_T / T + residue for T in ramps},
            "adiabatic_times_T": adiabatic_T, "residue": residue,
            "r_channel": {f"wp={k[0]} nm lp={k[1]} nm above {k[2]:.3f} V": v
                          for k, v in r_ch.items()},
            "c_total": sum(C for C, _ in rc.values()) + cload * len(
                [i for i in pl.insts if i.conns["Y"] in pl.outputs])}
