# SPDX-License-Identifier: Apache-2.0
"""Technology: the rule table, the layer table, the template, the corners and reference
point, the timing spec, geometry and names. Imports nothing of the package but its error
and paths."""
