# SPDX-License-Identifier: Apache-2.0
"""The static CMOS reference of the CRC (issue 21): its RTL (rtl/trapeza_cmos.v), the Icarus
bench that checks it against the reference LFSR, and its Yosys synthesis to sky130_fd_sc_hd
with a gate-level run of the same bench (`rtl.py`). Imports assembly and everything below
it (designs stage)."""
