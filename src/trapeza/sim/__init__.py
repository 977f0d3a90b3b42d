# SPDX-License-Identifier: Apache-2.0
"""ngspice decks, power-clock stimulus and waveforms on extracted netlists. Imports tools,
formats and tech."""
