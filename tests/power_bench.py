# SPDX-License-Identifier: Apache-2.0
"""Power of a small four-phase PFAL netlist two ways (issue 32), for tests/test_power.py:

* transistor level: our own ngspice deck on the cells' extracted R+C netlists (not charact's
  bench or its waveform code), each instance with its own power-clock and VPWR sources and a
  0 V probe on every pin a net drives (instance inputs, the output loads). An instance's
  energy per cycle is the energy into it through all its pins, read with `.meas ... INTEG`
  over whole cycles after a warm-up: its supplies (PC, VPWR) plus its inputs less what its
  outputs deliver. That is what it dissipates, and it adds up to the supplies' total; its
  supplies alone are not, because a PFAL input returns energy to its driver's power-clock
  (the receiving gate couples the driver's rail up while the driver holds), energy the
  Liberty books on the receiving cell's input pins;
* OpenSTA: the same netlist in Verilog, the Liberty, four clocks pc0..pc3 and, on every PFAL
  output rail, the activity that rail really has in the message (a rail rises and falls in
  every cycle in which it is 1): `report_power` per instance.

The netlist: ideal dual-rail sources a, b on phase 0 feed u0, u4 (buf_1, PC1), which feed
u1 (inv_1) and u5 (buf_1) on PC2, which feed u2 (xor2_1, PC3), which feeds u3 (buf_1, PC0 of
the next cycle); u3's rails carry 10 fF each. Stage s evaluates data cycle m at (s + 4 m) T.
u0 and u4 are driven by ideal sources and are not compared (the Liberty assumes inputs driven
by library cells); u1, u5, u2, u3 are."""
from __future__ import annotations

import json
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from trapeza.sim import decks as sim
from trapeza.library.cells import CELLS, LIB
from trapeza.tools import ngspice

T = 25e-9                 # ramp time; period 4 T
C_OUT = 10e-15            # on each rail of the last outputs
CYCLES = 17               # data cycles in the message
WARMUP = 1                # first cycles of each instance left out (they start uncharged)
STEPS = 100               # time steps per ramp (tmax = T / STEPS)
SOURCES = ("a", "b")      # ideal dual-rail sources on phase 0


@dataclass(frozen=True)
class Inst:
    name: str
    cell: str
    stage: int                # evaluates data cycle m at (stage + 4 m) T; PC phase stage % 4
    ins: tuple                # ((cell input, net), ...): true rails; the _N rails follow
    out: str                  # net of the true output rail (its complement: out + "_N")
    compared: bool

    @property
    def phase(self) -> int:
        return self.stage % 4


CHAIN = (
    Inst("u0", f"{LIB}__buf_1", 1, (("A", "a"),), "n0", False),
    Inst("u4", f"{LIB}__buf_1", 1, (("A", "b"),), "m0", False),
    Inst("u1", f"{LIB}__inv_1", 2, (("A", "n0"),), "n1", True),
    Inst("u5", f"{LIB}__buf_1", 2, (("A", "m0"),), "m1", True),
    Inst("u2", f"{LIB}__xor2_1", 3, (("A", "n1"), ("B", "m1")), "n2", True),
    Inst("u3", f"{LIB}__buf_1", 4, (("A", "n2"),), "y", True),
)
LOADED = ("y",)           # nets whose rails carry C_OUT (the top-level outputs)
CELLS_USED = sorted({i.cell for i in CHAIN})


def message() -> dict[str, list[int]]:
    """The bits of each source, one per data cycle: every (a, b) vector after every other
    in the counted cycles (a de Bruijn sequence of the four vectors after a warm-up cycle
    that closes it), the input histories over which the Liberty's energy is the mean. A
    random message of 16 cycles draws them unevenly, and a cell's energy spreads over its
    histories by more than the 10 % compared (xor2_1: datasheet)."""
    d = _de_bruijn_2(4)
    seq = [d[-1]] + d
    assert len(seq) == CYCLES
    return {s: [(v >> (1 - k)) & 1 for v in seq] for k, s in enumerate(SOURCES)}


def _de_bruijn_2(n: int) -> list[int]:
    """Every ordered pair of 0..n-1 once, cyclically (written here, not taken from the
    characterizer: an Eulerian circuit of the complete digraph with loops, greedy from the
    largest unused successor)."""
    used, seq, v = set(), [0], 0
    while len(used) < n * n:
        w = next(w for w in reversed(range(n)) if (v, w) not in used)
        used.add((v, w))
        seq.append(w)
        v = w
    return seq[:-1]


def net_values(msg: dict[str, list[int]]) -> dict[str, list[int]]:
    """The true-rail value of every net in each data cycle (the cells' functions)."""
    vals = dict(msg)
    for inst in CHAIN:
        spec = CELLS[inst.cell]
        (o, _), = spec.function.items()
        vals[inst.out] = [spec.evaluate({p: vals[net][m] for p, net in inst.ins})[o]
                          for m in range(len(next(iter(msg.values()))))]
    return vals


def counted(n: int = CYCLES) -> range:
    """The data cycles each instance's energy is counted over."""
    return range(WARMUP, n)


def activity(bits: list[int]) -> dict[str, tuple[float, float]]:
    """{rail suffix: (transitions per ns, duty)} of a net's two rails over the counted
    cycles: a rail rises and falls in each cycle in which it is 1."""
    cyc = [bits[m] for m in counted(len(bits))]
    ones = sum(cyc)
    period_ns = 4 * T * 1e9
    return {"": (2 * ones / (len(cyc) * period_ns), ones / len(cyc)),
            "_N": (2 * (len(cyc) - ones) / (len(cyc) * period_ns), 1 - ones / len(cyc))}


# ------------------------------------------------------------------------ transistor level

def _trapezoids(phase: int, cycles) -> str:
    """PWL of trapezoids starting their rise at (phase + 4 m) T for m in cycles."""
    pts = [(0.0, 0.0)]
    for m in cycles:
        t0 = (phase + 4 * m) * T
        if t0 > pts[-1][0]:
            pts.append((t0, 0.0))
        pts += [(t0 + T, None), (t0 + 2 * T, None), (t0 + 3 * T, 0.0)]
    return "PWL(" + " ".join(f"{t:.6g} {'{VDD}' if v is None else 0}" for t, v in pts) + ")"


def deck(netlists: dict[str, Path], corner: str, msg: dict[str, list[int]]) -> tuple[str, dict]:
    """The ngspice deck and {instance: (from, to, cycles)} of its energy windows."""
    c = sim.corner(corner)
    n = len(msg[SOURCES[0]])
    m = sim.pdk() / "libs.tech" / "combined" / "continuous"
    L = [f"* trapeza tests/power_bench.py: PFAL chain at {corner} (generated, do not edit)",
         ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 "
         "mismatch_factor=1"]
    L += [f".include {m}/{f}.spice" for f in (f"parameters_fet_{c.fet}", "parameters_res_nom",
                                              "parameters_cap_nom", "models_global",
                                              "models_fet")]
    L += [f".include {netlists[x].resolve()}" for x in CELLS_USED]
    L += [f".param VDD={c.vdd}", ".option method=gear klu", f".temp {c.temp}"]
    for s in SOURCES:
        ones = [k for k in range(n) if msg[s][k]]
        zeros = [k for k in range(n) if not msg[s][k]]
        L.append(f"Vsrc_{s} {s} 0 {_trapezoids(0, ones)}")
        L.append(f"Vsrc_{s}_N {s}_N 0 {_trapezoids(0, zeros)}")
    windows = {}
    for inst in CHAIN:
        j = inst.name
        # every phase runs cycles 0..n: phase 0 (stage 4) evaluates data cycle m in cycle m+1
        L.append(f"Vpc_{j} pc_{j} 0 {_trapezoids(inst.phase, range(n + 1))}")
        L.append(f"Vvp_{j} vp_{j} 0 {{VDD}}")
        node = {"VPWR": f"vp_{j}", "VPB": f"vp_{j}", "VGND": "0", "VNB": "0",
                "PC": f"pc_{j}", "Y": inst.out, "Y_N": inst.out + "_N"}
        for p, net in inst.ins:
            for r, n_ in ((p, net), (p + "_N", net + "_N")):
                node[r] = f"in_{j}_{r}"
                L.append(f"Vin_{j}_{r} {n_} {node[r]} 0")
        ports = sim.subckt_ports(netlists[inst.cell], inst.cell)
        missing = [p for p in ports if p not in node]
        if missing:
            raise ValueError(f"{inst.cell}: ports {missing} not connected by the bench")
        L.append(f"X{j} " + " ".join(node[p] for p in ports) + f" {inst.cell}")
        cyc = counted(n)
        windows[j] = ((inst.stage + 4 * cyc.start) * T, (inst.stage + 4 * cyc.stop) * T,
                      len(cyc))
    for net in LOADED:
        for r in (net, net + "_N"):
            L += [f"Vc_{r} {r} c_{r} 0", f"C_{r} c_{r} 0 {C_OUT:g}"]
    tstop = 4 * (n + 1) * T
    step = T / STEPS
    L += [".control", "set noaskquit", f"tran {step:g} {tstop:g} 0 {step:g}"]
    for inst in CHAIN:
        j = inst.name
        L.append(f"let s_{j} = -v(pc_{j}) * i(Vpc_{j}) - {c.vdd} * i(Vvp_{j})")
        L.append(f"let p_{j} = s_{j}" + "".join(
            f" + v(in_{j}_{r}) * i(Vin_{j}_{r})" for r in _rails(inst)) + "".join(
            f" - v({probe[1]}) * i({probe[0]})" for probe in _loads(inst)))
        t0, t1, _ = windows[j]
        L.append(f"meas tran e_{j} INTEG p_{j} from={t0:.6g} to={t1:.6g}")
        L.append(f"meas tran s_{j} INTEG s_{j} from={t0:.6g} to={t1:.6g}")
    # the rails of the last stage in hold of every counted cycle (the chain's function)
    last = CHAIN[-1]
    for k in counted(n):
        t = (last.stage + 4 * k + 1.5) * T
        L.append(f"meas tran h{k} FIND v({last.out}) AT={t:.6g}")
        L.append(f"meas tran hn{k} FIND v({last.out}_N) AT={t:.6g}")
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n", windows


def _rails(inst: Inst) -> list[str]:
    return [r for p, _ in inst.ins for r in (p, p + "_N")]


def _loads(inst: Inst) -> list[tuple[str, str]]:
    """(probe source, node behind it) of every pin the instance's output rails drive."""
    out = []
    for rail in (inst.out, inst.out + "_N"):
        for k in CHAIN:
            for p, net in k.ins:
                for r, n_ in ((p, net), (p + "_N", net + "_N")):
                    if n_ == rail:
                        out.append((f"Vin_{k.name}_{r}", f"in_{k.name}_{r}"))
        if inst.out in LOADED:
            out.append((f"Vc_{rail}", f"c_{rail}"))
    return out


def run_bench(netlists: dict[str, Path], corner: str, msg: dict[str, list[int]],
              workdir: Path) -> dict:
    """{'energy': {instance: J per cycle into all its pins}, 'supply': {instance: J per
    cycle from its PC and VPWR sources alone}, 'hold': {cycle: (v(y), v(y_N))}, 'vdd': V}."""
    text, windows = deck(netlists, corner, msg)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "power_chain.spice"
    path.write_text(text)
    out = ngspice(path)
    vals = {k.lower(): float(v) for k, v in
            re.findall(r"^(\w+)\s*=\s*([-+\d.eE]+)", out, re.M)}
    energy, supply = {}, {}
    for inst in CHAIN:
        for key, d in ((f"e_{inst.name}", energy), (f"s_{inst.name}", supply)):
            if key not in vals:
                raise RuntimeError(f"ngspice gave no {key}; see {path.with_suffix('.log')}")
            d[inst.name] = vals[key] / windows[inst.name][2]
    hold = {k: (vals[f"h{k}"], vals[f"hn{k}"]) for k in counted(len(msg[SOURCES[0]]))}
    return {"energy": energy, "supply": supply, "hold": hold, "vdd": sim.corner(corner).vdd}


# ---------------------------------------------------------------------------------- OpenSTA

def verilog() -> str:
    ports = ["pc0", "pc1", "pc2", "pc3"] + [r for s in SOURCES for r in (s, s + "_N")]
    outs = [r for net in LOADED for r in (net, net + "_N")]
    wires = [r for i in CHAIN if i.out not in LOADED for r in (i.out, i.out + "_N")]
    body = []
    for i in CHAIN:
        conn = [f".PC(pc{i.phase})"]
        for p, net in i.ins:
            conn += [f".{p}({net})", f".{p}_N({net}_N)"]
        conn += [f".Y({i.out})", f".Y_N({i.out}_N)"]
        body.append(f"  {i.cell} {i.name} ({', '.join(conn)});")
    return (f"module chain ({', '.join(ports + outs)});\n"
            f"  input {', '.join(ports)};\n  output {', '.join(outs)};\n"
            f"  wire {', '.join(wires)};\n" + "\n".join(body) + "\nendmodule\n")


def sta_script(lib: Path, msg: dict[str, list[int]], per_pin: bool = False) -> str:
    """OpenSTA on the chain: four clocks, T as clock transition, C_OUT on the outputs, and
    the activity of every PFAL output rail. Default: `-global` at one transition per rail
    per cycle, 1 / (4 T), duty 0.5: the two rails of a pair make two transitions per cycle
    together whatever the data, which is what the Liberty's power convention assumes.
    `per_pin`: each rail's own density in the message, set with `-pins` (OpenSTA 3.1 drops
    these on PFAL outputs: see `test_power.py`)."""
    tn, per = T * 1e9, 4 * T * 1e9
    vals = net_values(msg)
    tcl = [f"read_liberty {lib}", "read_verilog chain.v", "link_design chain"]
    for k in range(4):
        tcl.append(f"create_clock -name pc{k} -period {per:g} "
                   f"-waveform {{{(k + 0.5) * tn:g} {(k + 2.5) * tn:g}}} [get_ports pc{k}]")
    tcl.append(f"set_clock_transition {tn:g} [all_clocks]")
    outs = " ".join(r for n in LOADED for r in (n, n + "_N"))
    tcl.append(f"set_load {C_OUT * 1e12:g} [get_ports {{{outs}}}]")
    if per_pin:
        for s in SOURCES:      # the ideal sources pulse like PFAL rails too (phase 0)
            for suf, (d, duty) in activity(vals[s]).items():
                tcl.append(f"set_power_activity -input_ports [get_ports {s}{suf}] "
                           f"-density {d:.9g} -duty {duty:.9g}")
        for i in CHAIN:
            for suf, (d, duty) in activity(vals[i.out]).items():
                tcl.append(f"set_power_activity -pins [get_pins {i.name}/Y{suf}] "
                           f"-density {d:.9g} -duty {duty:.9g}")
    else:
        tcl.append(f"set_power_activity -global -density {1 / per:.9g} -duty 0.5")
    tcl.append(f"report_power -instances [get_cells {{{' '.join(i.name for i in CHAIN)}}}] "
               "-format json -digits 9")
    return "\n".join(tcl) + "\n"


def run_sta(lib: Path, msg: dict[str, list[int]], workdir: Path,
            per_pin: bool = False) -> dict[str, dict]:
    """{instance: {'internal', 'switching', 'leakage', 'total'}} in W from OpenSTA."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / "chain.v").write_text(verilog())
    (workdir / "power.tcl").write_text(sta_script(lib, msg, per_pin))
    p = subprocess.run(["sta", "-no_splash", "-exit", "power.tcl"], cwd=workdir, text=True,
                       capture_output=True, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    (workdir / "power.log").write_text(out)
    if p.returncode != 0 or re.search(r"^(Error|Warning)", out, re.M):
        raise RuntimeError(f"sta: exit {p.returncode}\n{out[-3000:]}")
    return parse_power_json(out)


def parse_power_json(out: str) -> dict[str, dict]:
    """`report_power -instances ... -format json`: a list of {name, internal, ...} (W)."""
    rows = json.loads(out[out.index("["):out.rindex("]") + 1])
    return {r["name"]: {k: float(r[k]) for k in ("internal", "switching", "leakage", "total")}
            for r in rows}


_POWER = re.compile(r"((?:rise|fall)_power \(\w+\) \{\s*values \()(.*?)(\) ;)", re.S)


def scale_internal_power(text: str, k: float) -> str:
    """A copy of a Liberty with every internal_power value (rise_power, fall_power) x k."""
    def row(m):
        return re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                      lambda v: f"{float(v.group(0)) * k:.9g}", m.group(0))

    def table(m):
        return m.group(1) + re.sub(r'"[^"]*"', row, m.group(2)) + m.group(3)
    out, n = _POWER.subn(table, text)
    if n == 0:
        raise ValueError("no rise_power/fall_power table in the Liberty")
    return out
