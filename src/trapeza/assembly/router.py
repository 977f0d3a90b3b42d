# SPDX-License-Identifier: Apache-2.0
"""Signal routing the tiler draws itself (issue 6): pin access stacks and a grid maze router
on met3/met4 above the rows.

Why not OpenROAD: inside a row met2 carries the four phase stripes and met1 the rails, PC
risers and input stubs, so its detailed router needs tens of minutes to reach (or not) zero
violations on the 8-slice macro. Above met2 a row holds nothing, so every pin is lifted on a
short stack (mcon, met1, via1, met2, via2) to a met3 node of a fixed grid, chosen clear of
the cell's own shapes, and nets are routed on that grid: met3 horizontal, met4 vertical.

Grid: x = 0.23 + 0.46 i (site centres), y = 0.34 j (half-tracks: the rail edges of a row,\nwhere met2 is free, are nodes), both layers.
A node used by a net keeps every other net off its eight neighbours on that layer, which
gives wires 0.30 wide (m3.1/m4.1) at least 0.30 apart (m3.2/m4.2) with 0.36 pads at vias.
"""
from __future__ import annotations

import heapq
from dataclasses import dataclass, field

from ..tech.geom import Cell
from ..tech.rules import Rules

VIA_LAYERS = {"viali": ("locali", "metal1"), "via1": ("metal1", "metal2")}
CUTS = ("viali", "via1", "via2", "via3")


class RouteError(Exception):
    pass


# ----------------------------------------------------------------------------- geometry
def overlap(a, b, gap=0) -> bool:
    return a[0] < b[2] + gap and b[0] < a[2] + gap and a[1] < b[3] + gap and b[1] < a[3] + gap


def _apart(a, b, s) -> bool:
    """Edge-to-edge distance >= s (Euclidean at corners, as the decks measure)."""
    dx = max(b[0] - a[2], a[0] - b[2], 0)
    dy = max(b[1] - a[3], a[1] - b[3], 0)
    if dx and dy:
        return dx * dx + dy * dy >= s * s
    return max(dx, dy) >= s


def flat_rects(c: Cell, x: int = 0, y: int = 0, orient: str = "N") -> list[tuple]:
    """(layer, (x0, y0, x1, y1)) of a leaf cell placed at (x, y) in N or MX."""
    out = []
    for r in c.rects:
        if orient == "MX":
            out.append((r.layer, (x + r.x0, y + c.height - r.y1, x + r.x1, y + c.height - r.y0)))
        else:
            out.append((r.layer, (x + r.x0, y + r.y0, x + r.x1, y + r.y1)))
    return out


def components(rects: list[tuple]) -> list[int]:
    """Connectivity of a leaf cell's li1/met1/met2 (through mcon and via1): component id
    per rect (-1 for layers that take no part)."""
    cond = ("locali", "metal1", "metal2")
    parent = list(range(len(rects)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i
    idx = [i for i, (l, _) in enumerate(rects) if l in cond or l in VIA_LAYERS]
    for a in idx:
        la, ra = rects[a]
        for b in idx:
            if b <= a:
                continue
            lb, rb = rects[b]
            same = la == lb and la in cond
            via = (la in VIA_LAYERS and lb in VIA_LAYERS[la]) or \
                  (lb in VIA_LAYERS and la in VIA_LAYERS[lb])
            if (same or via) and overlap(ra, rb):
                parent[find(a)] = find(b)
    return [find(i) if i in set(idx) else -1 for i in range(len(rects))]


# ----------------------------------------------------------------------------- obstacles
@dataclass
class Obstacles:
    """Shapes on li1..met2 and cuts, each with the net that owns it, bucketed."""
    B: int = 2000
    by: dict = field(default_factory=dict)

    def add(self, layer: str, r: tuple, net: str) -> None:
        for bx in range(r[0] // self.B, r[2] // self.B + 1):
            for bj in range(r[1] // self.B, r[3] // self.B + 1):
                self.by.setdefault((layer, bx, bj), []).append((r, net))

    def remove(self, layer: str, r: tuple, net: str) -> None:
        for bx in range(r[0] // self.B, r[2] // self.B + 1):
            for bj in range(r[1] // self.B, r[3] // self.B + 1):
                self.by[(layer, bx, bj)].remove((r, net))

    def near(self, layer: str, r: tuple, s: int):
        seen = set()
        for bx in range((r[0] - s) // self.B, (r[2] + s) // self.B + 1):
            for bj in range((r[1] - s) // self.B, (r[3] + s) // self.B + 1):
                for o in self.by.get((layer, bx, bj), ()):
                    if id(o) not in seen:
                        seen.add(id(o))
                        yield o


# ----------------------------------------------------------------------------- grid
@dataclass
class Grid:
    x0: int           # nm of column 0
    y0: int
    nx: int
    ny: int
    px: int = 680
    py: int = 340
    owner: dict = field(default_factory=dict)   # (i, j, layer) -> net

    def xy(self, i: int, j: int) -> tuple[int, int]:
        return self.x0 + i * self.px, self.y0 + j * self.py

    def free(self, i: int, j: int, L: int, net: str) -> bool:
        if not (0 <= i < self.nx and 0 <= j < self.ny):
            return False
        for dj in (-1, 0, 1):     # columns are a full pitch apart; rows half of one
            o = self.owner.get((i, j + dj, L))
            if o is not None and o != net:
                return False
        return True

    def take(self, i: int, j: int, L: int, net: str) -> None:
        self.owner[(i, j, L)] = net


# ----------------------------------------------------------------------------- pin access
@dataclass
class Access:
    net: str
    node: tuple[int, int]          # grid (i, j) of the met3 landing
    rects: list[tuple]             # (layer, rect) to draw
    partner: tuple[int, int] | None = None   # a neighbour node kept for the landing's met3
                                             # stub, so the landing never is a lone pad (m3.6)


_CUTS: dict = {}


def _cuts(R: Rules):
    if id(R) not in _CUTS:       # called millions of times in the access search
        _CUTS[id(R)] = (R, _cut_sizes(R))
    return _CUTS[id(R)][1]


def _cut_sizes(R: Rules):
    m = R["mcon.size"] // 2
    v1 = (R["via.size"] + 2 * R["m1.enclose_via"]) // 2                # 130, Magic's via1
    v1e = R["m1.enclose_via_1dir"] - R["m1.enclose_via"]               # 30 more, one axis
    v2 = (R["via2.size"] + 2 * R["m2.enclose_via2"]) // 2             # 140, Magic's via2
    v2e = R["m2.enclose_via2_1dir"] - R["m2.enclose_via2"]            # 45 more, one axis
    return m, v1, v1e, v2, v2e


def lower(R: Rules, xp: int, ym: int, yv: int) -> list[tuple]:
    """mcon on the pin's li1 at (xp, ym), met1 to a via1 at (xp, yv) with its met2 pad.
    met1 takes its m1.5/via.5a margins across x, so it ends the plain enclosure past its
    contacts in y; the met2 pad takes via.5a (m2.5) across x too."""
    m, v1, v1e, _, _ = _cuts(R)
    me = m + R["m1.enclose_mcon"]
    return [("viali", (xp - m, ym - m, xp + m, ym + m)),
            ("metal1", (xp - v1 - v1e, min(ym - me, yv - v1), xp + v1 + v1e, max(ym + me, yv + v1))),
            ("via1", (xp - v1, yv - v1, xp + v1, yv + v1)),
            ("metal2", (xp - v1 - v1e, yv - v1, xp + v1 + v1e, yv + v1))]


def upper(R: Rules, xp: int, yv: int, xg: int, yg: int, riser_first: bool) -> list[tuple]:
    """met2 from the via1 at (xp, yv) to a via2 on the node (xg, yg): up at xp then across
    at yg, or across at yv then up at xg; minimum-width wire, via2 with its m2.5 pad. (A stack
whose pads would leave a notch narrower than m2.2 is refused by `notch_free`.)"""
    _, _, _, v2, v2e = _cuts(R)
    wx = wy = R["m2.width"] // 2
    xc = xp if riser_first else xg
    yc = yg if riser_first else yv
    out = []
    if yv != yg:
        out.append(("metal2", (xc - wx, min(yv, yg) - wy, xc + wx, max(yv, yg) + wy)))
    if xp != xg:
        out.append(("metal2", (min(xp, xg) - wx, yc - wy, max(xp, xg) + wx, yc + wy)))
    out += [("metal2", (xg - v2 - v2e, yg - v2, xg + v2 + v2e, yg + v2)),
            ("via2", (xg - v2, yg - v2, xg + v2, yg + v2))]
    return out


SPACE = {"metal1": "m1.space", "metal2": "m2.space", "viali": "mcon.space",
         "via1": "via.space", "via2": "via2.space"}


def clear(R: Rules, obs: Obstacles, shapes: list[tuple], net: str) -> bool:
    for layer, r in shapes:
        s = R[SPACE[layer]]
        for o, onet in obs.near(layer, r, s):
            if layer in CUTS and overlap(o, r):
                if o == r and onet == net:
                    continue      # the very same contact of the same net: shared
                return False      # no cut on a cut of a subcell (Magic: partial overlap)
            if o == r or _apart(o, r, s):
                continue
            if onet == net and layer not in CUTS and overlap(o, r, 1):
                continue          # the same net, touching: one shape
            return False
    return True


def _mcon_spots(R: Rules, pin: tuple, li: list[tuple], step: int = 170) -> list[tuple]:
    """Where an mcon fits on the pin's li1: the pin's centre, then along every li1 rect of
    its component."""
    m = R["mcon.size"] // 2
    spots = [((pin[0] + pin[2]) // 2, (pin[1] + pin[3]) // 2)]
    for l in li:
        if l[2] - l[0] < 2 * m or l[3] - l[1] < 2 * m:
            continue
        xs = range(l[0] + m, l[2] - m + 1, step) if l[2] - l[0] > l[3] - l[1] else [(l[0] + l[2]) // 2]
        ys = range(l[1] + m, l[3] - m + 1, step) if l[3] - l[1] >= l[2] - l[0] else [(l[1] + l[3]) // 2]
        spots += [(x, y) for x in xs for y in ys]
    return list(dict.fromkeys(spots))


def notch_free(R: Rules, shapes: list[tuple]) -> bool:
    """Every two shapes of one layer in a stack either overlap or keep the layer's spacing:
    a thin wire joining two pads must not leave a slot between them."""
    for k, (la, a) in enumerate(shapes):
        for lb, b in shapes[k + 1:]:
            if la == lb and la in SPACE and not overlap(a, b, 1) and not _apart(a, b, R[SPACE[la]]):
                return False
    return True


def _clear_via1_heights(R: Rules, obs: Obstacles, net: str, xp: int, ym: int,
                        heights: range) -> list[int]:
    """The heights yv of `heights` at which lower(R, xp, ym, yv) is clear. The mcon is the
    same for all and the met1 only grows as yv moves away from ym, so the met1 is clear on
    one interval around ym (found by bisection on each side); only the via1 and its met2
    pad are checked at every height inside it."""
    first = lower(R, xp, ym, ym)
    if not clear(R, obs, first[:2], net):
        return []

    def m1_ok(yv):
        return clear(R, obs, [lower(R, xp, ym, yv)[1]], net)

    def reach(side):          # the farthest clear index of `side` (ordered away from ym)
        lo, hi = -1, len(side)
        while hi - lo > 1:
            mid = (lo + hi) // 2
            if m1_ok(side[mid]):
                lo = mid
            else:
                hi = mid
        return lo
    up = [y for y in heights if y >= ym]
    down = [y for y in reversed(heights) if y < ym]
    ok = down[:reach(down) + 1][::-1] + up[:reach(up) + 1]
    return [yv for yv in ok if clear(R, obs, lower(R, xp, ym, yv)[2:], net)]


def choose_access(R: Rules, G: Grid, obs: Obstacles, net: str, pin: tuple, li: list[tuple],
                  reach: int = 2000, step: int = 10, prefer_y: int | None = None) -> Access:
    """The cheapest clear stack from the pin's li1 (macro nm) to a free met3 node. First
    every clear lower part (mcon spot on the pin's li1, via1 height), then met2 from each
    to nodes within `reach`, cheapest total length first."""
    lows = []
    for xp, ym in _mcon_spots(R, pin, li):
        ok = _clear_via1_heights(R, obs, net, xp, ym, range(-(-(ym - 3000) // step) * step,
                                                            ym + 3500, step))
        # keep the ends of each clear run and a sample inside it
        keep = [y for k, y in enumerate(ok) if k == 0 or k == len(ok) - 1 or
                ok[k - 1] != y - step or ok[k + 1] != y + step or y % 170 == 0]
        # met1 blocks most: keep it short; and keep via1 near the height asked for (inputs
        # low, outputs high, so the two can pass each other in the same columns)
        lows += [(3 * abs(yv - ym) + (3 * abs(yv - prefer_y) if prefer_y is not None else 0),
                  xp, ym, yv) for yv in keep]
    cands = []
    for c1, xp, ym, yv in lows:
        for i in range(max(0, (xp - reach - G.x0) // G.px), min(G.nx, (xp + reach - G.x0) // G.px + 2)):
            for j in range(max(0, (yv - 3000 - G.y0) // G.py), min(G.ny, (yv + 3000 - G.y0) // G.py + 2)):
                xg, yg = G.xy(i, j)
                cands.append((c1 + abs(xg - xp) + abs(yg - yv), xp, ym, yv, i, j))
    cands.sort()
    for _, xp, ym, yv, i, j in cands:
        if not (G.free(i, j, 0, net) and G.free(i, j, 1, net)):
            continue
        partner = next(((i + d, j) for d in (1, -1) if G.free(i + d, j, 0, net)), None)
        if partner is None:
            continue
        xg, yg = G.xy(i, j)
        for riser_first in (True, False):
            up = upper(R, xp, yv, xg, yg, riser_first)
            if clear(R, obs, up, net) and notch_free(R, lower(R, xp, ym, yv) + up):
                return Access(net, (i, j), lower(R, xp, ym, yv) + up, partner)
    x, y = (pin[0] + pin[2]) // 2, (pin[1] + pin[3]) // 2
    raise RouteError(f"no clear pin access for net {net} at ({x / 1000:.3f}, {y / 1000:.3f}) um")


def node_pad(R: Rules) -> int:
    """Square met3/met4 pad on a via node: via3.5 on both axes (m4.3 is smaller), and a
    one-step stub (pad + one pitch) above m3.6/m4.4a."""
    p = R["via3.size"] + 2 * R["m3.enclose_via3_1dir"]
    assert p * (p + 340) >= max(R["m3.area"], R["m4.area"]), "node pad below min area"
    return p


# ----------------------------------------------------------------------------- maze router
STEP, WRONG, VIA = 1, 6, 4     # costs: along the layer's direction, across it, a via3


def close_gaps(rects: list[tuple], space: int) -> list[tuple]:
    """One net's rects on one layer, merged, with every slot narrower than `space` between
    facing edges filled (KLayout space check, projection metrics, so only the area between
    the facing parts is added). Parallel wires of a net on neighbouring rows would otherwise
    leave a slot below the spacing rule."""
    import klayout.db as kdb
    reg = kdb.Region()
    for r in rects:
        reg.insert(kdb.Box(*r))
    reg = reg.merged()
    for _ in range(3):
        gaps = reg.space_check(space, False, kdb.Metrics.Projection)
        if gaps.is_empty():
            break
        reg = (reg + gaps.polygons()).merged()
    out = []
    for trap in reg.decompose_trapezoids_to_region().each():
        if not trap.is_box():
            raise ValueError(f"close_gaps: non-Manhattan piece {trap}")
        b = trap.bbox()
        out.append((b.left, b.bottom, b.right, b.top))
    return out


def path_rects(R: Rules, G: Grid, paths: list[list[tuple]]) -> dict[str, list[tuple]]:
    """Rects per layer of a net's paths: wires 0.30 wide between node centres, 0.38 pads on
    every node a via3 lands on. Two
    via3s of the net on neighbouring nodes of one column would be closer than via3.2: the
    second is dropped and both layers are joined between the two nodes instead."""
    w = R["m3.width"] // 2
    pad = node_pad(R) // 2
    v = (R["via3.size"] + 2 * R["m3.enclose_via3"]) // 2
    layer = ("metal3", "metal4")
    out: dict[str, list[tuple]] = {"metal3": [], "metal4": [], "via3": []}

    class _C:     # collects what a Cell.add would draw
        @staticmethod
        def add(layer_, x0, y0, x1, y1):
            out[layer_].append((x0, y0, x1, y1))
    c = _C
    vias = sorted({a[:2] for path in paths for a, b in zip(path, path[1:]) if a[:2] == b[:2]})
    kept = []
    for i, j in vias:
        if kept and kept[-1] == (i, j - 1):
            x, y = G.xy(i, j)
            y0 = G.xy(i, j - 1)[1]
            for L in layer:
                c.add(L, x - pad, y0 - pad, x + pad, y + pad)
            continue
        kept.append((i, j))
        x, y = G.xy(i, j)
        c.add("via3", x - v, y - v, x + v, y + v)
        for L in layer:
            c.add(L, x - pad, y - pad, x + pad, y + pad)
    for path in paths:
        for a, b in zip(path, path[1:]):
            if a[2] == b[2]:
                (xa, ya), (xb, yb) = G.xy(a[0], a[1]), G.xy(b[0], b[1])
                c.add(layer[a[2]], min(xa, xb) - w, min(ya, yb) - w, max(xa, xb) + w, max(ya, yb) + w)
    return out


# ----------------------------------------------------------------------------- negotiated
class _Negotiation:
    """The state of one negotiated-congestion routing: use and history of every node, the
    present-cost factor, and the A* search of one net against them."""

    def __init__(self, G: Grid, nets, edges, no_via):
        self.G, self.nets, self.edges, self.no_via = G, nets, edges, no_via
        self.hard = dict(G.owner)
        self.hist: dict = {}
        self.use: dict = {}          # node -> {net: count}
        self.pf = 0.5

    def others(self, node, net):
        k = 0
        for dj in (-1, 0, 1):
            for o in self.use.get((node[0], node[1] + dj, node[2]), ()):
                if o != net:
                    k += 1
        return k

    def hard_ok(self, node, net):
        i, j, L = node
        if not (0 <= i < self.G.nx and 0 <= j < self.G.ny):
            return False
        for dj in (-1, 0, 1):
            o = self.hard.get((i, j + dj, L))
            if o is not None and o != net:
                return False
        return True

    def search(self, net, tree: set, goal: list) -> list:
        """The cheapest path from the net's tree to any node of `goal` (A*)."""
        gs = set(goal)
        gi = sorted({g[0] for g in goal})
        gj = sorted({g[1] for g in goal})

        def h(n):
            return min(abs(n[0] - a) for a in gi) + (0 if len(gj) > 1 else abs(n[1] - gj[0]))
        dist = {n: 0.0 for n in tree}
        prev = {}
        pq = [(h(n), 0.0, n) for n in tree]
        heapq.heapify(pq)
        hit = None
        while pq:
            f, d, n = heapq.heappop(pq)
            if d > dist.get(n, 1e18):
                continue
            if n in gs:
                hit = n
                break
            i, j, L = n
            steps = [((i + di, j + dj, L), STEP if ((di != 0) if L == 0 else (dj != 0)) else WRONG)
                     for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1))]
            if (i, j) not in self.no_via:
                steps.append(((i, j, 1 - L), VIA))
            for m, c in steps:
                if not self.hard_ok(m, net):
                    continue
                cost = c * (1 + self.hist.get(m, 0)) * (1 + self.pf * self.others(m, net))
                nd = d + cost
                if nd < dist.get(m, 1e18):
                    dist[m] = nd
                    prev[m] = n
                    heapq.heappush(pq, (nd + h(m), nd, m))
        if hit is None:
            raise RouteError(f"net {net}: no path to {goal[0][:2]}")
        path = [hit]
        while path[-1] not in tree:
            path.append(prev[path[-1]])
        path.reverse()
        return path

    def one(self, net):
        terms = self.nets[net]
        tree = {(terms[0][0], terms[0][1], 0)}
        goals = [[(t[0], t[1], 0)] for t in terms[1:]]
        if self.edges.get(net):
            goals.append([(i, j, 0) for i, j in self.edges[net]])
        paths = []
        for goal in goals:
            if set(goal) & tree:
                continue
            path = self.search(net, tree, goal)
            tree.update(path)
            paths.append(path)
        return paths


def route_all(G: Grid, nets: dict[str, list[tuple]], edges: dict[str, list[tuple]],
              passes: int = 200, progress=None, no_via: set = frozenset()) -> dict[str, list[list[tuple]]]:
    """Negotiated-congestion routing (PathFinder): every pass reroutes every net, paying
    for nodes other nets use (present cost) and for nodes that were contested before
    (history), until no two nets are within each other's halo. Nodes in G.owner (pin
    landings, straps) are hard: no other net comes near them."""
    st = _Negotiation(G, nets, edges, no_via)
    use, hist = st.use, st.hist
    routes: dict = {}
    order = sorted(nets, key=lambda n: -len(nets[n]))
    redo = order
    for p in range(passes):
        for net in redo:
            for n in {n for path in routes.get(net, ()) for n in path}:     # rip up
                del use[n][net]
            routes[net] = st.one(net)
            for n in {n for path in routes[net] for n in path}:
                use.setdefault(n, {})[net] = 1
        bad = [n for n, u in use.items() if u and (len(u) > 1 or any(
            o not in u for dj in (-1, 1) for o in use.get((n[0], n[1] + dj, n[2]), ())))]
        if progress:
            progress(f"routing pass {p + 1}: {len(bad)} contested nodes")
        if not bad:
            for net, ps in routes.items():
                for path in ps:
                    for n in path:
                        G.take(*n, net)
            return routes
        for n in bad:
            hist[n] = hist.get(n, 0) + 1
        # after the first passes only the nets near a contested node are rerouted: the rest
        # stay as costs, so a late pass takes seconds, not the whole net list
        near = {(n[0], n[1] + dj, n[2]) for n in bad for dj in (-1, 0, 1)}
        hot = {o for m in near for o in use.get(m, ())}
        redo = order if p < 2 else [n for n in order if n in hot]
        st.pf = min(st.pf * 1.6, 1e4)   # bounded: costs must stay finite
    err = RouteError(f"{len(bad)} nodes still contested after {passes} passes, e.g. {bad[0]}")
    err.contested, err.routes = bad, routes
    raise err
