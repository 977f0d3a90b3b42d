# SPDX-License-Identifier: Apache-2.0
"""Bit-serial LFSR reference CRC (direct form), and the `trapeza crc` subcommand.

The register is the n-bit remainder of the direct (non-augmented) LFSR of the
paper's Fig. 1: for every message bit b, MSB first,
    fb = b ^ R[n-1];  R = (R << 1) & mask;  if fb: R ^= poly
which is R = (init * x^k + M(x) * x^n) mod G(x) with G(x) = x^n + poly.
This is the value the hardware register holds; the reflect/xorout wrappers only
exist so catalogue ("Rocksoft model") CRCs can be reproduced around it.
"""
from __future__ import annotations

import argparse
import re
from collections.abc import Iterable, Sequence

from ... import TrapezaError

MAX_WIDTH = 64


def check_params(width: int, poly: int, init: int, xorout: int = 0) -> None:
    """Reject parameters the n-slice datapath cannot hold."""
    if not 1 <= width <= MAX_WIDTH:
        raise TrapezaError(f"width {width} out of range 1..{MAX_WIDTH}")
    for name, value in (("poly", poly), ("init", init), ("xorout", xorout)):
        if value < 0 or value >> width:
            raise TrapezaError(f"{name} {value:#x} does not fit in {width} bits")


def check_bits(bits: Sequence[int]) -> None:
    for i, b in enumerate(bits):
        if b not in (0, 1):
            raise TrapezaError(f"message bit {i} is {b!r}, not 0 or 1")


def reflect(value: int, width: int) -> int:
    """Bit-reverse the low `width` bits of value."""
    out = 0
    for _ in range(width):
        out = (out << 1) | (value & 1)
        value >>= 1
    return out


def bytes_to_bits(data: bytes, refin: bool = False) -> list[int]:
    """Serialise bytes MSB first, or LSB first when refin (reflected input)."""
    order = range(8) if refin else range(7, -1, -1)
    return [(byte >> i) & 1 for byte in data for i in order]


def lfsr(width: int, poly: int, init: int, bits: Iterable[int]) -> int:
    """Final register of the direct-form LFSR after shifting in `bits` MSB first."""
    check_params(width, poly, init)
    bits = list(bits)
    check_bits(bits)
    mask = (1 << width) - 1
    top = width - 1
    reg = init
    for b in bits:
        fb = b ^ (reg >> top)
        reg = (reg << 1) & mask
        if fb:
            reg ^= poly
    return reg


def crc(width: int, poly: int, init: int, message: bytes | Sequence[int], *,
        refin: bool = False, refout: bool = False, xorout: int = 0) -> int:
    """Catalogue-style CRC around `lfsr`.

    `message` is bytes, or a sequence of bits already in shift order. With
    refin, each byte (or each 8-bit group of a bit sequence) is fed LSB first.
    """
    check_params(width, poly, init, xorout)
    if isinstance(message, (bytes, bytearray)):
        bits = bytes_to_bits(bytes(message), refin)
    else:
        bits = list(message)
        check_bits(bits)
        if refin:
            if len(bits) % 8:
                raise TrapezaError(f"refin needs whole bytes, got {len(bits)} bits")
            bits = [bits[i + 7 - j] for i in range(0, len(bits), 8) for j in range(8)]
    reg = lfsr(width, poly, init, bits)
    if refout:
        reg = reflect(reg, width)
    return reg ^ xorout


def format_crc(value: int, width: int) -> str:
    return f"0x{value:0{(width + 3) // 4}X}"


# ---- CLI -------------------------------------------------------------------

def add_arguments(p: argparse.ArgumentParser) -> None:
    # Numbers are taken as strings so that bad values become TrapezaError
    # (one line, exit 2) rather than argparse usage dumps.
    p.add_argument("--width", default="16", help="CRC width n, 1..64 (default 16)")
    p.add_argument("--poly", default="0x1021",
                   help="generator polynomial, normal form, x^n implied (default 0x1021)")
    p.add_argument("--init", default="0", help="initial register load (default 0)")
    p.add_argument("--xorout", default="0", help="value xored into the result (default 0)")
    p.add_argument("--refin", action="store_true", help="feed each byte LSB first")
    p.add_argument("--refout", action="store_true", help="bit-reverse the register")
    g = p.add_mutually_exclusive_group()
    g.add_argument("--message-hex", help="message bytes as hex, e.g. 313233")
    g.add_argument("--message-bits", help="message bits in shift order, e.g. 1011")


def parse_int(name: str, text: str) -> int:
    try:
        value = int(text.replace("_", ""), 0)
    except ValueError:
        raise TrapezaError(f"--{name} {text!r} is not an integer") from None
    if value < 0:
        raise TrapezaError(f"--{name} {text!r} is negative")
    return value


def _parse_hex(text: str) -> bytes:
    digits = text[2:] if text[:2].lower() == "0x" else text
    if not digits:
        raise TrapezaError("--message-hex is empty")
    if not re.fullmatch(r"[0-9A-Fa-f]+", digits):
        raise TrapezaError(f"--message-hex {text!r} is not a hex string")
    if len(digits) % 2:
        raise TrapezaError(f"--message-hex {text!r} has an odd number of digits")
    return bytes.fromhex(digits)


def _parse_bits(text: str) -> list[int]:
    if not text:
        raise TrapezaError("--message-bits is empty")
    if not re.fullmatch(r"[01]+", text):
        raise TrapezaError(f"--message-bits {text!r} has characters other than 0 and 1")
    return [int(c) for c in text]


def run_cli(args: argparse.Namespace) -> int:
    width = parse_int("width", args.width)
    if not 1 <= width <= MAX_WIDTH:
        raise TrapezaError(f"--width {args.width} out of range 1..{MAX_WIDTH}")
    values = {}
    for name in ("poly", "init", "xorout"):
        text = getattr(args, name)
        values[name] = v = parse_int(name, text)
        if v >> width:
            raise TrapezaError(f"--{name} {text} does not fit in {width} bits")
    if args.message_hex is not None:
        message: bytes | list[int] = _parse_hex(args.message_hex)
    elif args.message_bits is not None:
        message = _parse_bits(args.message_bits)
    else:
        raise TrapezaError("no message: give --message-hex or --message-bits")
    value = crc(width, values["poly"], values["init"], message,
                refin=args.refin, refout=args.refout, xorout=values["xorout"])
    print(format_crc(value, width))
    return 0
