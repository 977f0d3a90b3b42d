# SPDX-License-Identifier: Apache-2.0
"""Readers and writers of mag, CDL, Liberty, LEF, Verilog and SPICE netlists, with no tool
runs. Imports tech (and the package's error and paths) only."""
