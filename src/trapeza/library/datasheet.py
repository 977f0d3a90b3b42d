# SPDX-License-Identifier: Apache-2.0
"""One-page datasheet per logic cell (markdown + PNG figures) from the characterization data:
function and truth table, pins, transistors (from the circuit description), a layout drawing
of the .mag layers, size, swing and residual, delay and energy tables, energy against ramp
time, corners passed."""
from __future__ import annotations

import re
from pathlib import Path

from .cells import CELLS
from .sizing import DEFAULT_SIZING, load_sizing
from ..tech.corners import REF_CORNER, REF_RAMP
from ..tech.rules import default_rules

LAYERS = [  # (mag layer names, colour, alpha) drawn bottom to top
    (("nwell",), "#c8c8ff", 0.5), (("ndiff", "pdiff", "psubdiff", "nsubdiff"), "#3cb44b", 0.6),
    (("nmos", "pmoshvt", "pmos"), "#911eb4", 0.8), (("poly",), "#e6194b", 0.5),
    (("ndiffc", "pdiffc", "polycont", "psubdiffcont", "nsubdiffcont"), "#000000", 0.9),
    (("locali",), "#4363d8", 0.35), (("viali",), "#222222", 0.9), (("metal1",), "#f58231", 0.3),
    (("via1", "m2contact"), "#555555", 0.9), (("metal2",), "#ffe119", 0.3)]


def mag_rects(path: Path) -> dict[str, list[tuple[int, int, int, int]]]:
    out, layer = {}, None
    for ln in path.read_text().splitlines():
        m = re.match(r"<< (\w+) >>", ln)
        if m:
            layer = m.group(1)
            continue
        if ln.startswith("rect ") and layer:
            out.setdefault(layer, []).append(tuple(int(v) for v in ln.split()[1:5]))
    return out


def draw_layout(mag: Path, png: Path, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Rectangle
    rects = mag_rects(mag)
    fig, ax = plt.subplots(figsize=(3.2, 5.2), dpi=110)
    for names, col, a in LAYERS:
        for n in names:
            for x0, y0, x1, y1 in rects.get(n, []):
                ax.add_patch(Rectangle((x0 * 0.005, y0 * 0.005), (x1 - x0) * 0.005,
                                       (y1 - y0) * 0.005, color=col, alpha=a, lw=0))
    allr = [r for v in rects.values() for r in v]
    ax.set_xlim(min(r[0] for r in allr) * 0.005 - 0.1, max(r[2] for r in allr) * 0.005 + 0.1)
    ax.set_ylim(min(r[1] for r in allr) * 0.005 - 0.1, max(r[3] for r in allr) * 0.005 + 0.1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(title, fontsize=8)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def plot_energy(results: dict[str, dict[str, dict]], name: str, png: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=110)
    for corner, res in results.items():
        for key, style, tag in (("energy_vs_ramp", "o-", ""),
                                ("energy_ideal_vs_ramp", "x:", " ideal inputs")):
            e = res[name].get(key, {})
            ts = sorted(e, key=lambda k: float(k[:-1]))
            if ts and (not tag or corner.startswith("tt")):
                ax.plot([float(t[:-1]) for t in ts], [e[t] * 1e15 for t in ts], style,
                        lw=2.5 if corner.startswith("tt") else 1, label=corner + tag)
    ax.set_xscale("log")
    ax.set_xlabel("PC ramp time T (ns)")
    ax.set_ylabel("energy per cycle (fJ), 10 fF")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def _tab(head, rows) -> str:
    return ("| " + " | ".join(head) + " |\n|" + "---|" * len(head) + "\n"
            + "".join("| " + " | ".join(str(c) for c in r) + " |\n" for r in rows))


def _corner_table(name: str, results: dict[str, dict[str, dict]]) -> str:
    """One row per corner: swing, residual, delay, energy and its spread, leakage, short ramps."""
    crow = []
    for corner, res in results.items():
        c = res[name]
        short = "; ".join(f"{t}: fails at {p['fail_fF']} fF" for t, p in c["probe"].items()
                          if p["fail_fF"]) or "all pass"
        crow.append([corner, "pass", f"{c['hold_high_min']:.3f}", f"{c['hold_low_max']:.4f}",
                     f"{max(c['residual_ref'].values()):.3f}", f"{max(c['residual'].values()):.3f}",
                     f"{max(c['ref']['delay'].values()) * 1e9:.3f}",
                     f"{c['ref']['energy'] * 1e15:.2f}",
                     f"{c['ref']['energy_min'] * 1e15:.2f}..{c['ref']['energy_max'] * 1e15:.2f}",
                     f"{c['leakage'] * 1e12:.1f} ({c['leakage_state']})", short])
    return _tab(["corner", "tables (25-250 ns)", "hold high min (V)", "hold low max (V)",
                   "residual @25ns/10fF (V)", "residual max (V)", "delay @ref (ns)",
                   "E/cycle @ref (fJ)", "E over histories (fJ)", "leakage (pW, state)",
                   "short ramps (2.5/5/10 ns)"], crow)


def _tables(r: dict) -> list[str]:
    """The delay and energy tables at the reference corner, ramp by load."""
    L = []
    loads = [f"{c * 1e15:g} fF" for c in r["loads"]]
    L += ["## Delay PC -> rising rail (ns), tt_025C_1v80, worst rail", ""]
    L.append(_tab(["T \\ C_L"] + loads, [[f"{T * 1e9:g} ns"] + [
        f"{max(r['cell_rise'][q][i][j] for q in r['rails']) * 1e9:.3f}"
        for j in range(len(r['loads']))] for i, T in enumerate(r["ramps"])]))
    L += ["## Energy per power-clock cycle (fJ), tt_025C_1v80", "",
          "The mean over every input history (each vector after every other), with inputs "
          "driven by library cells (a trapeza_pfal__buf_1 per input, as in a block). "
          "The Liberty's internal_power holds this energy less what a power report adds on "
          "its own (C V^2 per output pair per cycle as switching power, and the leakage): "
          "see docs/views.md.", ""]
    L.append(_tab(["T \\ C_L"] + loads, [[f"{T * 1e9:g} ns"] + [
        f"{r['energy'][i][j] * 1e15:.2f}" for j in range(len(r['loads']))]
        for i, T in enumerate(r["ramps"])]))
    return L


def datasheet_md(name: str, results: dict[str, dict[str, dict]], report: dict,
                 sizing: dict) -> str:
    spec = CELLS[name]
    tt = results.get(REF_CORNER) or next(iter(results.values()))
    r = tt[name]
    ins, outs = spec.inputs, list(spec.function)
    L = [f"# {name}", "", "PFAL (dual-rail, power-clocked) cell. " + ", ".join(
        f"`{o} = {e}`, `{o}_N = ~({e})`" for o, e in spec.function.items()), "",
        "![layout](layout.png)", "", "## Truth table (tt_025C_1v80, T = 25 ns, 10 fF, mid-hold)", ""]
    rows, seen = [], set()
    for row in r["ref"]["truth"][1:]:      # every combination once (the sequence repeats them)
        key = tuple(row["in"][x] for x in ins)
        if key in seen:
            continue
        seen.add(key)
        rows.append([row["in"][x] for x in ins] + [row["want"][o] for o in outs]
                    + [f"{row[o]:.3f} / {row[o + '_N']:.3f}" for o in outs])
    L.append(_tab(ins + outs + [f"{o} / {o}_N (V)" for o in outs], rows))
    L += ["## Pins", ""]
    prow = [[x, "input", "data, true rail", f"{r['cin'][x] * 1e15:.2f}"] for x in ins]
    prow += [[x + "_N", "input", "data, complement rail", f"{r['cin'][x + '_N'] * 1e15:.2f}"]
             for x in ins]
    prow += [["PC", "input (clock)", "power-clock, one of the four phases",
              f"{r['pc_cap'] * 1e15:.2f}"]]
    prow += [[o, "output", "true rail", "-"] for o in outs]
    prow += [[o + "_N", "output", "complement rail", "-"] for o in outs]
    prow += [["VPWR", "power", "DC, pfet wells (through VPB)", "-"],
             ["VGND", "ground", "", "-"], ["VPB", "nwell", "", "-"], ["VNB", "pwell", "", "-"]]
    L.append(_tab(["pin", "direction", "role", "C at tt (fF)"], prow))
    L += ["## Transistors (circuit description, not the layout)", ""]
    devs = spec.schematic(sizing).devices
    L.append(_tab(["name", "model", "D", "G", "S", "B", "W (um)", "L (um)"],
                  [[d.name, d.model, d.d, d.g, d.s, d.b, f"{d.w / 1000:g}", f"{d.l / 1000:g}"]
                   for d in devs]))
    L += [f"Width {report['width_um']:.2f} um ({report['sites']} sites), height 5.44 um, "
          f"area {report['area_um2']:.2f} um2.", "", "## Swing, residual, corners", "",
          f"Stated swing: in hold the rail at 1 >= {r['swing']:.1f} VDD and the rail at 0 <= "
          f"{1 - r['swing']:.1f} VDD, asserted at every table point. After recovery the rail "
          "that was high keeps a residual near |Vtp| (pfet_01v8 bulks on DC VPWR); it is "
          "measured, not claimed to be zero. The Verilog model drives both rails 0 in "
          "recovery/idle (digital abstraction, docs/views.md).", ""]
    L.append(_corner_table(name, results))
    L += _tables(r)
    ideal = r.get("energy_ideal_vs_ramp", {})
    if ideal:
        L += ["With ideal input sources whose rails return fully to 0 V (no driver stage), "
              "at 10 fF: " + ", ".join(
                  f"{t}s {ideal[t] * 1e15:.2f} fJ (x{ideal[t] / r['energy_vs_ramp'][t]:.2f})"
                  for t in sorted(ideal, key=lambda k: float(k[:-1]))) + ".", ""]
    L += ["![energy vs ramp time](energy.png)", "",
          f"Setup/hold to PC at 25 ns (tt): {r['setup'][r['ramps'].index(REF_RAMP)] * 1e9:.2f} / "
          f"{r['hold'][r['ramps'].index(REF_RAMP)] * 1e9:.2f} ns; leakage {r['leakage'] * 1e12:.2f} pW "
          f"({r['leakage_state']}, gmin {r['leakage_gmin']:g}; idle "
          f"{r['leakage_states']['idle'] * 1e15:.2f} fW).",
          ""]
    return "\n".join(L)


def write_datasheets(results: dict[str, dict[str, dict]], cell_dirs: dict[str, Path],
                     out: Path) -> list[Path]:
    import json
    sizing = load_sizing(DEFAULT_SIZING, default_rules())
    names = list(next(iter(results.values())))
    done = []
    for n in names:
        d = out / n
        d.mkdir(parents=True, exist_ok=True)
        report = json.loads((cell_dirs[n] / "report.json").read_text())
        draw_layout(cell_dirs[n] / f"{n}.mag", d / "layout.png", n)
        plot_energy(results, n, d / "energy.png")
        (d / f"{n}.md").write_text(datasheet_md(n, results, report, sizing))
        done.append(d / f"{n}.md")
    return done
