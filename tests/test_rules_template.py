# SPDX-License-Identifier: Apache-2.0
"""The rule table and the template obey themselves."""
import pytest

from trapeza.tech.rules import GRID, _TABLE


def test_rule_table_on_grid_and_unique(R):
    names = [t[0] for t in _TABLE]
    assert len(names) == len(set(names))
    assert R["poly.space"] == 210 and R.rule_id("poly.space") == "poly.2"
    assert all(R[n] % GRID == 0 for n in names)


def test_replace_makes_a_damaged_copy(R):
    D = R.replace(**{"poly.space": 150})
    assert D["poly.space"] == 150 and R["poly.space"] == 210
    with pytest.raises(KeyError):
        R.replace(**{"no.such": 1})


def test_template_dimensions(T, R):
    assert T.height == 5440 and T.site_w == 460 and T.track_pitch == 340
    assert T.rail_w == 480
    ys = [T.pc_track_y(p) for p in range(4)]
    assert len(ys) == 4 and ys == sorted(ys)
    # met2 phase tracks keep m2.2 between each other and stay clear of the rails
    gaps = [b - a - T.pc_track_w for a, b in zip(ys, ys[1:])]
    assert min(gaps) >= R["m2.space"]
    assert ys[0] - T.pc_track_w // 2 > T.rail_w // 2
