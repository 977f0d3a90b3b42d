# SPDX-License-Identifier: Apache-2.0
"""Trapeza: a four-phase PFAL adiabatic CRC macro generator for SKY130."""

__version__ = "0.1.0"


class TrapezaError(Exception):
    """A bad input or a failed check; the CLI prints it on one line and exits non-zero."""

    exit_code = 2
