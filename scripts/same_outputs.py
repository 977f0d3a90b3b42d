#!/usr/bin/env python3
# SPDX-License-Identifier: Apache-2.0
"""Does `make` write the same outputs before and after a change (issue 18, item 3)?

Builds two versions of the repository, each in its own clean folder (a git revision is
exported with `git archive`; WORKTREE copies the work tree's tracked and untracked, not
ignored, files), runs `make` there (its build/ inside that folder), and compares what it
wrote: LEF, Liberty, Verilog, CDL, the plan's schematic, Magic's netlists, .mag and GDS,
reports (.md, .json) and any file `make` wrote outside build/ (docs). One line per file
(same / same (normalised: ...) / differs / only in A|B), then a count; the exit status is 1
on any difference or a file only one side wrote, 2 when a build fails.

    scripts/same_outputs.py HEAD HEAD            # the default goal (`make`): ~20 min each
    scripts/same_outputs.py --quick HEAD         # HEAD against the work tree, no Liberty
    scripts/same_outputs.py --quick --parallel --cpus 4-7 v1 v2
    scripts/same_outputs.py --built DIR_A DIR_B  # compare two finished builds, no build

--quick runs `make cells macro-layout` (the cells and the routed 8-slice macro, about 4
minutes) instead of `make` (the cells and the default macro with its ~15-minute Liberty).

A file is compared byte for byte first; only when the bytes differ is it compared again
after the normalisation its kind allows, and the line names it. What differs from one run
to the next of the same code (measured on HEAD against HEAD, default goal):
- folder path: each side builds in its own folder, and a file that names a file by its
  absolute path (the plan's schematic .includes the cells' CDL; the macro's measured data
  names the cells' data it read) names that folder; it is replaced by <build folder>;
- netlist order: Magic's ext2spice writes the same devices, R and C in an order, and with
  element numbers, that change from run to run (*.c.spice, *.raw.spice): comments
  dropped, each element line without its name, sorted;
- node numbers, R/C values within RC_REL: the flat R+C netlists of the routed macro
  (layout/flat/*.raw.spice, *.rc.spice) also number extresist's sub-nodes (<net>.t3,
  <net>.n12) differently, and print capacitances that differ in the fifth or sixth digit
  (up to 9e-5 relative seen; a cell's pex.spice too, once in 12 builds of xnor2_1, which
  is why trapeza's parasitics.fingerprint compares values within a tolerance); compared with the sub-node numbers dropped, the count of R
  and C between each pair of nets exact, each value within RC_REL (1e-3);
- numbers within JSON_REL: the macro Liberty's measured data (<name>.json) holds sums over
  that netlist and ngspice results on it, which differ in their last digits (up to 2e-8
  relative seen; the .lib written from them is byte-identical); a JSON whose bytes still
  differ is compared with numbers within JSON_REL (1e-6), the largest named;
- GDS dates, Magic timestamps: Magic stamps a GDS library and each structure (BGNLIB,
  BGNSTR) and a .mag it writes (`timestamp`) with the time; those are zeroed;
- seconds, wall clock: wall time, not output: the "seconds" entries of any JSON (layout.json:
  seconds per layout step) and "measured in N s" in the macro report.md (the Liberty's).
Every LEF, Liberty, Verilog, CDL, .mag written by trapeza and lvs.spice was byte-identical
run to run in those runs (and pex.spice, but for the one build above). Not compared (counted by kind): tool logs, Magic's .ext, the Tcl
scripts, ngspice decks and their results, KLayout's DRC databases, make's build/.inputs.

--venv shared (default) gives each folder a .venv that takes the Python packages of an
existing one (--venv-from, default this repository's .venv) and the folder's own src/, so
no package index is asked; the versions pyproject.toml pins are checked against it. --venv
make lets `make` create .venv itself, as on a fresh machine (pip, from the index).
"""
from __future__ import annotations

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
WORKTREE = "WORKTREE"
QUICK_GOALS = ["cells", "macro-layout"]
FULL_GOALS: list[str] = []          # `make` alone: its default goal

# --------------------------------------------------------------------- what is compared
# Magic's extraction (ext2spice, extresist) and what trapeza derives from it line by line;
# the plan's schematic (<name>.sch.spice) is written by trapeza in order and compared raw.
MAGIC_NETLIST = re.compile(r"\.(lvs|c|raw|pex|rc)\.spice$|/layout/flat/.*\.spice$")
COMPARED = re.compile(r"\.(lef|lib|v|cdl|md|json|mag|gds)$|\.sch\.spice$")
WALL_CLOCK_JSON_KEYS = {"seconds"}
WALL_CLOCK_MD = re.compile(r"measured in \d+ s\b")
GDS_DATES = (0x0102, 0x0502)        # BGNLIB, BGNSTR: modification and access dates
MAG_TIMESTAMP = re.compile(r"^timestamp \d+$", re.M)
JSON_REL = 1e-6                     # measured data: numbers within this of each other
RC_REL = 1e-3                       # flat R+C netlists: R and C values within this


def netlist_lines(text: str) -> list[str]:
    """A netlist without Magic's order: comments and blank lines dropped, each R, C,
    X or M line without its element name, the lines sorted; continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    out = []
    for ln in text.splitlines():
        t = ln.split()
        if not t or ln.startswith("*"):
            continue
        out.append(" ".join(t[1:]) if t[0][0].upper() in "RCXM" else ln.strip())
    return sorted(out)


NODE_NUMBER = re.compile(r"(\S)\.[tn]\d+(?=\s|$)")      # extresist's <net>.t3, <net>.n12
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def rc_values_close(lines_a: list[str], lines_b: list[str], worst: list[float]) -> str | None:
    """None when the two (name-less) netlists are the same once node numbers are dropped and
    R and C values are read to RC_REL; else the first difference. Every other line (devices
    and their geometry) and the count of R and C between each pair of nets must match."""
    def groups(lines):
        out: dict[str, list[float]] = {}
        for ln in lines:
            ln = NODE_NUMBER.sub(r"\1", ln)
            t = ln.split()
            m = VALUE.match(t[-1]) if len(t) == 3 else None
            if m:                                 # "<node> <node> <value>": an R or a C
                out.setdefault(" ".join(sorted(t[:2])) + " " + m.group(2), []).append(
                    float(m.group(1)))
            else:
                out.setdefault(ln, []).append(0.0)
        return out
    ga, gb = groups(lines_a), groups(lines_b)
    for key in sorted(set(ga) | set(gb)):
        va, vb = sorted(ga.get(key, [])), sorted(gb.get(key, []))
        if len(va) != len(vb):
            return f"{key}: {len(va)} against {len(vb)}"
        for x, y in zip(va, vb):          # sorted pairs: the least largest deviation
            if x != y:
                worst.append(abs(x - y) / max(abs(x), abs(y)))
                if worst[-1] > RC_REL:
                    return f"{key}: {x:g} against {y:g}"
    return None


def json_close(a, b, rel: float, worst: list[float]) -> bool:
    """a and b the same JSON, numbers within `rel` of each other (the largest seen appended
    to `worst`)."""
    if isinstance(a, dict) and isinstance(b, dict):
        return a.keys() == b.keys() and all(json_close(a[k], b[k], rel, worst) for k in a)
    if isinstance(a, list) and isinstance(b, list):
        return len(a) == len(b) and all(json_close(x, y, rel, worst) for x, y in zip(a, b))
    num = (int, float)
    if isinstance(a, num) and isinstance(b, num) and not isinstance(a, bool) \
            and not isinstance(b, bool):
        if a == b:
            return True
        r = abs(a - b) / max(abs(a), abs(b))
        worst.append(r)
        return r <= rel
    return a == b


def gds_undated(data: bytes) -> bytes:
    """The GDS stream with the dates of its library and structures (BGNLIB, BGNSTR) zeroed."""
    out, i = bytearray(data), 0
    while i + 4 <= len(data):
        n, rtype = int.from_bytes(data[i:i + 2], "big"), int.from_bytes(data[i + 2:i + 4], "big")
        if n < 4:
            break
        if rtype in GDS_DATES:
            out[i + 4:i + n] = bytes(n - 4)
        i += n
    return bytes(out)


def drop_keys(obj, keys: set[str]):
    if isinstance(obj, dict):
        return {k: drop_keys(v, keys) for k, v in obj.items() if k not in keys}
    if isinstance(obj, list):
        return [drop_keys(v, keys) for v in obj]
    return obj


def normalise(rel: str, data: bytes, folder: Path) -> tuple[bytes, list[str]]:
    """The bytes compared for a file whose raw bytes differ, and what was taken out."""
    how = []
    if rel.endswith(".gds"):
        return gds_undated(data), ["GDS dates"]
    text = data.decode(errors="surrogateescape")
    if str(folder) in text:                # each side builds in its own folder
        text, how = text.replace(str(folder), "<build folder>"), ["folder path"]
    if rel.endswith(".mag") and MAG_TIMESTAMP.search(text):
        text, how = MAG_TIMESTAMP.sub("timestamp <t>", text), how + ["Magic timestamps"]
    elif MAGIC_NETLIST.search(rel):
        text, how = "\n".join(netlist_lines(text)), how + ["netlist order"]
    elif rel.endswith(".json"):
        obj = json.loads(text)
        if obj != drop_keys(obj, WALL_CLOCK_JSON_KEYS):
            obj, how = drop_keys(obj, WALL_CLOCK_JSON_KEYS), how + ["seconds"]
            text = json.dumps(obj, indent=1, sort_keys=True)
    elif rel.endswith(".md") and WALL_CLOCK_MD.search(text):
        text, how = WALL_CLOCK_MD.sub("measured in <wall clock> s", text), how + ["wall clock"]
    return text.encode(errors="surrogateescape"), how


def kind(rel: str) -> str | None:
    """'compare', or None for a file not compared (logs, scratch, tool decks and scripts)."""
    if rel == "build/.inputs" or ".partial/" in rel:
        return None
    if MAGIC_NETLIST.search(rel) or COMPARED.search(rel):
        return "compare"
    return None


# --------------------------------------------------------------------- the two builds
def sh(cmd, **kw) -> subprocess.CompletedProcess:
    return subprocess.run(cmd, check=True, **kw)


def export(rev: str, dest: Path) -> str:
    """Put `rev` (or the work tree) into the empty folder `dest`; returns a label."""
    dest.mkdir(parents=True)
    if rev == WORKTREE:
        names = sh(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"],
                   cwd=REPO, capture_output=True).stdout.decode().split("\0")
        n = 0
        for name in filter(None, names):
            src = REPO / name
            if not src.exists() and not src.is_symlink():
                continue                       # deleted in the work tree, not yet committed
            (dest / name).parent.mkdir(parents=True, exist_ok=True)
            if src.is_symlink():
                os.symlink(os.readlink(src), dest / name)
            else:
                shutil.copy2(src, dest / name)
            n += 1
        dirty = sh(["git", "status", "--porcelain"], cwd=REPO, capture_output=True,
                   text=True).stdout.count("\n")
        head = sh(["git", "rev-parse", "--short", "HEAD"], cwd=REPO, capture_output=True,
                  text=True).stdout.strip()
        return f"work tree ({head} + {dirty} changed or new file(s), {n} files)"
    sha = sh(["git", "rev-parse", "--verify", f"{rev}^{{commit}}"], cwd=REPO,
             capture_output=True, text=True).stdout.strip()
    arch = subprocess.Popen(["git", "archive", "--format=tar", sha], cwd=REPO,
                            stdout=subprocess.PIPE)
    sh(["tar", "-x", "-C", str(dest)], stdin=arch.stdout)
    if arch.wait() != 0:
        raise SystemExit(f"same_outputs: git archive {sha} failed")
    return f"{rev} ({sha[:10]})"


def purelib(python: Path) -> Path:
    return Path(sh([str(python), "-c", "import sysconfig; print(sysconfig.get_paths()"
                    "['purelib'])"], capture_output=True, text=True).stdout.strip())


def shared_venv(folder: Path, base: Path) -> None:
    """folder/.venv: the packages of the venv `base`, the folder's own src/ first, and a
    bin/trapeza newer than pyproject.toml (so make's venv rule has nothing to do)."""
    py = base / "bin" / "python"
    if not py.exists():
        raise SystemExit(f"same_outputs: no venv at {base} (make it with `make .venv/bin/"
                         "trapeza`, or pass --venv make)")
    venv = folder / ".venv"
    sh([str(py), "-m", "venv", "--without-pip", str(venv)])
    site = purelib(venv / "bin" / "python")
    (site / "00_trapeza_src.pth").write_text(f"{folder / 'src'}\n")
    (site / "zz_shared_packages.pth").write_text(f"{purelib(py)}\n")
    exe = venv / "bin" / "trapeza"
    exe.write_text(f"#!{venv / 'bin' / 'python'}\nimport sys\nfrom trapeza.cli import main\n"
                   "sys.exit(main())\n")
    exe.chmod(0o755)
    # the package imported is the folder's, and the pinned versions are the ones installed
    pins = []
    meta = tomllib.loads((folder / "pyproject.toml").read_text()).get("project", {})
    for spec in meta.get("dependencies", []) + sum(
            meta.get("optional-dependencies", {}).values(), []):
        m = re.match(r"^\s*([A-Za-z0-9_.-]+)\s*==\s*([^\s;]+)", spec)
        if m:
            pins.append(m.groups())
    check = ("import json, sys, trapeza, importlib.metadata as md\n"
             "pins = json.loads(sys.argv[1]); bad = []\n"
             "for n, v in pins:\n"
             "    try: have = md.version(n)\n"
             "    except md.PackageNotFoundError: have = None\n"
             "    if have != v: bad.append(f'{n}=={v} (installed: {have})')\n"
             "print(json.dumps([trapeza.__file__, bad]))\n")
    where, bad = json.loads(sh([str(venv / "bin" / "python"), "-c", check, json.dumps(pins)],
                               capture_output=True, text=True, cwd=folder).stdout)
    if not Path(where).is_relative_to(folder / "src"):
        raise SystemExit(f"same_outputs: {folder}'s venv imports trapeza from {where}")
    if bad:
        raise SystemExit(f"same_outputs: {base} does not hold the versions {folder.name}'s "
                         f"pyproject.toml pins: {', '.join(bad)} (use --venv make)")


def snapshot(folder: Path) -> dict[str, str]:
    """sha256 of every file outside build/ and .venv/ (to see what make writes there)."""
    out = {}
    for p in folder.rglob("*"):
        rel = p.relative_to(folder).as_posix()
        if (p.is_file() and not rel.startswith(("build/", ".venv/"))
                and "__pycache__/" not in rel and ".egg-info/" not in rel):
            out[rel] = hashlib.sha256(p.read_bytes()).hexdigest()
    return out


def build(label: str, folder: Path, goals: list[str], a) -> subprocess.Popen:
    home = folder.parent / f"home-{folder.name}"
    home.mkdir()
    env = {k: v for k, v in os.environ.items()
           if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "VIRTUAL_ENV", "PYTHONPATH")}
    env["HOME"] = str(home)                  # as CI: no dot-file of the machine's
    cmd = ["make", *goals, f"JOBS={a.jobs}"]
    if a.cpus:
        cmd = ["taskset", "-c", a.cpus, *cmd]
    log = folder.parent / f"{folder.name}.make.log"
    print(f"[{folder.name}] {label}: {' '.join(cmd)} in {folder} (log {log})", flush=True)
    return subprocess.Popen(cmd, cwd=folder, env=env, stdout=log.open("w"),
                            stderr=subprocess.STDOUT)


def files_written(folder: Path, before: dict[str, str] | None) -> dict[str, Path]:
    """Every file under folder/build, and the files outside it that differ from `before`
    (None: build/ only)."""
    out = {}
    for p in (folder / "build").rglob("*") if (folder / "build").exists() else []:
        if p.is_file():
            out[p.relative_to(folder).as_posix()] = p
    if before is None:
        return out
    after = snapshot(folder)
    for rel, h in after.items():
        if before.get(rel) != h:
            out[rel] = folder / rel
    return out


# --------------------------------------------------------------------- comparison
def verdict_of(rel: str, da: bytes, db: bytes, folders: tuple[Path, Path]) -> str:
    """same, same (normalised: what was taken out), or differs (and where)."""
    if da == db:
        return "same"
    (na, how), (nb, how_b) = normalise(rel, da, folders[0]), normalise(rel, db, folders[1])
    how = list(dict.fromkeys(how + how_b))
    if na == nb:
        return f"same (normalised: {', '.join(how)})"
    if MAGIC_NETLIST.search(rel):
        worst: list[float] = []
        why = rc_values_close(na.decode().splitlines(), nb.decode().splitlines(), worst)
        if why is None:
            return (f"same (normalised: {', '.join(how)}, node numbers, R/C values within "
                    f"{RC_REL:g}, largest {max(worst, default=0):.1g})")
        return f"differs (first: {why[:100]})"
    if rel.endswith(".json"):
        worst: list[float] = []
        if json_close(json.loads(na), json.loads(nb), JSON_REL, worst):
            return (f"same (normalised: {', '.join(how + ['numbers within'])} {JSON_REL:g}, "
                    f"largest {max(worst):.1g})")
    return "differs"


def compare(fa: dict[str, Path], fb: dict[str, Path], folders: tuple[Path, Path],
            show_skipped: bool) -> int:
    bad, counts, skipped = 0, {}, []
    for rel in sorted(set(fa) | set(fb)):
        if kind(rel) is None:
            skipped.append(rel)
            continue
        if rel not in fb or rel not in fa:
            verdict, bad = f"only in {'A' if rel in fa else 'B'}", bad + 1
        else:
            verdict = verdict_of(rel, fa[rel].read_bytes(), fb[rel].read_bytes(), folders)
            bad += verdict.startswith("differs")
        key = ("same after normalisation" if verdict.startswith("same (") else
               verdict.split(" (")[0])
        counts[key] = counts.get(key, 0) + 1
        print(f"{verdict.split(' (')[0] if verdict.startswith('differs (') else verdict:34s} "
              f"{rel}" + (f"  ({verdict.split(' (', 1)[1]}" if verdict.startswith("differs (")
                          else ""))
    if show_skipped:
        for rel in skipped:
            print(f"{'not compared':34s} {rel}")
    kinds: dict[str, int] = {}
    for rel in skipped:
        k = Path(rel).suffix or Path(rel).name
        kinds[k] = kinds.get(k, 0) + 1
    print(f"\n{sum(counts.values())} files compared: "
          + ", ".join(f"{v} {k}" for k, v in sorted(counts.items()))
          + f"; {len(skipped)} not compared: "
          + ", ".join(f"{v} {k}" for k, v in sorted(kinds.items(), key=lambda x: -x[1])))
    return bad


def main() -> int:
    ap = argparse.ArgumentParser(description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("a", help="git revision (or WORKTREE)")
    ap.add_argument("b", nargs="?", default=WORKTREE,
                    help="git revision, or WORKTREE (default): the work tree as it is")
    ap.add_argument("--quick", action="store_true",
                    help=f"make {' '.join(QUICK_GOALS)} (no macro Liberty) instead of make")
    ap.add_argument("--jobs", type=int, default=2, help="make JOBS= (default 2)")
    ap.add_argument("--cpus", help="run each make under taskset -c CPUS (e.g. 4-7)")
    ap.add_argument("--parallel", action="store_true", help="build both at the same time")
    ap.add_argument("--venv", choices=("shared", "make"), default="shared")
    ap.add_argument("--venv-from", type=Path, default=REPO / ".venv")
    ap.add_argument("--workdir", type=Path,
                    help="where the two folders go (default: a new temporary folder)")
    ap.add_argument("--keep", action="store_true", help="keep the two folders")
    ap.add_argument("--list-skipped", action="store_true",
                    help="also list the files written but not compared")
    ap.add_argument("--built", action="store_true",
                    help="a and b are folders already built (as --keep leaves them): compare "
                         "their build/ only, build nothing")
    a = ap.parse_args()
    if a.built:
        fa, fb = ({r: p for r, p in files_written(Path(x).resolve(), None).items()}
                  for x in (a.a, a.b))
        bad = compare(fa, fb, (Path(a.a).resolve(), Path(a.b).resolve()), a.list_skipped)
        print("same" if bad == 0 else f"DIFFERENT: {bad} file(s)")
        return 1 if bad else 0
    if a.cpus and not shutil.which("taskset"):
        raise SystemExit("same_outputs: --cpus needs taskset (util-linux)")

    work = Path(a.workdir or tempfile.mkdtemp(prefix="same_outputs.")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    goals = QUICK_GOALS if a.quick else FULL_GOALS
    sides = {}
    for name, rev in (("A", a.a), ("B", a.b)):
        folder = work / name
        if folder.exists():
            raise SystemExit(f"same_outputs: {folder} exists (give another --workdir)")
        label = export(rev, folder)
        if a.venv == "shared":
            shared_venv(folder, a.venv_from.resolve())
        sides[name] = (label, folder, snapshot(folder))
    print(f"A: {sides['A'][0]}\nB: {sides['B'][0]}\n"
          f"make {' '.join(goals) or '(default goal)'}: "
          f"{'in parallel' if a.parallel else 'one after the other'}", flush=True)
    if a.venv == "shared" and ((sides["A"][1] / "pyproject.toml").read_bytes()
                               != (sides["B"][1] / "pyproject.toml").read_bytes()):
        print("note: pyproject.toml differs between A and B; both use the packages of "
              f"{a.venv_from} (--venv make installs each side's own)")

    failed = []
    runs = []
    for name, (label, folder, _) in sides.items():
        t0 = time.time()
        p = build(label, folder, goals, a)
        runs.append((name, folder, p, t0))
        if not a.parallel:
            rc = p.wait()
            print(f"[{name}] make exit {rc} after {time.time() - t0:.0f} s", flush=True)
    for name, folder, p, t0 in runs:
        if a.parallel:
            rc = p.wait()
            print(f"[{name}] make exit {rc} after {time.time() - t0:.0f} s", flush=True)
        if p.returncode != 0:
            failed.append(f"{name} (log {folder.parent / f'{folder.name}.make.log'})")
    if failed:
        print(f"same_outputs: make failed for {', '.join(failed)}", file=sys.stderr)
        return 2

    fa = files_written(sides["A"][1], sides["A"][2])
    fb = files_written(sides["B"][1], sides["B"][2])
    for name, f in (("A", fa), ("B", fb)):
        outside = sorted(r for r in f if not r.startswith("build/"))
        print(f"{name}: make wrote {len(f)} files, outside build/: "
              f"{', '.join(outside) if outside else 'none'}")
    print()
    bad = compare(fa, fb, (sides["A"][1], sides["B"][1]), a.list_skipped)
    if a.keep:
        print(f"folders kept in {work}")
    else:                                   # what this run made there, nothing else
        for name in ("A", "B"):
            for p in (work / name, work / f"home-{name}"):
                shutil.rmtree(p, ignore_errors=True)
            (work / f"{name}.make.log").unlink(missing_ok=True)
        if not a.workdir:
            work.rmdir()
    print("same" if bad == 0 else f"DIFFERENT: {bad} file(s)")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
