# SPDX-License-Identifier: Apache-2.0
"""What is built from the library: the CRC (model, plan, proof, macro Liberty, CLI), the
enable latch, the OpenROAD block, the static CMOS reference (cmos/). Imports assembly and
everything below it."""
