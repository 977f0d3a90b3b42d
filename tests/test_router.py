# SPDX-License-Identifier: Apache-2.0
"""The tiler's own router (trapeza.router): pin stacks obey the enclosure rules, the
clearance check sees other nets and partial cut overlaps, the maze router connects every
terminal and keeps its halo off other nets."""
import pytest

from trapeza.assembly import router
from trapeza.assembly.router import Grid, Obstacles, RouteError


def _inside(inner, outer, margin=0):
    return (outer[0] <= inner[0] - margin and outer[1] <= inner[1] - margin and
            outer[2] >= inner[2] + margin and outer[3] >= inner[3] + margin)


def test_lower_stack_encloses_its_contacts(R):
    shapes = router.lower(R, 1000, 1870, 3400)
    by = {}
    for l, r in shapes:
        by.setdefault(l, []).append(r)
    (mc,), (m1,), (v1,), (m2,) = by["viali"], by["metal1"], by["via1"], by["metal2"]
    assert mc[2] - mc[0] == R["mcon.size"]
    assert _inside(mc, m1, R["m1.enclose_mcon"])
    # Magic's via1 carries its met1/met2 cover; the cut is via.size inside it
    cut = (v1[0] + R["m1.enclose_via"], v1[1] + R["m1.enclose_via"],
           v1[2] - R["m1.enclose_via"], v1[3] - R["m1.enclose_via"])
    assert cut[2] - cut[0] == R["via.size"]
    assert _inside(cut, m1, R["m1.enclose_via"]) and _inside(cut, m2, R["m2.enclose_via"])
    assert min(cut[0] - m1[0], m1[2] - cut[2]) >= R["m1.enclose_via_1dir"]   # via.5a across x
    assert min(cut[0] - m2[0], m2[2] - cut[2]) >= R["m2.enclose_via_1dir"]


def test_upper_stack_lands_a_via2_on_the_node(R):
    shapes = router.upper(R, 1000, 3400, 2000, 4080, riser_first=False)
    (v2,) = [r for l, r in shapes if l == "via2"]
    assert ((v2[0] + v2[2]) // 2, (v2[1] + v2[3]) // 2) == (2000, 4080)
    pads = [r for l, r in shapes if l == "metal2" and _inside(v2, r)]
    assert pads and min(v2[0] - pads[0][0], pads[0][2] - v2[2]) + R["m2.enclose_via2"] \
        >= R["m2.enclose_via2_1dir"]


def test_clear_sees_other_nets_and_cut_overlaps(R):
    obs = Obstacles()
    obs.add("metal1", (0, 0, 300, 300), "a")
    s = R["m1.space"]
    near = [("metal1", (300 + s - 10, 0, 700, 300))]
    far = [("metal1", (300 + s, 0, 700, 300))]
    touch = [("metal1", (300, 0, 700, 300))]
    assert not router.clear(R, obs, near, "b")
    assert not router.clear(R, obs, near, "a")      # same net, a slot below m1.2: a notch
    assert router.clear(R, obs, touch, "a")         # same net, touching: one shape
    assert not router.clear(R, obs, touch, "b")
    assert router.clear(R, obs, far, "b")
    obs.add("viali", (1000, 0, 1170, 170), "a")
    assert router.clear(R, obs, [("viali", (1000, 0, 1170, 170))], "a")     # the same contact
    assert not router.clear(R, obs, [("viali", (1050, 0, 1220, 170))], "a")  # partial overlap


def test_maze_router_connects_terminals_and_keeps_off_other_nets():
    G = Grid(x0=0, y0=0, nx=20, ny=12)
    for j in range(12):            # a wall of net "w" with one gap
        if j not in (4, 5, 6, 7, 8):
            G.take(10, j, 0, "w")
            G.take(10, j, 1, "w")
    paths = router.route_all(G, {"n": [(2, 2), (17, 9), (3, 10)]}, {})["n"]
    nodes = {n for p in paths for n in p}
    assert {(2, 2, 0), (17, 9, 0), (3, 10, 0)} <= nodes
    for i, j, L in nodes:          # no node of n on, above or below one of w
        for dj in (-1, 0, 1):
            assert G.owner.get((i, j + dj, L)) in (None, "n")
    for p in paths:                # each path is a chain of unit steps or vias
        for a, b in zip(p, p[1:]):
            assert abs(a[0] - b[0]) + abs(a[1] - b[1]) + abs(a[2] - b[2]) == 1


def test_negotiated_router_separates_crossing_nets():
    G = Grid(x0=0, y0=0, nx=12, ny=12)
    nets = {"a": [(1, 6), (10, 6)], "b": [(6, 1), (6, 10)], "c": [(1, 3), (10, 9)]}
    for n, ts in nets.items():
        for t in ts:
            G.take(*t, 0, n)
    routes = router.route_all(G, nets, {})
    owner = {}
    for n, ps in routes.items():
        for p in ps:
            for node in p:
                owner[node] = n
    for (i, j, L), n in owner.items():
        for dj in (-1, 1):
            assert owner.get((i, j + dj, L), n) == n
    for n, ts in nets.items():
        assert {(t[0], t[1], 0) for t in ts} <= {x for p in routes[n] for x in p}


def test_close_gaps_fills_slots_below_spacing():
    rects = [(0, 0, 1000, 300), (0, 340, 1000, 640)]          # 40 nm slot
    out = router.close_gaps(rects, 300)
    assert len(out) == 1 and out[0] == (0, 0, 1000, 640)
    far = [(0, 0, 1000, 300), (0, 600, 1000, 900)]            # 300 nm: kept apart
    assert len(router.close_gaps(far, 300)) == 2


def test_maze_router_reports_a_blocked_net():
    G = Grid(x0=0, y0=0, nx=10, ny=6)
    for j in range(6):
        for L in (0, 1):
            G.take(5, j, L, "w")
    with pytest.raises(RouteError, match="net n"):
        router.route_all(G, {"n": [(1, 1), (8, 1)]}, {})
