# SPDX-License-Identifier: Apache-2.0
"""Slice-level, phase-accurate model of the CRC datapath (paper Sec. 5.2, Fig. 8).

Structure (see docs/crc-model.md for the timing contract and interpretation):

  slice i, 1 <= i < n  (the paper's "identical block"):
      phase 0  s{i}.buf   buf   CR{i-1}            synchronisation buffer
      phase 1  s{i}.rbuf  rbuf  s{i}.buf, R1       resettable buffer (clears)
      phase 2  s{i}.xor   xor   s{i}.rbuf, PG{i}   adds generator bit
      phase 3  s{i}.mux   mux   R3 ? b{i} : xor    initial load -> CR{i}
  slice 0 (LSB, XOR moved to the front to meet the message bit):
      phase 0  s0.xor     xor   m, CR{n-1}         feedback FB
      phase 1  s0.gate    mux   PA0 ? FB : 0       = paper's buffer when g0 = 1
      phase 2  s0.rbuf    rbuf  s0.gate, R2
      phase 3  s0.mux     mux   R3 ? b0 : rbuf     -> CR0
  generator polynomial unit, bit i:
      phase 0  p{i}.and   and   g{i}, R0           -> PA{i}       (0 <= i < n)
      phase 1  p{i}.mux   mux   PA{i} ? FB : 0     -> PG{i}       (1 <= i < n)

Every gate reads only nets driven by gates of the previous phase (mod 4) or
external inputs, so each slice is one power-clock cycle and the register
CR{i} advances one message bit per cycle.
"""
from __future__ import annotations

from collections.abc import Iterable, Mapping, Sequence
from dataclasses import dataclass, field

from .model import check_bits, check_params

PHASES = 4
# Constant net used as the "zero" input of the polynomial-unit MUXes.
ZERO = "0"
# Which phase must drive each external input, i.e. whose hold the consuming
# gate samples. Exposed so a testbench can place its sources.
EXTERNAL_PHASE = {"m": 3, "R0": 3, "g": 3, "R1": 0, "R2": 1, "R3": 2, "b": 2}


@dataclass(frozen=True)
class Gate:
    name: str
    kind: str            # buf | rbuf | xor | and | mux
    phase: int           # 0..3: power-clock phase the gate is clocked by
    inputs: tuple[str, ...]  # mux: (sel, in0, in1); rbuf: (in, reset)
    output: str
    slice: int | None    # datapath slice index, None for the polynomial unit


@dataclass(frozen=True)
class Datapath:
    width: int
    gates: tuple[Gate, ...]

    def slices(self) -> list[list[Gate]]:
        """Gates of each slice 0..n-1, in phase order (for the tiler)."""
        out: list[list[Gate]] = [[] for _ in range(self.width)]
        for g in self.gates:
            if g.slice is not None:
                out[g.slice].append(g)
        return [sorted(s, key=lambda g: g.phase) for s in out]

    def poly_unit(self) -> list[Gate]:
        return [g for g in self.gates if g.slice is None]

    def external_inputs(self) -> list[str]:
        driven = {g.output for g in self.gates}
        seen: dict[str, None] = {}
        for g in self.gates:
            for net in g.inputs:
                if net not in driven and net != ZERO:
                    seen.setdefault(net)
        return list(seen)


def build_datapath(width: int) -> Datapath:
    check_params(width, 0, 0)
    n = width
    gates: list[Gate] = [
        Gate("s0.xor", "xor", 0, ("m", f"CR{n - 1}"), "FB", 0),
        Gate("s0.gate", "mux", 1, ("PA0", ZERO, "FB"), "s0.g", 0),
        Gate("s0.rbuf", "rbuf", 2, ("s0.g", "R2"), "s0.r", 0),
        Gate("s0.mux", "mux", 3, ("R3", "s0.r", "b0"), "CR0", 0),
    ]
    for i in range(1, n):
        gates += [
            Gate(f"s{i}.buf", "buf", 0, (f"CR{i - 1}",), f"s{i}.d", i),
            Gate(f"s{i}.rbuf", "rbuf", 1, (f"s{i}.d", "R1"), f"s{i}.r", i),
            Gate(f"s{i}.xor", "xor", 2, (f"s{i}.r", f"PG{i}"), f"s{i}.x", i),
            Gate(f"s{i}.mux", "mux", 3, ("R3", f"s{i}.x", f"b{i}"), f"CR{i}", i),
        ]
    for i in range(n):
        gates.append(Gate(f"p{i}.and", "and", 0, (f"g{i}", "R0"), f"PA{i}", None))
        if i:
            gates.append(Gate(f"p{i}.mux", "mux", 1, (f"PA{i}", ZERO, "FB"), f"PG{i}", None))
    return Datapath(n, tuple(gates))


# Three-valued gate functions: None is an undetermined level. Controlling
# values still decide the output, which is what lets reset/load make the
# register known from an unknown start.
def _and(a: int | None, b: int | None) -> int | None:
    if a == 0 or b == 0:
        return 0
    return None if a is None or b is None else 1


def _xor(a: int | None, b: int | None) -> int | None:
    return None if a is None or b is None else a ^ b


def _mux(sel: int | None, a0: int | None, a1: int | None) -> int | None:
    if sel is None:
        return a0 if a0 == a1 else None
    return a1 if sel else a0


def _rbuf(a: int | None, rst: int | None) -> int | None:
    if rst == 1 or (rst is None and a == 0):
        return 0
    return a if rst == 0 else None


_EVAL = {
    "buf": lambda a: a,
    "rbuf": _rbuf,
    "xor": _xor,
    "and": _and,
    "mux": _mux,
}


@dataclass
class Result:
    width: int
    trace: list[dict[str, int | None]]   # slot -> gate name -> bit, None if not in hold
    register: int | None                 # CR[n-1..0] in the final phase-3 hold
    valid_slot: int                      # slot index of that hold
    cycles: int                          # power-clock cycles simulated
    registers: list[int | None] = field(default_factory=list)  # CR after each cycle


def _check_structure(dp: Datapath) -> None:
    """Every gate-driven input must come from the immediately preceding phase."""
    phase_of = {g.output: g.phase for g in dp.gates}
    for g in dp.gates:
        for net in g.inputs:
            if net in phase_of and phase_of[net] != (g.phase - 1) % PHASES:
                raise AssertionError(f"{g.name} reads {net} from phase {phase_of[net]}")


def simulate(width: int, poly: int, init: int, bits: Sequence[int], *,
             reset_cycles: int = 1, trace: bool = True) -> Result:
    """Run reset/load cycles then one cycle per message bit.

    Slot s is one quarter of a power-clock period; phase k evaluates in slots
    s = 4c + k (cycle c) and holds in slot s + 1, where its output is valid and
    read by phase k+1. Cycles 0..reset_cycles-1 reset the datapath and load
    `init` (R1 = R2 = R3 = 1, R0 = 0); message bit j is consumed in cycle
    reset_cycles + j. The trace covers slots 0 .. 4*cycles, so its last slot is
    the hold of the final phase-3 MUXes, where the CRC is read.
    """
    check_params(width, poly, init)
    bits = list(bits)
    check_bits(bits)
    if reset_cycles < 1:
        raise ValueError("at least one reset/load cycle is needed to define the register")
    dp = build_datapath(width)
    _check_structure(dp)

    static = {f"g{i}": (poly >> i) & 1 for i in range(width)}
    static.update({f"b{i}": (init >> i) & 1 for i in range(width)})
    schedule: list[Mapping[str, int | None]] = []
    for _ in range(reset_cycles):
        schedule.append({"R0": 0, "R1": 1, "R2": 1, "R3": 1, "m": None})
    for b in bits:
        schedule.append({"R0": 1, "R1": 0, "R2": 0, "R3": 0, "m": b})
    return _run(dp, static, schedule, trace)


def _run(dp: Datapath, static: Mapping[str, int], schedule: Sequence[Mapping[str, int | None]],
         keep_trace: bool) -> Result:
    by_phase = [[g for g in dp.gates if g.phase == k] for k in range(PHASES)]
    names = [g.name for g in dp.gates]
    cr_nets = [f"CR{i}" for i in range(dp.width)]
    nets: dict[str, int | None] = {ZERO: 0, **static}
    for g in dp.gates:
        nets[g.output] = None   # nothing holds before the first evaluation
    out_of = {g.name: g.output for g in dp.gates}

    def snapshot(holding: int) -> dict[str, int | None]:
        # Only the phase in hold shows a level; E/R/I report None.
        return {n: (nets[out_of[n]] if n in hold_sets[holding] else None) for n in names}

    hold_sets = [{g.name for g in by_phase[k]} for k in range(PHASES)]
    tr: list[dict[str, int | None]] = []
    registers: list[int | None] = []
    for cycle_inputs in schedule:
        nets.update(cycle_inputs)
        for k in range(PHASES):
            if keep_trace:
                # Slot 4c+k: phase k evaluates while phase k-1 holds.
                tr.append(snapshot((k - 1) % PHASES))
            # Outputs of phase k replace last cycle's values; phase k-1 is
            # still holding, phase k-2 is in recovery and no longer read.
            new = {g.output: _EVAL[g.kind](*(nets[i] for i in g.inputs)) for g in by_phase[k]}
            nets.update(new)
        registers.append(_pack([nets[c] for c in cr_nets]))
    if keep_trace:
        tr.append(snapshot(PHASES - 1))
    cycles = len(schedule)
    return Result(dp.width, tr, registers[-1] if registers else None,
                  PHASES * cycles, cycles, registers)


def _pack(bits: Iterable[int | None]) -> int | None:
    value = 0
    for i, b in enumerate(bits):
        if b is None:
            return None
        value |= b << i
    return value


def register_at(result: Result, slot: int) -> int | None:
    """CR[n-1..0] read from the trace at a slot where the phase-3 MUXes hold."""
    row = result.trace[slot]
    return _pack(row[f"s{i}.mux"] for i in range(result.width))
