# SPDX-License-Identifier: Apache-2.0
"""The package's structure (issue 18), read from its source: modules by stage, the imports
between them, cycles, long functions and private names used across modules. test_structure
runs it on src/trapeza and on damaged copies."""
from __future__ import annotations

import ast
from pathlib import Path

STAGES = ("tech", "formats", "tools", "sim", "library", "assembly", "designs")  # bottom up
TOP = {"__init__", "paths", "cli", "release", "shortfalls"}   # outside the stages by design
LIMIT = 80                       # lines of a function


def modules(pkg: Path) -> dict[str, Path]:
    """Every module of the package by dotted name below it (`library.charact`)."""
    out = {}
    for f in sorted(pkg.rglob("*.py")):
        parts = list(f.relative_to(pkg).with_suffix("").parts)
        if parts[-1] == "__init__" and len(parts) > 1:
            parts = parts[:-1]
        out[".".join(parts)] = f
    return out


def _base(name: str, f: Path, node: ast.ImportFrom) -> list[str]:
    pkg = name.split(".")[:-1] if f.name != "__init__.py" else name.split(".")
    return pkg[:len(pkg) - node.level + 1] + (node.module.split(".") if node.module else [])


def imports(name: str, f: Path, names) -> dict[str, str]:
    """The package's modules `name` imports (lazy imports inside functions included), each
    with the local name it is bound to when it is bound as a module."""
    deps: dict[str, str] = {}
    for node in ast.walk(ast.parse(f.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level > 0:
            base = _base(name, f, node)
            for a in node.names:
                cand = ".".join(base + [a.name])
                dep = cand if cand in names else ".".join(base)
                if dep in names and dep != name:
                    deps.setdefault(dep, a.asname or a.name if cand in names else "")
    return deps


def stage(name: str) -> int | None:
    s = name.split(".")[0]
    return STAGES.index(s) if s in STAGES else None


def cycles(g: dict[str, set[str]]) -> list[list[str]]:
    """Strongly connected components of more than one module (Tarjan)."""
    index, low, stack, on, out = {}, {}, [], set(), []

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        on.add(v)
        for w in g.get(v, ()):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = []
            while True:
                w = stack.pop()
                on.discard(w)
                comp.append(w)
                if w == v:
                    break
            if len(comp) > 1:
                out.append(sorted(comp))
    for v in sorted(g):
        if v not in index:
            visit(v)
    return sorted(out)


def private_uses(name: str, f: Path, bound: dict[str, str]) -> list[str]:
    """`from .x import _y` and `x._y` on a module of the package bound to the name x."""
    out = []
    aliases = {local for local in bound.values() if local}
    for node in ast.walk(ast.parse(f.read_text())):
        if isinstance(node, ast.ImportFrom) and node.level > 0:
            out += [f"{name}: import {a.name}" for a in node.names
                    if a.name.startswith("_") and not a.name.startswith("__")]
        elif isinstance(node, ast.Attribute) and isinstance(node.value, ast.Name) and \
                node.value.id in aliases and node.attr.startswith("_") and \
                not node.attr.startswith("__"):
            out.append(f"{name}: {node.value.id}.{node.attr}")
    return out


def findings(pkg: Path) -> dict[str, list]:
    """What breaks the structure, by kind; every list empty when it holds."""
    mods = modules(pkg)
    bound = {n: imports(n, f, mods) for n, f in mods.items()}
    g = {n: set(b) for n, b in bound.items()}
    long_ = [f"{n}.{node.name} ({node.end_lineno - node.lineno + 1} lines)"
             for n, f in mods.items() for node in ast.walk(ast.parse(f.read_text()))
             if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef))
             and node.end_lineno - node.lineno + 1 > LIMIT]
    return {
        "loose modules": sorted(n for n in g if stage(n) is None and n.split(".")[0] not in TOP),
        "upward imports": sorted(f"{a} -> {b}" for a, deps in g.items() for b in deps
                                 if stage(a) is not None and stage(b) is not None
                                 and stage(b) > stage(a)),
        "import cycles": cycles(g),
        "long functions": sorted(long_),
        "private names used across modules": sorted(
            u for n, f in mods.items() for u in private_uses(n, f, bound[n])),
    }
