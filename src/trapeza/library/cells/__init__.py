# SPDX-License-Identifier: Apache-2.0
"""The cell registry: one entry per library cell. Tests sweep over it, so a new cell
needs no new test code: add a CellSpec here and a sizing entry in sizing/*.toml."""
from __future__ import annotations

from dataclasses import dataclass, field
from functools import partial
from typing import Callable

from ... import TrapezaError
from .. import circuits
from ...tech.geom import Cell
from ...tech.names import LIB, inputs_of
from ...tech.rules import Rules
from ...tech.template import Template
from . import pfal, tap



@dataclass(frozen=True)
class CellSpec:
    name: str                      # full cell name, e.g. trapeza_pfal__buf_1
    layout: Callable[..., Cell]    # (name, rules, template, size) -> Cell
    circuit: Callable[..., circuits.Circuit]  # (name, size) -> Circuit
    sizing: str | None             # key in the sizing table, or None
    kind: str          # "logic" (PFAL) | "driver" (static in) | "restorer" (static out) | "template"
    # Logic function of the true output rail, in Verilog operator syntax over the true input
    # rails (~ & | ^ and parentheses), e.g. "(S & B) | (~S & A)". Every logic input X comes
    # with its complement rail X_N and every output Y with Y_N = ~Y (dual rail).
    function: dict = field(default_factory=dict)

    @property
    def inputs(self) -> list[str]:
        """True-rail logic inputs, sorted (A, B, R, S)."""
        return inputs_of(self.function)

    def evaluate(self, values: dict[str, int]) -> dict[str, int]:
        """Outputs (true rails) for 0/1 inputs: ints with ~ are two's complement, so mask."""
        env = {k: int(v) for k, v in values.items()}
        return {out: eval(expr, {"__builtins__": {}}, env) & 1  # noqa: S307 (registry literal)
                for out, expr in self.function.items()}

    def build(self, R: Rules, T: Template, sizing: dict) -> Cell:
        return self.layout(self.name, R, T, self.size(sizing))

    def size(self, sizing: dict) -> dict | None:
        if self.sizing is None:
            return None
        if self.sizing not in sizing:
            raise TrapezaError(f"sizing: no entry [{self.sizing}] for cell {self.name}")
        return sizing[self.sizing]

    def schematic(self, sizing: dict) -> circuits.Circuit:
        return self.circuit(self.name, self.size(sizing))


# PFAL gates: (name, function, left chain, right chain, Y branches, Y_N branches, pulldown).
# Chains are the layout's reading of the networks (see cells/pfal.py); branches are the
# circuit's (see circuits.pfal_gate), written separately so that LVS compares the two.
PFAL_GATES = [
    ("buf", "A", ("A", "@PC"), ("A_N", "@PC"), [["A"]], [["A_N"]], None),
    ("inv", "~A", ("A_N", "@PC"), ("A", "@PC"), [["A_N"]], [["A"]], None),
    ("and2", "A & B", ("A", "B", "@PC"), ("A_N", "@PC", "B_N", "@Y_N"),
     [["A", "B"]], [["A_N"], ["B_N"]], None),
    ("nand2", "~(A & B)", ("A_N", "@PC", "B_N", "@Y"), ("A", "B", "@PC"),
     [["A_N"], ["B_N"]], [["A", "B"]], None),
    ("or2", "A | B", ("A", "@PC", "B", "@Y"), ("A_N", "B_N", "@PC"),
     [["A"], ["B"]], [["A_N", "B_N"]], None),
    ("nor2", "~(A | B)", ("A_N", "B_N", "@PC"), ("A", "@PC", "B", "@Y_N"),
     [["A_N", "B_N"]], [["A"], ["B"]], None),
    ("xor2", "A ^ B", ("A", "B_N", "@PC", "B", "A_N", "@Y"),
     ("A", "B", "@PC", "B_N", "A_N", "@Y_N"),
     [["A", "B_N"], ["A_N", "B"]], [["A", "B"], ["A_N", "B_N"]], None),
    ("xnor2", "~(A ^ B)", ("A", "B", "@PC", "B_N", "A_N", "@Y"),
     ("A", "B_N", "@PC", "B", "A_N", "@Y_N"),
     [["A", "B"], ["A_N", "B_N"]], [["A", "B_N"], ["A_N", "B"]], None),
    ("mux2", "(S & B) | (~S & A)", ("S", "B", "@PC", "A", "S_N", "@Y"),
     ("S", "B_N", "@PC", "A_N", "S_N", "@Y_N"),
     [["S", "B"], ["S_N", "A"]], [["S", "B_N"], ["S_N", "A_N"]], None),
    # Resettable buffers after seed 001 Fig. 5b: while R is 1 a reset nfet holds one rail at
    # VGND and the other rail follows PC; while R is 0 they are plain buffers.
    ("rbuf0", "A & ~R", ("R", "@VGND", "/", "@PC", "R_N", "A", "@Y"),
     ("R", "@PC", "A_N", "@Y_N"), [["A", "R_N"]], [["A_N"], ["R"]], {"Y": "R"}),
    ("rbuf1", "A | R", ("A", "@PC", "R", "@Y"),
     ("R", "@VGND", "/", "@PC", "R_N", "A_N", "@Y_N"), [["A"], ["R"]], [["A_N", "R_N"]],
     {"Y_N": "R"}),
]
# The read word driver: a buffer sized for a word line of 16 latch inputs.
PFAL_GATES.append(("wdrv", "A", ("A", "@PC"), ("A_N", "@PC"), [["A"]], [["A_N"]], None))
DRIVES = {"buf": (1, 2), "inv": (1, 2), "mux2": (1, 2), "wdrv": (4,)}
# IECRL (2N-2N2P) for comparison: the same latch core, but the networks discharge to VGND
# the rail whose function is 0 (so Y's network is the complement function).
IECRL_GATES = [
    ("buf", "A", ("A_N", "@VGND"), ("A", "@VGND"), [["A_N"]], [["A"]]),
    ("xor2", "A ^ B", ("A", "B", "@VGND", "B_N", "A_N", "@Y"),
     ("A", "B_N", "@VGND", "B", "A_N", "@Y_N"),
     [["A", "B"], ["A_N", "B_N"]], [["A", "B_N"], ["A_N", "B"]]),
]


def _specs() -> list[CellSpec]:
    n = lambda s: f"{LIB}__{s}"  # noqa: E731
    out = []
    for base, func, left, right, y, y_n, pd in PFAL_GATES:
        for drive in DRIVES.get(base, (1,)):
            probe = CellSpec("", None, None, None, "logic", {"Y": func})
            inputs = probe.inputs
            pins = tuple(r for x in inputs for r in (x, f"{x}_N"))
            out.append(CellSpec(
                n(f"{base}_{drive}"),
                partial(pfal.pfal_gate, left=left, right=right, pin_order=pins),
                partial(circuits.pfal_gate, inputs=inputs, y=y, y_n=y_n, pulldown=pd),
                f"pfal_{base}_{drive}", "logic", {"Y": func}))
    for base, func, left, right, y, y_n in IECRL_GATES:
        inputs = CellSpec("", None, None, None, "logic", {"Y": func}).inputs
        pins = tuple(r for x in inputs for r in (x, f"{x}_N"))
        out.append(CellSpec(
            f"trapeza_iecrl__{base}_1",
            partial(pfal.pfal_gate, left=left, right=right, pin_order=pins),
            partial(circuits.pfal_gate, inputs=inputs, y=y, y_n=y_n, pull="VGND"),
            f"iecrl_{base}_1", "logic", {"Y": func}))
    # Adiabatic-to-static restorer: the latch core on DC VPWR; the dual-rail input pulls the
    # opposite rail to VGND during its hold, and the latch keeps Y = A, static, until the next.
    restorer_in = ["A"]
    out.append(CellSpec(
        n("restore_1"),
        partial(pfal.pfal_gate, left=("A_N", "@VGND"), right=("A", "@VGND"),
                pin_order=("A", "A_N"), supply="VPWR"),
        partial(circuits.pfal_gate, inputs=restorer_in, y=[["A_N"]], y_n=[["A"]],
                supply="VPWR"),
        "restore_1", "restorer", {"Y": "A"}))
    # Static-to-adiabatic input driver: a static inverter makes D's complement; a PFAL buffer
    # on the cell's phase samples the pair. D must be steady through evaluate and hold.
    out.append(CellSpec(
        n("s2a_1"),
        partial(pfal.pfal_gate, left=("D", "@PC"), right=("DB", "@PC"), pin_order=("D",),
                static_inv=("D", "DB")),
        partial(circuits.pfal_gate, inputs=["D"], y=[["D"]], y_n=[["DB"]],
                static_inv=("D", "DB")),
        "s2a_1", "driver", {"Y": "D"}))
    out += [
        CellSpec(n("tap_1"), tap.tap, circuits.no_devices, None, "template"),
        CellSpec(n("decap_4"), partial(tap.decap, sites=4), circuits.decap, "decap_4", "template"),
    ]
    for k in (1, 2, 4):
        out.append(CellSpec(n(f"fill_{k}"), partial(tap.fill, sites=k), circuits.no_devices,
                            None, "template"))
    return out


CELLS: dict[str, CellSpec] = {s.name: s for s in _specs()}
TAP = f"{LIB}__tap_1"


def get(name: str) -> CellSpec:
    if name not in CELLS:
        raise TrapezaError(f"unknown cell {name!r} (known: {', '.join(CELLS)})")
    return CELLS[name]
