# SPDX-License-Identifier: Apache-2.0
"""The CRC: reference model, slice model, plan and proof, macro Liberty, `trapeza macro`.
Imports assembly and everything below it."""
