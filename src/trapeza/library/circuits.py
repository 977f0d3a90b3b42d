# SPDX-License-Identifier: Apache-2.0
"""Circuit descriptions of the cells: ports and transistors, written from the circuit
(seed 000 Fig. 4a for PFAL), never from a layout. The CDL writer and the benches read these.
"""
from __future__ import annotations

from ..formats.cdl import Circuit, Device  # noqa: F401  (the netlist the CDL writer writes)

NFET = "sky130_fd_pr__nfet_01v8"
# Standard-Vt pfets, not _hvt: an output that was high keeps about |Vtp| in idle, and that
# residual holds the opposite latch nfet on against the next evaluation. With _hvt the
# routed n = 16 macro lost that fight at ss_100C_1v60 (docs/macro.md); with _01v8 it wins.
PFET = "sky130_fd_pr__pfet_01v8"
ROW_PORTS = ("VPWR", "VGND", "VPB", "VNB")


def pfal_gate(name: str, size: dict, inputs: list[str], y: list[list[str]],
              y_n: list[list[str]], pulldown: dict[str, str] | None = None,
              supply: str = "PC", static_inv: tuple[str, str] | None = None,
              pull: str | None = None) -> Circuit:
    """A PFAL gate: the latch core plus evaluation networks PC->Y and PC->Y_N.

    y, y_n: parallel branches, each a series list of input rails read from the output
    toward PC (e.g. AND2: y=[["A", "B"]], y_n=[["A_N"], ["B_N"]]).
    pulldown: {output: gate rail} for a reset nfet from that output to VGND (seed 001).
    static_inv: (in, out) adds a static CMOS inverter on VPWR/VGND (the input driver);
    its input is then the cell's only logic port.
    supply: "VPWR" makes the static latch of the restorer: pfet sources on VPWR and the
    branches pull their output down to VGND instead of up to PC.
    pull: where the branches end: PC for PFAL (default), VGND for IECRL (2N-2N2P, the
    networks discharge the output whose function is 0) and for the restorer.
    """
    far = pull or ("PC" if supply == "PC" else "VGND")
    wn, ln, wp, lp = size["wn"], size["ln"], size["wp"], size["lp"]
    devs = [
        Device("P1", PFET, "Y", "Y_N", supply, "VPB", wp, lp),  # latch, PC -> Y
        Device("P2", PFET, "Y_N", "Y", supply, "VPB", wp, lp),
        Device("N1", NFET, "Y", "Y_N", "VGND", "VNB", wn, ln),      # latch, Y -> ground
        Device("N2", NFET, "Y_N", "Y", "VGND", "VNB", wn, ln),
    ]
    for out, branches in (("Y", y), ("Y_N", y_n)):
        for b, branch in enumerate(branches):
            node = out
            for k, rail in enumerate(branch):
                nxt = far if k == len(branch) - 1 else f"{out}_b{b}_{k}"
                devs.append(Device(f"E{out}{b}{k}", NFET, node, rail, nxt, "VNB", wn, ln))
                node = nxt
    for out, rail in (pulldown or {}).items():
        devs.append(Device(f"R{out}", NFET, out, rail, "VGND", "VNB", wn, ln))
    if static_inv:
        i, o = static_inv
        devs.append(Device("PI", PFET, o, i, "VPWR", "VPB", wp, lp))
        devs.append(Device("NI", NFET, o, i, "VGND", "VNB", wn, ln))
        rails = [i]
    else:
        rails = [r for x in inputs for r in (x, f"{x}_N")]
    clk = ("PC",) if supply == "PC" else ()
    return Circuit(name, tuple(rails) + clk + ("Y", "Y_N") + ROW_PORTS, tuple(devs))


def no_devices(name: str, size: dict | None = None) -> Circuit:
    return Circuit(name, ROW_PORTS, ())


def decap(name: str, size: dict) -> Circuit:
    return Circuit(name, ROW_PORTS,
                   (Device("C1", NFET, "VGND", "VPWR", "VGND", "VNB", size["wn"], size["ln"]),))
