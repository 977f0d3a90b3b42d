# SPDX-License-Identifier: Apache-2.0
"""Bit-serial reference CRC: catalogue values, binascii, and the CLI."""
from __future__ import annotations

import binascii
import random
import subprocess
import sys
from pathlib import Path

import pytest

from trapeza import TrapezaError
from trapeza.designs.crc import model as crc
from trapeza.cli import main

CHECK = b"123456789"
TRAPEZA = Path(sys.executable).with_name("trapeza")

# (name, width, poly, init, refin, refout, xorout, check) from the CRC catalogue.
CATALOGUE = [
    ("CRC-16/XMODEM", 16, 0x1021, 0x0000, False, False, 0x0000, 0x31C3),
    ("CRC-16/IBM-3740", 16, 0x1021, 0xFFFF, False, False, 0x0000, 0x29B1),
    ("CRC-16/ISO-IEC-14443-3-A", 16, 0x1021, 0xC6C6, True, True, 0x0000, 0xBF05),
    ("CRC-16/IBM-SDLC", 16, 0x1021, 0xFFFF, True, True, 0xFFFF, 0x906E),
    ("CRC-16/KERMIT", 16, 0x1021, 0x0000, True, True, 0x0000, 0x2189),
    ("CRC-16/ARC", 16, 0x8005, 0x0000, True, True, 0x0000, 0xBB3D),
    ("CRC-16/UMTS", 16, 0x8005, 0x0000, False, False, 0x0000, 0xFEE8),
    ("CRC-8/SMBUS", 8, 0x07, 0x00, False, False, 0x00, 0xF4),
    ("CRC-8/MAXIM-DOW", 8, 0x31, 0x00, True, True, 0x00, 0xA1),
    ("CRC-8/SAE-J1850", 8, 0x1D, 0xFF, False, False, 0xFF, 0x4B),
    ("CRC-8/ROHC", 8, 0x07, 0xFF, True, True, 0x00, 0xD0),
    ("CRC-3/ROHC", 3, 0x3, 0x7, True, True, 0x0, 0x6),
    ("CRC-5/USB", 5, 0x05, 0x1F, True, True, 0x1F, 0x19),
    ("CRC-32/ISO-HDLC", 32, 0x04C11DB7, 0xFFFFFFFF, True, True, 0xFFFFFFFF, 0xCBF43926),
    ("CRC-64/XZ", 64, 0x42F0E1EBA9EA3693, (1 << 64) - 1, True, True, (1 << 64) - 1,
     0x995DC9BBDF1939FA),
]


@pytest.mark.parametrize("name,width,poly,init,refin,refout,xorout,check", CATALOGUE,
                         ids=[c[0] for c in CATALOGUE])
def test_catalogue_check_values(name, width, poly, init, refin, refout, xorout, check):
    assert crc.crc(width, poly, init, CHECK, refin=refin, refout=refout, xorout=xorout) == check


def test_matches_binascii_crc_hqx_any_init():
    rng = random.Random(7)
    for _ in range(500):
        data = rng.randbytes(rng.randint(1, 40))
        init = rng.getrandbits(16)
        assert crc.crc(16, 0x1021, init, data) == binascii.crc_hqx(data, init)


def test_crc32_matches_binascii():
    rng = random.Random(8)
    for _ in range(50):
        data = rng.randbytes(rng.randint(1, 40))
        assert crc.crc(32, 0x04C11DB7, 0xFFFFFFFF, data, refin=True, refout=True,
                       xorout=0xFFFFFFFF) == binascii.crc32(data)


def test_bits_and_bytes_agree_and_refin_on_bits():
    bits = crc.bytes_to_bits(b"\x31\x80")
    assert bits == [0, 0, 1, 1, 0, 0, 0, 1, 1, 0, 0, 0, 0, 0, 0, 0]
    assert crc.crc(16, 0x1021, 0x6363, bits) == crc.crc(16, 0x1021, 0x6363, b"\x31\x80")
    assert (crc.crc(16, 0x1021, 0xC6C6, bits, refin=True)
            == crc.crc(16, 0x1021, 0xC6C6, b"\x31\x80", refin=True))


def test_direct_form_by_hand():
    # Width 4, G = x^4 + x + 1, init 0b1010, message 1,1:
    # bit 1: fb = 1^1 = 0 -> 0100 ; bit 1: fb = 1^0 = 1 -> 1000 ^ 0011 = 1011.
    assert crc.lfsr(4, 0b0011, 0b1010, [1, 1]) == 0b1011
    # Empty message leaves the initial load in place.
    assert crc.lfsr(16, 0x1021, 0x6363, []) == 0x6363
    # Width 1, poly 1 is a running parity seeded with init.
    assert crc.lfsr(1, 1, 1, [1, 0, 1, 1]) == 0


def test_reflect():
    assert crc.reflect(0xC6C6, 16) == 0x6363
    assert crc.reflect(0b001, 3) == 0b100


@pytest.mark.parametrize("args,bad", [
    ((0, 0x1, 0), "width 0"),
    ((65, 0x1, 0), "width 65"),
    ((8, 0x107, 0), "poly 0x107"),
    ((8, 0x07, 0x100), "init 0x100"),
])
def test_library_rejects(args, bad):
    with pytest.raises(TrapezaError, match=bad):
        crc.lfsr(*args, [1])


def test_library_rejects_bad_bit():
    with pytest.raises(TrapezaError, match="bit 2 is 2"):
        crc.lfsr(8, 7, 0, [1, 0, 2])


# ---- CLI -------------------------------------------------------------------

def test_cli_hex(capsys):
    assert main(["crc", "--width", "16", "--poly", "0x1021", "--init", "0x6363",
                 "--message-hex", "313233"]) == 0
    out = capsys.readouterr().out.strip().splitlines()
    assert out[-1] == f"0x{crc.crc(16, 0x1021, 0x6363, b'123'):04X}" == "0x0B10"  # binascii.crc_hqx(b"123", 0x6363)


def test_cli_catalogue_options(capsys):
    assert main(["crc", "--width", "16", "--poly", "0x1021", "--init", "0xFFFF", "--refin",
                 "--refout", "--xorout", "0xFFFF", "--message-hex", CHECK.hex()]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "0x906E"
    assert main(["crc", "--width", "8", "--poly", "0x07", "--message-hex",
                 "0x" + CHECK.hex().upper()]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "0xF4"


def test_cli_bits_zero_padded(capsys):
    assert main(["crc", "--width", "12", "--poly", "0x80F", "--message-bits", "1"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "0x80F"
    assert main(["crc", "--width", "5", "--poly", "0x05", "--message-bits", "0"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "0x00"


@pytest.mark.parametrize("argv,named", [
    (["--width", "0", "--message-hex", "31"], "0"),
    (["--width", "65", "--message-hex", "31"], "65"),
    (["--width", "sixteen", "--message-hex", "31"], "sixteen"),
    (["--width", "8", "--poly", "0x1021", "--message-hex", "31"], "0x1021"),
    (["--width", "8", "--poly", "0x07", "--init", "0x6363", "--message-hex", "31"], "0x6363"),
    (["--xorout", "0x10000", "--message-hex", "31"], "0x10000"),
    (["--init", "-1", "--message-hex", "31"], "-1"),
    (["--message-hex", "31zz"], "31zz"),
    (["--message-hex", "313"], "313"),
    (["--message-hex", ""], "--message-hex is empty"),
    (["--message-bits", "10201"], "10201"),
    (["--message-bits", ""], "--message-bits is empty"),
    (["--refin", "--message-bits", "101"], "3 bits"),
    ([], "no message"),
])
def test_cli_bad_input(capsys, argv, named):
    assert main(["crc", *argv]) == 2
    err = capsys.readouterr().err.strip()
    assert len(err.splitlines()) == 1
    assert err.startswith("trapeza: error: ")
    assert named in err


def test_cli_subprocess():
    ok = subprocess.run([str(TRAPEZA), "crc", "--width", "16", "--poly", "0x1021",
                         "--init", "0xC6C6", "--refin", "--refout", "--message-hex",
                         CHECK.hex()], capture_output=True, text=True, )
    assert ok.returncode == 0, ok.stderr
    assert ok.stdout.splitlines()[-1] == "0xBF05"
    bad = subprocess.run([str(TRAPEZA), "crc", "--width", "16", "--message-bits", "10x1"],
                         capture_output=True, text=True, )
    assert bad.returncode == 2
    assert "10x1" in bad.stderr and bad.stdout == ""
