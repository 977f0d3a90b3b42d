# SPDX-License-Identifier: Apache-2.0
"""The one LEF reader: the MACROs of a LEF file (Magic's cell and macro LEFs, the merged
views LEF, the kit's cell LEFs) with their CLASS, ORIGIN, SIZE, SITE, SYMMETRY, pins
(DIRECTION, USE and every PORT's RECTs per layer) and OBS RECTs per layer. Lengths stay
as the LEF writes them, in um (the float of the token); `nm` rounds to integer
nanometres, `Macro.box_nm` gives the ORIGIN/SIZE boundary in nm. Everything outside a
MACRO (VERSION, SITE, UNITS, PROPERTYDEFINITIONS, a tech LEF's LAYER and VIA blocks) is
skipped. Malformed input (a block without its END, a RECT without four numbers, a SIZE
that is not `w BY h`, a statement without its `;`, an unknown statement where a block
should have ended) is a one-line TrapezaError naming the file, the line and the fault.
`add_obs` is the one writer: it adds OBS rects to a macro of a LEF text, at the place the
reader found.

Why a token reader of our own and not klayout.db (the issue asked for klayout.db;
klayout is a dependency): KLayout's LEF reader turns a LEF into a layout, pin shapes and
labels on per-layer pin/label layers and the macro's ORIGIN/SIZE as an outline box, and
keeps no pin's DIRECTION or USE, nor the macro's CLASS, SITE or SYMMETRY. The macro
Liberty's pin check needs DIRECTION and USE, the block reads a pin's rects per LEF layer
in the LEF's own um, and the router's cell LEFs are the cell's text with OBS added. One
reader serves them all, rather than klayout.db for some and a second parser for the rest.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .. import TrapezaError

Rect = tuple[float, float, float, float]   # x0, y0, x1, y1 um

# Statements a MACRO, a PIN and a PORT/OBS hold besides the ones read (LEF 5.8); any
# other keyword there is an error (most often a missing END). Keywords in any case.
MACRO_SKIP = {"FOREIGN", "EEQ", "LEQ", "SOURCE", "POWER", "PROPERTY", "FIXEDMASK"}
PIN_SKIP = {"SHAPE", "TAPERRULE", "MUSTJOIN", "NETEXPR", "SUPPLYSENSITIVITY",
            "GROUNDSENSITIVITY", "PROPERTY", "CAPACITANCE", "RESISTANCE", "LEAKAGE",
            "POWER", "CURRENTSOURCE", "VHI", "VLO", "RISEVOLTAGETHRESHOLD",
            "FALLVOLTAGETHRESHOLD", "RISETHRESH", "FALLTHRESH", "RISESATCUR", "FALLSATCUR",
            "TIEOFFR", "OUTPUTNOISEMARGIN", "OUTPUTRESISTANCE", "INPUTNOISEMARGIN"}
GEOM_SKIP = {"POLYGON", "PATH", "VIA", "WIDTH", "CLASS"}
# blocks outside a MACRO: keyword -> the word after its END (None: the block's name)
TOP_BLOCKS = {"UNITS": "UNITS", "PROPERTYDEFINITIONS": "PROPERTYDEFINITIONS",
              "SPACING": "SPACING", "SITE": None, "LAYER": None, "VIA": None,
              "VIARULE": None, "NONDEFAULTRULE": None, "ARRAY": None}
# a quoted string (may span lines), a comment, ';', a word; a lone '"' is a word
TOKEN = re.compile(r'"[^"]*"|#[^\n]*|;|[^\s;#"]+|"')


@dataclass
class Pin:
    name: str
    direction: str | None = None   # INPUT, OUTPUT, INOUT, ...; None if not given
    use: str | None = None         # SIGNAL, CLOCK, POWER, GROUND, ...; None if not given
    rects: dict[str, list[Rect]] = field(default_factory=dict)   # layer -> every PORT's


@dataclass
class Macro:
    name: str
    cls: str = ""                             # CLASS, e.g. 'CORE', 'CORE SPACER', 'BLOCK'
    origin: tuple[float, float] = (0.0, 0.0)
    size: tuple[float, float] | None = None   # SIZE w BY h
    site: str | None = None
    symmetry: tuple[str, ...] = ()
    pins: dict[str, Pin] = field(default_factory=dict)        # a PIN given twice is one
    obs: dict[str, list[Rect]] = field(default_factory=dict)  # layer -> rects
    # where in the text its first OBS keyword and its END keyword are (add_obs)
    obs_at: int | None = field(default=None, repr=False, compare=False)
    end_at: int = field(default=0, repr=False, compare=False)

    @property
    def width(self) -> float:
        return self.size[0] if self.size else 0.0

    @property
    def height(self) -> float:
        return self.size[1] if self.size else 0.0

    def pin_rects(self) -> dict[str, dict[str, list[Rect]]]:
        """{pin: {layer: rects}} of every pin."""
        return {p.name: p.rects for p in self.pins.values()}

    def box_nm(self) -> tuple[int, int, int, int]:
        """The boundary (x0, y0, x1, y1) nm that ORIGIN and SIZE give (ORIGIN moves the
        macro's lower left corner to (0, 0), so the box starts at -ORIGIN)."""
        x0, y0 = nm(-self.origin[0]), nm(-self.origin[1])
        return x0, y0, x0 + nm(self.width), y0 + nm(self.height)


def nm(um: float) -> int:
    return round(um * 1000)


class _Tokens:
    """The words of a LEF text, comments dropped, each with its line and offset."""

    def __init__(self, text: str, source: str):
        self.source = source
        self.toks: list[tuple[str, int, int]] = []   # (word, line, offset)
        line, at = 1, 0
        for m in TOKEN.finditer(text):
            line += text.count("\n", at, m.start())
            at = m.start()
            if m.group()[0] != "#":
                self.toks.append((m.group(), line, at))
        self.i = 0
        self.line = 0
        self.at = 0

    def error(self, what: str, line: int | None = None) -> TrapezaError:
        what = " ".join(what.split("\n"))   # a quoted word may span lines: one line still
        return TrapezaError(f"{self.source}: line {line or self.line}: {what}")

    def unexpected(self, key: str, inside: str, line: int) -> TrapezaError:
        return self.error(f"unexpected {key} in {inside} (an END or a ';' missing before "
                          "it?)", line)

    def more(self) -> bool:
        return self.i < len(self.toks)

    def peek(self) -> str | None:
        return self.toks[self.i][0] if self.more() else None

    def next(self, inside: str) -> str:
        if not self.more():
            raise TrapezaError(f"{self.source}: {inside} has no END (end of file)")
        tok, self.line, self.at = self.toks[self.i]
        self.i += 1
        return tok

    def statement(self, key: str, inside: str) -> list[str]:
        """The words of `key`'s statement up to its ';' (consumed)."""
        line, out = self.line, []
        while True:
            if not self.more():
                raise self.error(f"{key} in {inside} has no ';' (end of file)", line)
            tok = self.next(inside)
            if tok == ";":
                return out
            out.append(tok)

    def numbers(self, key: str, inside: str, args: list[str], n: int, line: int) -> tuple:
        try:
            vals = tuple(float(a) for a in args)
        except ValueError:
            vals = ()
        if len(vals) != n or not all(map(math.isfinite, vals)):
            raise self.error(f"{key} in {inside} needs {n} numbers, not "
                             f"'{' '.join(args)}'", line)
        return vals

    def skip_block(self, end: str, inside: str) -> None:
        """Up to and with `END <end>`."""
        while not (self.next(inside).upper() == "END" and self.peek() == end):
            pass
        self.i += 1


def _geometry(t: _Tokens, out: dict[str, list[Rect]], inside: str) -> None:
    """A PORT's or the OBS's LAYER and RECT statements up to its bare END (consumed)."""
    layer = None
    while True:
        key = t.next(inside).upper()
        line = t.line
        if key == "END":
            return
        args = t.statement(key, inside)
        if key == "LAYER":
            if not args:
                raise t.error(f"LAYER in {inside} has no name", line)
            layer = args[0]
        elif key == "RECT":
            if args and args[0].upper() == "MASK":
                args = args[2:]
            if layer is None:
                raise t.error(f"RECT in {inside} before any LAYER", line)
            out.setdefault(layer, []).append(t.numbers("RECT", inside, args, 4, line))
        elif key not in GEOM_SKIP:
            raise t.unexpected(key, inside, line)


def _pin(t: _Tokens, pin: Pin, macro: str) -> None:
    inside = f"PIN {pin.name} of MACRO {macro}"
    while True:
        key = t.next(inside).upper()
        line = t.line
        if key == "END":
            if (end := t.next(inside)) != pin.name:
                raise t.error(f"{inside} has no END (END {end} first)", line)
            return
        if key == "PORT":
            _geometry(t, pin.rects, f"a PORT of {inside}")
            continue
        if key in ("PIN", "OBS", "MACRO"):
            raise t.error(f"{inside} has no END ({key} first)", line)
        args = t.statement(key, inside)
        if key in ("DIRECTION", "USE"):
            if not args:
                raise t.error(f"{key} in {inside} has no value", line)
            setattr(pin, key.lower(), args[0])
        elif not (key in PIN_SKIP or key.startswith("ANTENNA")):
            raise t.unexpected(key, inside, line)


def _macro(t: _Tokens, m: Macro) -> None:
    inside = f"MACRO {m.name}"
    while True:
        key = t.next(inside).upper()
        line = t.line
        if key == "END":
            m.end_at = t.at
            if (end := t.next(inside)) != m.name:
                raise t.error(f"{inside} has no END (END {end} first)", line)
            return
        if key == "PIN":
            name = t.next(inside)
            _pin(t, m.pins.setdefault(name, Pin(name)), m.name)
            continue
        if key == "OBS":
            m.obs_at = t.at if m.obs_at is None else m.obs_at
            _geometry(t, m.obs, f"the OBS of {inside}")
            continue
        if key == "DENSITY":
            while t.next(inside).upper() != "END":
                pass
            continue
        if key == "MACRO":
            raise t.error(f"{inside} has no END (MACRO first)", line)
        args = t.statement(key, inside)
        if key == "CLASS":
            m.cls = " ".join(args)
        elif key == "ORIGIN":
            m.origin = t.numbers("ORIGIN", inside, args, 2, line)
        elif key == "SIZE":
            if len(args) != 3 or args[1].upper() != "BY":
                raise t.error(f"SIZE in {inside} is not 'w BY h': '{' '.join(args)}'", line)
            m.size = t.numbers("SIZE", inside, args[::2], 2, line)
        elif key == "SITE":
            m.site = m.site or (args[0] if args else None)
        elif key == "SYMMETRY":
            m.symmetry = tuple(args)
        elif key not in MACRO_SKIP:
            raise t.unexpected(key, inside, line)


def read(text: str, source: str = "LEF") -> dict[str, Macro]:
    """Every MACRO of the LEF `text` by name, in file order. `source` names the text in
    errors (the file's path)."""
    t = _Tokens(text, source)
    out: dict[str, Macro] = {}
    while t.more():
        key = t.next("the library").upper()
        line = t.line
        if key == "MACRO":
            name = t.next("the library")
            if name in out:
                raise t.error(f"MACRO {name} twice", line)
            out[name] = Macro(name)
            _macro(t, out[name])
        elif key == "END":
            if t.next("the library").upper() == "LIBRARY":
                break
            raise t.error("END outside any block", line)
        elif key == "BEGINEXT":
            while t.next("BEGINEXT").upper() != "ENDEXT":
                pass
        elif key in TOP_BLOCKS:
            end = TOP_BLOCKS[key] or t.next(key)
            t.skip_block(end, key if TOP_BLOCKS[key] else f"{key} {end}")
        else:
            t.statement(key, "the library")
    return out


def read_file(path: Path, errors: str = "strict") -> dict[str, Macro]:
    """`read` of a LEF file (`errors`: how undecodable bytes are read, as for open())."""
    path = Path(path)
    return read(path.read_text(errors=errors), str(path))


def add_obs(text: str, name: str, rects: dict[str, list[Rect]], source: str = "LEF") -> str:
    """`text` with `rects` ({layer: [(x0, y0, x1, y1) um]}; a layer without rects left
    out) added to MACRO `name`'s OBS: after its OBS line, or as an OBS of their own before
    its END line. Written at 3 decimals, indented as Magic writes; `text` unchanged when
    there is nothing to add."""
    obs = "".join(f"      LAYER {layer} ;\n" + "".join(
        f"        RECT {x0:.3f} {y0:.3f} {x1:.3f} {y1:.3f} ;\n" for x0, y0, x1, y1 in rs)
        for layer, rs in rects.items() if rs)
    if not obs:
        return text
    m = read(text, source).get(name)
    if m is None:
        raise TrapezaError(f"{source}: no MACRO {name}")
    if m.obs_at is not None:
        at = text.index("\n", m.obs_at) + 1
    else:
        at, obs = text.rfind("\n", 0, m.end_at) + 1, f"  OBS\n{obs}  END\n"
    return text[:at] + obs + text[at:]
