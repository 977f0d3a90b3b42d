# SPDX-License-Identifier: Apache-2.0
"""The cell library: registry, generators, circuits, sizing, build, characterization,
views, datasheets and library checks. Imports sim, tools, formats and tech."""
