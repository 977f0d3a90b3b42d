# SPDX-License-Identifier: Apache-2.0
"""Generate tests/cases/crc_cases.json: fixed-seed CRC vectors for n = 8 and 16.

Expected values come from trapeza.crc.lfsr and are cross-checked here against
an independent polynomial-division formula, so a bug in the LFSR cannot
silently end up in the committed vectors.

    .venv/bin/python scripts/gen_cases.py          # rewrite the file
    .venv/bin/python scripts/gen_cases.py --check  # exit 1 if it is stale
"""
from __future__ import annotations

import argparse
import json
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))

from trapeza.designs.crc.model import lfsr  # noqa: E402

OUT = ROOT / "tests" / "cases" / "crc_cases.json"
SEED = 14443
# Lengths cover every short message (shorter than the register, where the
# init value has not yet been shifted out) plus the byte boundaries around n.
LENGTHS = [*range(1, 10), 15, 16, 17, 24, 31, 32, 33, 48, 63, 64]
# Catalogue polynomials, ones without x^0 (even), and the all-ones polynomial.
POLYS = {
    8: [0x07, 0x1D, 0x31, 0x9B, 0xFF, 0x06, 0x80],
    16: [0x1021, 0x8005, 0x8BB7, 0x3D65, 0xFFFF, 0x1020, 0x8000],
}
# 0x6363 is the ISO/IEC 14443 106 kbit/s preset; n = 8 takes its low byte.
INITS = {8: [0x00, 0x63, 0xFF], 16: [0x0000, 0x6363, 0xFFFF]}


def poly_mod(width: int, poly: int, init: int, bits: list[int]) -> int:
    """(init * x^k + M(x) * x^n) mod (x^n + poly), by long division."""
    k = len(bits)
    m = 0
    for b in bits:
        m = (m << 1) | b
    dividend = (init << k) ^ (m << width)
    g = (1 << width) | poly
    for shift in range(dividend.bit_length() - 1, width - 1, -1):
        if dividend >> shift & 1:
            dividend ^= g << (shift - width)
    return dividend


def generate() -> dict:
    rng = random.Random(SEED)
    cases = []
    for width in (8, 16):
        polys = POLYS[width] + [rng.getrandbits(width) for _ in range(2)]
        for poly in polys:
            inits = INITS[width] + [rng.getrandbits(width)]
            for init in inits:
                for k in LENGTHS:
                    bits = [rng.getrandbits(1) for _ in range(k)]
                    value = lfsr(width, poly, init, bits)
                    assert value == poly_mod(width, poly, init, bits), (width, poly, init, bits)
                    h = width // 4
                    cases.append({"width": width, "poly": f"0x{poly:0{h}X}",
                                  "init": f"0x{init:0{h}X}", "bits": "".join(map(str, bits)),
                                  "crc": f"0x{value:0{h}X}"})
    return {"generator": "scripts/gen_cases.py", "seed": SEED,
            "model": "direct-form LFSR, MSB first, no reflection, no xorout",
            "cases": cases}


def render(data: dict) -> str:
    # One case per line keeps the file small and its diffs readable.
    head = {k: v for k, v in data.items() if k != "cases"}
    lines = [json.dumps(c, separators=(",", ":")) for c in data["cases"]]
    body = json.dumps(head, indent=1)[:-2]
    return body + ',\n "cases": [\n' + ",\n".join(lines) + "\n ]\n}\n"


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--check", action="store_true", help="compare instead of writing")
    args = ap.parse_args(argv)
    text = render(generate())
    if args.check:
        ok = OUT.exists() and OUT.read_text() == text
        print(f"{OUT.relative_to(ROOT)}: {'up to date' if ok else 'STALE'}")
        return 0 if ok else 1
    OUT.write_text(text)
    print(f"wrote {OUT.relative_to(ROOT)} ({len(text)} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
