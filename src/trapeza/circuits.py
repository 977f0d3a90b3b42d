# SPDX-License-Identifier: Apache-2.0
"""Circuit descriptions of the cells: ports and transistors, written from the circuit
(seed 000 Fig. 4a for PFAL), never from a layout. The CDL writer and the benches read these.
"""
from __future__ import annotations

from dataclasses import dataclass

NFET = "sky130_fd_pr__nfet_01v8"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
ROW_PORTS = ("VPWR", "VGND", "VPB", "VNB")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: int  # nm
    l: int  # nm


@dataclass(frozen=True)
class Circuit:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]


def pfal_buf(name: str, size: dict, invert: bool = False) -> Circuit:
    """PFAL buffer: Y = A (or Y = !A when invert). Outputs Y/Y_N follow PC in evaluate."""
    wn, ln, wp, lp = size["wn"], size["ln"], size["wp"], size["lp"]
    a, an = ("A_N", "A") if invert else ("A", "A_N")
    devs = (
        Device("P1", PFET_HVT, "Y", "Y_N", "PC", "VPB", wp, lp),    # latch, PC -> Y
        Device("P2", PFET_HVT, "Y_N", "Y", "PC", "VPB", wp, lp),
        Device("N1", NFET, "Y", "Y_N", "VGND", "VNB", wn, ln),      # latch, Y -> ground
        Device("N2", NFET, "Y_N", "Y", "VGND", "VNB", wn, ln),
        Device("NE1", NFET, "PC", a, "Y", "VNB", wn, ln),           # evaluation tree
        Device("NE2", NFET, "PC", an, "Y_N", "VNB", wn, ln),
    )
    return Circuit(name, ("A", "A_N", "PC", "Y", "Y_N") + ROW_PORTS, devs)


def no_devices(name: str, size: dict | None = None) -> Circuit:
    return Circuit(name, ROW_PORTS, ())


def decap(name: str, size: dict) -> Circuit:
    return Circuit(name, ROW_PORTS,
                   (Device("C1", NFET, "VGND", "VPWR", "VGND", "VNB", size["wn"], size["ln"]),))
