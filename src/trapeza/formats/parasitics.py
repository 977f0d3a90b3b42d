# SPDX-License-Identifier: Apache-2.0
"""Extracted SPICE netlists that count each capacitance once, and the per-net check.

Magic 8.3.629's `extresist` adds every coupling capacitor of a net to that net's substrate
capacitance (spread over its resistor nodes), and `ext2spice extresist on` then writes the
same coupling capacitors again (Magic issue 550). Its R+C netlists carry 1.3-3.3x the
capacitance of a C-only extraction of the same .ext. `merge` keeps extresist's devices and
resistor network and replaces every capacitor by the C-only extraction's: each C-only
capacitor between nets a and b is laid on the node pairs where extresist put capacitance
between a and b, in proportion to extresist's values (so a net's substrate capacitance
keeps extresist's spread over its resistor nodes, and coupling stays between the nets).
`compare` is the check: every net's total capacitance (to the substrate plus coupling,
summed over its resistor nodes) against the C-only extraction, within TOLERANCE.
docs/extraction.md says how to drop the workaround once Magic is fixed."""
from __future__ import annotations

import hashlib
import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

from .. import TrapezaError

TOLERANCE = 0.02        # per-net total C, relative (issue 14)
ABS_FF = 5e-4           # below this (fF) a difference is print rounding, not capacitance
FF = {"": 1e15, "f": 1.0, "a": 1e-3, "p": 1e3, "n": 1e6}     # capacitance suffix -> fF
OHM = {"": 1.0, "k": 1e3, "meg": 1e6}
# A netlist's fingerprint (the tables' netlist): each net's C and R within this, relative.
# Magic's extresist moves a value's 5th digit from run to run (6e-5 seen: its sums follow
# its varying order); a layout change moves some net's C or R by far more.
FINGERPRINT_REL = 1e-3
ABS_OHM = 1e-3          # below this a difference of R is print rounding
_SUB_NODE = re.compile(r"^(.+)\.[tn]\d+$")   # extresist's node names: <net>.t<k>, <net>.n<k>


@dataclass
class Subckt:
    """One .subckt of an extracted netlist: other element lines kept as text, R and C parsed
    (capacitance in fF)."""
    name: str
    ports: list[str]
    lines: list[str] = field(default_factory=list)
    res: list[tuple[str, str, float]] = field(default_factory=list)
    caps: list[tuple[str, str, float]] = field(default_factory=list)


def _value(tok: str, what: str, where: str, units: dict[str, float]) -> float:
    """A SPICE number with one of `units`' suffixes, scaled; a one-line error otherwise."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-z]*)", tok.lower())
    if not m or m.group(2) not in units:
        raise TrapezaError(f"{where}: {what} '{tok}' is not a number")
    return float(m.group(1)) * units[m.group(2)]


def read(source: Path | str) -> dict[str, Subckt]:
    """Every .subckt of a SPICE netlist (path or text), continuation lines joined."""
    text = source.read_text() if isinstance(source, Path) else source
    where = str(source) if isinstance(source, Path) else "netlist"
    out: dict[str, Subckt] = {}
    cur = None
    for ln in re.sub(r"\n\+", " ", text).splitlines():
        f = ln.split()
        if not f or ln.startswith("*"):
            continue
        key = f[0].lower()
        if key == ".subckt":
            cur = out[f[1]] = Subckt(f[1], f[2:])
        elif key == ".ends":
            cur = None
        elif cur is None:
            continue
        elif key[0] == "c":
            cur.caps.append((f[1], f[2], _value(f[3], "capacitance", where, FF)))
        elif key[0] == "r":
            cur.res.append((f[1], f[2], _value(f[3], "resistance", where, OHM)))
        else:
            cur.lines.append(ln)
    if not out:
        raise TrapezaError(f"{where}: no .subckt")
    return out


def top(source: Path | str, name: str | None = None) -> Subckt:
    """The subckt `name`, or the last one (Magic writes the top cell last)."""
    subs = read(source)
    if name is None:
        return list(subs.values())[-1]
    if name not in subs:
        raise TrapezaError(f"{source}: no .subckt {name}")
    return subs[name]


def net_name(node: str) -> str:
    """A net's name as the R+C netlist spells it: ext2spice drops the '#' of Magic's
    generated names (a_5662_80#) when extresist splits the net (a_5662_80.t0)."""
    return node[:-1] if node.endswith("#") else node


def net_of(s: Subckt) -> dict[str, str]:
    """Node -> net. extresist splits a net into <net>.t<k>/<net>.n<k> nodes joined by
    resistors, keeping the node <net> itself unless it replaced the whole net. So each
    resistor-connected group must hold at most one node without such a suffix and name one
    net; a group that joins two nets, or one whose nodes are not tied to their net (a
    floating ground, say), is an error."""
    parent: dict[str, str] = {}

    def find(x):
        while parent.setdefault(x, x) != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    for a, b, _ in s.res:
        parent[find(a)] = find(b)
    for a, b, _ in s.caps:
        find(a), find(b)
    groups: dict[str, list[str]] = defaultdict(list)
    for n in list(parent):
        groups[find(n)].append(n)
    net, seen = {}, {}
    for members in groups.values():
        names = {net_name(_SUB_NODE.sub(r"\1", n)) for n in members}
        mains = [n for n in members if not _SUB_NODE.match(n)]
        if len(names) != 1 or len(mains) > 1:
            raise TrapezaError(f"{s.name}: resistor group {sorted(members)[:4]} joins "
                               f"nets {sorted(names)[:4]}")
        (name,) = names
        if name in seen:
            raise TrapezaError(f"{s.name}: net {name} is split into unconnected groups "
                               f"({sorted(seen[name])[:2]}, {sorted(members)[:2]})")
        seen[name] = members
        net.update((n, name) for n in members)
    return net


def _pair(a: str, b: str) -> tuple[str, str]:
    return (a, b) if a <= b else (b, a)


def pair_caps(s: Subckt, net: dict[str, str] | None = None) -> dict[tuple[str, str], float]:
    """Total capacitance (fF) between each pair of nets. fsum: the same total whatever
    order Magic wrote the capacitors in (it varies from run to run)."""
    out: dict[tuple[str, str], list[float]] = defaultdict(list)
    for a, b, c in s.caps:
        na, nb = (net[a], net[b]) if net else (a, b)
        if na != nb:
            out[_pair(na, nb)].append(c)
    return {k: math.fsum(v) for k, v in out.items()}


def net_totals(s: Subckt) -> dict[str, float]:
    """Each net's total capacitance (fF): to the substrate and coupling, over its nodes."""
    tot: dict[str, float] = defaultdict(float)
    for (a, b), c in pair_caps(s, net_of(s)).items():
        tot[a] += c
        tot[b] += c
    return dict(tot)


def _nodes(s: Subckt) -> set[str]:
    """Every node name a subckt uses: ports, device terminals, R and C ends."""
    out = set(s.ports)
    for ln in s.lines:
        words = [t for t in ln.split() if "=" not in t]
        out.update(words[1:-1])           # between the element name and its model
    for a, b, _ in s.res + s.caps:
        out.update((a, b))
    return out


def merge(raw: Subckt, conly: Subckt) -> Subckt:
    """extresist's devices and resistors with the C-only extraction's capacitors (see the
    module docstring). Both must come from one .ext and name the same nets."""
    net = net_of(raw)
    nets = set(net.values()) | {net_name(n) for n in _nodes(raw) if n not in net}
    ref = {net_name(n) for n in _nodes(conly)}
    for what, extra in (("the C-only extraction has nets the R+C netlist lacks", ref - nets),
                        ("the R+C netlist has nets the C-only extraction lacks", nets - ref)):
        if extra:
            raise TrapezaError(f"{raw.name}: {what}: {sorted(extra)[:5]}")
    spot: dict[str, str] = {}          # a node of each net, the net's own node if it has one
    for n in sorted(_nodes(raw)):
        name = net.get(n, net_name(n))
        if _SUB_NODE.match(n):
            spot.setdefault(name, n)
        else:
            spot[name] = n
    where: dict[tuple[str, str], dict[tuple[str, str], float]] = defaultdict(dict)
    for a, b, c in raw.caps:
        if net[a] != net[b]:
            k = _pair(a, b)
            g = where[_pair(net[a], net[b])]
            g[k] = math.fsum((g.get(k, 0.0), c))
    caps = []
    for (a, b), c in sorted(pair_caps(conly, net_of(conly)).items()):
        spots = where.get((a, b)) or {_pair(spot[a], spot[b]): 1.0}
        w = math.fsum(spots.values())
        caps += [(p, q, c * (x / w if w else 1.0 / len(spots)))
                 for (p, q), x in sorted(spots.items())]
    return Subckt(raw.name, raw.ports, raw.lines, raw.res, caps)


def write(s: Subckt, path: Path, title: str) -> Path:
    """A flat netlist with one subckt: title, ports, element lines, R, C."""
    out = [f"* {title}", "", ".subckt " + " ".join([s.name] + s.ports)]
    out += s.lines
    out += [f"R{i} {a} {b} {r:.6g}" for i, (a, b, r) in enumerate(s.res)]
    out += [f"C{i} {a} {b} {c:.6g}f" for i, (a, b, c) in enumerate(s.caps)]
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text("\n".join(out + [".ends", ""]))
    tmp.replace(path)     # never a half-written netlist under the final name
    return path


def compare(rc: Subckt, conly: Subckt, tol: float = TOLERANCE) -> list[str]:
    """Nets whose total capacitance in `rc` is not within tol of `conly`'s (one line each,
    worst first); empty when every net agrees."""
    a, b = net_totals(rc), net_totals(conly)
    bad = [(math.inf, f"{n}: only in the R+C netlist") for n in a.keys() - b.keys()]
    bad += [(math.inf, f"{n}: only in the C-only netlist") for n in b.keys() - a.keys()]
    for n in a.keys() & b.keys():
        if abs(a[n] - b[n]) > tol * b[n] + ABS_FF:
            ratio = a[n] / b[n] if b[n] else math.inf
            bad.append((abs(ratio - 1), f"{n}: {a[n]:.4f} fF, C-only {b[n]:.4f} fF "
                                        f"({ratio:.3f}x)"))
    return [m for _, m in sorted(bad, key=lambda x: -x[0])]


def fingerprint(source: Path | str) -> dict:
    """What a cell's R+C netlist is, to tell whether tables simulated on one still describe
    another: its topology (ports, devices with their geometry, the node pairs each R and C
    joins), hashed; each node's C (fF: how extresist spread its net's C, which the C-only
    extraction set) and each net's R (ohm). `differences` compares two."""
    s = top(source)
    net = net_of(s)
    topo = [" ".join(["ports"] + s.ports)] + [" ".join(ln.split()[1:]) for ln in s.lines]
    topo += [f"{k} " + " ".join(_pair(a, b)) for k, els in (("R", s.res), ("C", s.caps))
             for a, b, _ in els]
    cap: dict[str, list[float]] = defaultdict(list)
    for a, b, c in s.caps:
        cap[a].append(c)
        cap[b].append(c)
    res: dict[str, list[float]] = defaultdict(list)
    for a, b, r in s.res:
        res[net[a]].append(r)
    return {"topology": hashlib.sha256("\n".join(sorted(topo)).encode()).hexdigest()[:16],
            "C_fF": _sums(cap), "R_ohm": _sums(res)}


def _sums(values: dict[str, list[float]]) -> dict[str, float]:
    return {n: float(f"{math.fsum(v):.6g}") for n, v in sorted(values.items())}


def differences(a: dict, b: dict, rel: float = FINGERPRINT_REL) -> list[str]:
    """How fingerprint `a` differs from `b` (one line each); empty when the topology is the
    same and every node's C and net's R is within `rel`."""
    if a["topology"] != b["topology"]:
        return [f"topology {a['topology']} is not {b['topology']}"]
    out = []
    for key, floor in (("C_fF", ABS_FF), ("R_ohm", ABS_OHM)):
        x, y = a[key], b[key]
        out += [f"{key} {n}: only in one" for n in sorted(x.keys() ^ y.keys())]
        out += [f"{key} {n}: {x[n]:.6g}, was {y[n]:.6g}" for n in sorted(x.keys() & y.keys())
                if abs(x[n] - y[n]) > rel * abs(y[n]) + floor]
    return out
