# SPDX-License-Identifier: Apache-2.0
"""Plans of instances and nets (no design's fields), the tiler, the router and the routed
layout. Imports library and everything below it."""
