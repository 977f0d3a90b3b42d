# SPDX-License-Identifier: Apache-2.0
"""`trapeza energy`: the energy of one CRC computation on the routed, R+C-extracted macro
(issue 20), over the power-clock ramp, at each corner.

The bench: the flat R+C netlist of the routed macro (`trapeza macro --layout --rc`:
layout/flat/<name>.rc.spice), the four phases from ideal trapezoidal PWL sources (evaluate,
hold, recover, idle, each one ramp Tr; a cycle is 4 Tr), REF_LOAD on each register output
rail, the transistor-level proof's stimulus (plan.sources: one power-up cycle, the reset
(load) cycle, then the message bits; G/B as DC levels). One ngspice session per corner
sweeps Tr (alterparam, reset), so the netlist is parsed once; the corners run as parallel
ngspice processes, one thread each.

Energy per message bit: the net energy drawn from the four phase sources and VPWR (charge
returned to a source credited, sim.energy.delivered) over the whole cycles of the message,
over the number of message bits; per computation: that times the message length. The
input sources' energy (the drivers of m, R0..R3, G, B) is reported apart. The CRC read
from the macro's register rails after the last bit must equal the reference (lfsr) and
every register read must match the slice model, or the point is a failure: it is reported
as one, never as an energy."""
from __future__ import annotations

import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ... import TrapezaError
from ...assembly.plan import PHASES
from ...paths import REPO
from ...sim.decks import corner as get_corner, deck_head, subckt_ports
from ...sim.energy import delivered, sweep_control
from ...sim.waves import Wave
from ...tech.corners import CORNERS, REF_LOAD
from ...tools import ngspice
from . import plan as macro
from .model import parse_int
from .plan import LEAD, CrcPlan, Stimulus

RAMPS_NS = (2.5, 5, 10, 25, 50, 100, 250)      # the brief's sweep of Tr
STEPS = 50               # time steps per ramp (the macro Liberty's runs use T/50 too)
CASES = REPO / "tests" / "cases" / "crc_cases.json"
MESSAGE_BITS = 16        # the default message: a case of this length for the macro's CRC


def default_message(pl: CrcPlan) -> str:
    """The first case in tests/cases/crc_cases.json (fixed seed) with the macro's width,
    polynomial and init and MESSAGE_BITS bits."""
    for c in json.loads(CASES.read_text())["cases"]:
        if (c["width"], int(c["poly"], 16), int(c["init"], 16)) == (pl.width, pl.poly, pl.init) \
                and len(c["bits"]) == MESSAGE_BITS:
            return c["bits"]
    raise TrapezaError(f"no {MESSAGE_BITS}-bit message for n={pl.width} poly {pl.poly:#x} "
                       f"init {pl.init:#x} in {CASES.name}: give --message-bits")


def parse_bits(text: str) -> list[int]:
    if not text or set(text) - {"0", "1"}:
        raise TrapezaError(f"--message-bits {text!r} is not a string of 0 and 1")
    return [int(b) for b in text]


def input_sources(pl: CrcPlan) -> list[str]:
    """Every input rail's source name (V<rail>), the drivers whose energy is kept apart."""
    return [f"V{r}" for n in pl.inputs for r in pl.rails(n)]


def vectors(pl: CrcPlan) -> list[str]:
    out = [f"v(PC{k})" for k in range(PHASES)] + [f"i(VPC{k})" for k in range(PHASES)]
    out += ["v(VPWR)", "i(VVPWR)"]
    out += [f"v({r})" for n in pl.outputs for r in pl.rails(n)]
    for n in pl.inputs:
        out += [x for r in pl.rails(n) for x in (f"v({r})", f"i(V{r})")]
    return out


def sweep_deck(pl: CrcPlan, netlist: Path, corner_name: str, st: Stimulus,
               ramps_ns, cload: float = REF_LOAD) -> str:
    """One session: the macro with the proof's stimulus in params T and VDD, every ramp in
    turn, each written to wave_<ramp>n."""
    c = get_corner(corner_name)
    ports = subckt_ports(netlist, pl.name)
    if sorted(ports) != sorted(pl.ports()):
        raise TrapezaError(f"{netlist}: subckt ports differ from the plan's: "
                           f"{sorted(set(ports) ^ set(pl.ports()))}")
    lines = deck_head(f"{pl.name}, energy over the ramp", c, netlist, ports, swept=True)
    lines += macro.sources(pl, st, None, None)
    lines.append(f"Xmacro {' '.join(ports)} {pl.name}")
    lines += [f"Cl_{r} {r} 0 {cload:g}" for n in pl.outputs for r in pl.rails(n)]
    periods = 4 * (st.cycles + LEAD + 1)
    lines += sweep_control("T", [f"{r:g}n" for r in ramps_ns], f"{periods}*$v",
                           f"$v/{STEPS}", vectors(pl), "wave_")
    return "\n".join(lines) + "\n"


def point(pl: CrcPlan, st: Stimulus, w: Wave, T: float, vdd: float) -> dict:
    """One (corner, ramp): the CRC read and the energies over the message's cycles."""
    cmp = macro.compare(pl, st, {"trace": macro.register_trace(pl, st, w, T), "vdd": vdd})
    t0 = 4 * (LEAD + st.reset_cycles) * T
    t1 = 4 * (LEAD + st.cycles) * T
    src = {f"PC{k}": delivered(w, f"PC{k}", f"VPC{k}", t0, t1) for k in range(PHASES)}
    src["VPWR"] = delivered(w, "VPWR", "VVPWR", t0, t1)
    drivers = sum(delivered(w, s[1:], s, t0, t1) for s in input_sources(pl))
    bits = len(st.bits)
    total = sum(src.values())
    ok = cmp["crc"] == cmp["expected"] and not cmp["mismatches"]
    out = {"tr_ns": round(T * 1e9, 6), "crc": None if cmp["crc"] is None else f"{cmp['crc']:#x}",
           "reference": f"{cmp['expected']:#x}", "ok": ok,
           "mismatches": len(cmp["mismatches"]), "first": cmp["mismatches"][:2]}
    if ok:
        out.update({"fJ_per_bit": total / bits * 1e15, "fJ_per_computation": total * 1e15,
                    "fJ_per_source": {k: v * 1e15 for k, v in src.items()},
                    "drivers_fJ": drivers * 1e15, "bits": bits})
    return out


def run_corner(pl: CrcPlan, netlist: Path, corner_name: str, st: Stimulus, ramps_ns,
               workdir: Path, cload: float = REF_LOAD) -> list[dict]:
    """One ngspice session for the corner; one point per ramp (a ramp whose waveform is
    missing is a failed point)."""
    d = workdir / corner_name
    d.mkdir(parents=True, exist_ok=True)
    for f in d.glob("wave_*"):
        f.unlink()
    deck = d / f"{pl.name}.energy.spice"
    deck.write_text(sweep_deck(pl, netlist, corner_name, st, ramps_ns, cload))
    ngspice(deck)
    vdd, out = get_corner(corner_name).vdd, []
    for r in ramps_ns:
        f = d / f"wave_{r:g}n"
        row = {"corner": corner_name}
        if not f.exists() or f.stat().st_size == 0:
            row.update({"tr_ns": r, "ok": False, "error": f"no waveform, see {deck.name}.log"})
        else:
            row.update(point(pl, st, Wave(f, vectors(pl)), r * 1e-9, vdd))
        out.append(row)
    return out


def sweep(pl: CrcPlan, netlist: Path, bits: list[int], ramps_ns=RAMPS_NS, corners=CORNERS,
          workdir: Path = Path("build/energy"), jobs: int | None = None,
          progress=print) -> list[dict]:
    """Every corner in its own ngspice process (one thread each), every ramp in it."""
    st = Stimulus(bits)

    def one(c):
        rows = run_corner(pl, netlist, c, st, ramps_ns, workdir)
        for r in rows:
            progress(json.dumps(r, sort_keys=True))
        return rows
    with ThreadPoolExecutor(jobs or min(len(corners), os.cpu_count() or 1)) as ex:
        return [r for rows in ex.map(one, corners) for r in rows]


# ------------------------------------------------------------------------------ report
# Seed 000, Table 1: PFAL energy per computation (pJ), 180 nm, schematic level, 10 fF on
# the register outputs; its frequency is the power-clock's, 1 / (4 Tr).
SEED_PFAL_PJ = {2.5: 8.37, 25.0: 5.65, 250.0: 4.98}


def report_md(pl: CrcPlan, bits: list[int], rows: list[dict]) -> str:
    """docs/energy.md: the measured table (fJ per bit, pJ per computation) by Tr and corner,
    with seed 000's Table 1 beside it (compared, not passed)."""
    corners = sorted({r["corner"] for r in rows}, key=lambda c: CORNERS.index(c)
                     if c in CORNERS else len(CORNERS))
    ramps = sorted({r["tr_ns"] for r in rows})
    at = {(r["corner"], r["tr_ns"]): r for r in rows}

    def cell(c, t):
        r = at.get((c, t))
        if r is None:
            return "-"
        if not r["ok"]:
            return f"FAIL (CRC {r.get('crc')})"
        return f"{r['fJ_per_bit']:.1f} / {r['fJ_per_computation'] / 1e3:.3f}"
    out = [f"# Energy per CRC computation: {pl.name}",
           "", "Generated by `trapeza energy --doc docs` (make energy); do not edit. "
           f"n = {pl.width}, polynomial {pl.poly:#x}, init {pl.init:#x}; message "
           f"{''.join(map(str, bits))} ({len(bits)} bits, tests/cases/crc_cases.json) after "
           "one reset cycle; the routed macro's flat R+C extraction; four ideal trapezoidal "
           f"power-clocks (cycle 4 Tr); {REF_LOAD * 1e15:g} fF on each register output rail. "
           "Energy: the net energy from PC0..PC3 and VPWR over the message's cycles (charge "
           "returned credited); the input drivers apart. Every point read the reference CRC "
           "from the extraction, or it says FAIL.", "",
           "fJ per message bit / pJ per computation:", "",
           "| Tr (ns) | f (MHz) | " + " | ".join(corners) + " | seed 000 PFAL (pJ, 180 nm) |",
           "|---|---|" + "---|" * len(corners) + "---|"]
    for t in ramps:
        seed = SEED_PFAL_PJ.get(t)
        out.append(f"| {t:g} | {1e3 / (4 * t):.3g} | " + " | ".join(cell(c, t) for c in corners)
                   + f" | {seed if seed is not None else '-'} |")
    out += ["", "Seed 000's figures are a 180 nm schematic-level design; they are set beside "
            "ours, not a target (the brief: compared, not passed).", ""]
    return "\n".join(out)


def write_doc(pl: CrcPlan, bits: list[int], rows: list[dict], dest: Path) -> None:
    """dest/energy.json (the rows and what they were measured on) and dest/energy.md, both
    written whole or not at all."""
    data = {"macro": pl.name, "width": pl.width, "poly": f"{pl.poly:#x}",
            "init": f"{pl.init:#x}", "bits": "".join(map(str, bits)), "rows": rows}
    dest.mkdir(parents=True, exist_ok=True)
    for name, text in (("energy.json", json.dumps(data, indent=1, sort_keys=True) + "\n"),
                       ("energy.md", report_md(pl, bits, rows))):
        tmp = dest / (name + ".partial")
        tmp.write_text(text)
        tmp.replace(dest / name)


# ---------------------------------------------------------------------------------- CLI
def add_arguments(p) -> None:
    p.add_argument("--width", default="16", help="CRC width n (default 16)")
    p.add_argument("--poly", default="0x1021", help="generator polynomial, x^n implied")
    p.add_argument("--init", default="0x6363", help="initial register load")
    p.add_argument("--out", type=Path, default=Path("build"),
                   help="the build folder holding macro/<name>/layout/flat/<name>.rc.spice")
    p.add_argument("--message-bits", default=None,
                   help=f"the message, e.g. 1011 (default: a {MESSAGE_BITS}-bit case from "
                        "tests/cases/crc_cases.json)")
    p.add_argument("--ramp-ns", default=",".join(f"{r:g}" for r in RAMPS_NS),
                   help="ramp times Tr in ns, comma-separated")
    p.add_argument("--corner", default=",".join(CORNERS), help="corners, comma-separated")
    p.add_argument("-j", "--jobs", type=int, default=None,
                   help="parallel ngspice processes (default: one per corner)")
    p.add_argument("--doc", type=Path, default=None,
                   help="also write DOC/energy.json and DOC/energy.md (make energy: docs)")


def _ramps(text: str) -> list[float]:
    try:
        out = [float(x) for x in text.split(",")]
    except ValueError:
        raise TrapezaError(f"--ramp-ns {text!r} is not a list of numbers") from None
    if not out or min(out) <= 0:
        raise TrapezaError(f"--ramp-ns {text!r}: every ramp must be > 0 ns")
    return out


def run_cli(args) -> int:
    pl = macro.plan(parse_int("width", args.width), parse_int("poly", args.poly),
                    parse_int("init", args.init))
    corners = args.corner.split(",")
    for c in corners:
        get_corner(c)                     # a one-line error for an unknown corner
    ramps = _ramps(args.ramp_ns)
    bits = parse_bits(args.message_bits) if args.message_bits else \
        parse_bits(default_message(pl))
    d = args.out.resolve() / "macro" / pl.name
    net = d / "layout" / "flat" / f"{pl.name}.rc.spice"
    if not net.exists():
        raise TrapezaError(f"no R+C extraction {net}: run `trapeza macro --width {pl.width} "
                           f"--poly {pl.poly:#x} --init {pl.init:#x} --layout --rc` first")
    rows = sweep(pl, net, bits, ramps, corners, d / "energy", args.jobs,
                 progress=lambda s: print(s, flush=True))
    (d / "energy").mkdir(parents=True, exist_ok=True)
    (d / "energy" / "energy.json").write_text(json.dumps(rows, indent=1, sort_keys=True) + "\n")
    if args.doc:
        write_doc(pl, bits, rows, args.doc)
    bad = [f"{r['corner']} Tr {r['tr_ns']:g} ns" for r in rows if not r["ok"]]
    if bad:
        raise TrapezaError(f"{pl.name}: the CRC read is wrong at {', '.join(bad)}")
    return 0
