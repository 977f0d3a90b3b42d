# SPDX-License-Identifier: Apache-2.0
"""Phase-accurate slice model against the bit-serial reference, plus its timing."""
from __future__ import annotations

import importlib.util
import json
import random
from pathlib import Path

import pytest

from trapeza.designs.crc import model as crc
from trapeza.designs.crc import slice_model as sm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crc_cases.json"


def _load_gen():
    spec = importlib.util.spec_from_file_location("gen_cases", ROOT / "scripts" / "gen_cases.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def test_cases_file_is_regenerated_output():
    gen = _load_gen()
    assert CASES.read_text() == gen.render(gen.generate())


def test_cases_file_coverage():
    cases = json.loads(CASES.read_text())["cases"]
    assert CASES.stat().st_size < 200_000
    assert {c["width"] for c in cases} == {8, 16}
    lengths = {len(c["bits"]) for c in cases}
    assert min(lengths) == 1 and max(lengths) == 64
    polys = {(c["width"], int(c["poly"], 16)) for c in cases}
    assert (8, 0xFF) in polys and (16, 0xFFFF) in polys
    assert any(p % 2 == 0 for _, p in polys)          # no x^0 term
    inits = {int(c["init"], 16) for c in cases if c["width"] == 16}
    assert {0x0000, 0x6363, 0xFFFF} <= inits and len(inits) > 3


def test_slice_model_on_every_case():
    cases = json.loads(CASES.read_text())["cases"]
    for c in cases:
        w, p, i = c["width"], int(c["poly"], 16), int(c["init"], 16)
        bits = [int(b) for b in c["bits"]]
        expect = int(c["crc"], 16)
        assert crc.lfsr(w, p, i, bits) == expect, c
        assert sm.simulate(w, p, i, bits, trace=False).register == expect, c


def test_random_agreement_widths_1_to_32():
    rng = random.Random(2024)
    for _ in range(2500):
        n = rng.randint(1, 32)
        # Bias towards edge values: all-ones / even polynomials and inits.
        poly = rng.choice([rng.getrandbits(n), (1 << n) - 1, rng.getrandbits(n) & ~1])
        init = rng.choice([rng.getrandbits(n), 0, (1 << n) - 1])
        bits = [rng.getrandbits(1) for _ in range(rng.randint(1, 64))]
        got = sm.simulate(n, poly, init, bits, trace=False)
        assert got.register == crc.lfsr(n, poly, init, bits), (n, poly, init, bits)


def test_every_cycle_matches_lfsr_prefix():
    bits = crc.bytes_to_bits(b"\xa5\x3c")
    r = sm.simulate(16, 0x1021, 0x6363, bits, reset_cycles=2, trace=False)
    assert r.registers[:2] == [0x6363, 0x6363]
    assert r.registers[2:] == [crc.lfsr(16, 0x1021, 0x6363, bits[:j + 1])
                               for j in range(len(bits))]


def test_structure_four_gates_per_slice():
    dp = sm.build_datapath(16)
    slices = dp.slices()
    assert len(slices) == 16
    for i, s in enumerate(slices):
        assert [g.phase for g in s] == [0, 1, 2, 3]
        assert s[3].kind == "mux" and s[3].output == f"CR{i}"
        assert s[3].inputs == ("R3", s[2].output, f"b{i}")
    assert [g.kind for g in slices[0]] == ["xor", "mux", "rbuf", "mux"]
    assert slices[0][0].inputs == ("m", "CR15")
    for s in slices[1:]:
        assert [g.kind for g in s] == ["buf", "rbuf", "xor", "mux"]
    assert [g.kind for g in slices[5]][1] == "rbuf" and slices[5][1].inputs[1] == "R1"
    assert slices[0][2].inputs[1] == "R2"
    pu = dp.poly_unit()
    assert sum(g.kind == "and" for g in pu) == 16 and sum(g.kind == "mux" for g in pu) == 15
    assert all(g.phase == 0 for g in pu if g.kind == "and")
    assert all(g.phase == 1 for g in pu if g.kind == "mux")
    assert set(dp.external_inputs()) == ({"m", "R0", "R1", "R2", "R3"}
                                         | {f"g{i}" for i in range(16)}
                                         | {f"b{i}" for i in range(16)})
    # Each gate reads only the previous phase: one register step per cycle.
    phase_of = {g.output: g.phase for g in dp.gates}
    for g in dp.gates:
        for net in g.inputs:
            if net in phase_of:
                assert phase_of[net] == (g.phase - 1) % 4, g
    assert len({g.name for g in dp.gates}) == len(dp.gates)
    assert len({g.output for g in dp.gates}) == len(dp.gates)


def test_trace_phase_by_phase():
    bits = [1, 1, 0]
    r = sm.simulate(4, 0b0011, 0b1010, bits)
    dp = sm.build_datapath(4)
    phase = {g.name: g.phase for g in dp.gates}
    assert r.cycles == 4 and r.valid_slot == 16 and len(r.trace) == 17
    for s, row in enumerate(r.trace):
        assert set(row) == set(phase)
        holding = (s - 1) % 4
        # Outside its hold a PFAL output is ramping or recovered: no level.
        assert all(v is None for n, v in row.items() if phase[n] != holding), s
        # From the load cycle's phase-2 hold on, every held level is known.
        if s >= 3:
            assert all(v in (0, 1) for n, v in row.items() if phase[n] == holding), s
    # Slot 0: nothing has evaluated yet. Slot 1: the load cycle's phase 0
    # reads a register that was never defined.
    assert all(v is None for v in r.trace[0].values())
    assert r.trace[1]["s0.xor"] is None and r.trace[1]["s2.buf"] is None
    assert r.trace[1]["p0.and"] == 0                    # R0 = 0 during load
    # The reset buffers hold 0 although their inputs were unknown.
    assert r.trace[2]["s1.rbuf"] == 0 and r.trace[3]["s0.rbuf"] == 0
    # Init appears in the first phase-3 hold (slot 4), then one step per cycle.
    assert sm.register_at(r, 4) == 0b1010
    for j in range(len(bits)):
        assert sm.register_at(r, 8 + 4 * j) == crc.lfsr(4, 0b0011, 0b1010, bits[:j + 1])
    assert sm.register_at(r, r.valid_slot) == r.register == 0b0101
    # By hand, G = x^4 + x + 1: 1010 -(m 1, fb 0)-> 0100 -(m 1, fb 1)-> 1011
    # -(m 0, fb 1)-> 0101. FB of cycle c holds in slot 4c + 1.
    assert [r.trace[4 * c + 1]["s0.xor"] for c in (1, 2, 3)] == [0, 1, 1]
    assert [sm.register_at(r, s) for s in (4, 8, 12, 16)] == [0b1010, 0b0100, 0b1011, 0b0101]


def test_trace_feedback_and_poly_gates():
    # n = 4, G = x^4 + x + 1, init 0: first bit 1 gives FB = 1 and the
    # polynomial MUXes pass it only where g_i = 1.
    r = sm.simulate(4, 0b0011, 0b0000, [1])
    assert r.trace[5]["s0.xor"] == 1                    # phase 0 holds in slot 4c+1
    assert [r.trace[5][f"p{i}.and"] for i in range(4)] == [1, 1, 0, 0]
    assert [r.trace[6][f"p{i}.mux"] for i in range(1, 4)] == [1, 0, 0]
    assert r.trace[6]["s0.gate"] == 1
    assert [r.trace[7][f"s{i}.xor"] for i in range(1, 4)] == [1, 0, 0]
    assert [r.trace[8][f"s{i}.mux"] for i in range(4)] == [1, 1, 0, 0]
    assert r.register == 0b0011


def test_reset_makes_state_known_and_without_load_it_is_not():
    r = sm.simulate(16, 0x1021, 0xFFFF, [0], reset_cycles=1)
    assert r.registers[0] == 0xFFFF
    with pytest.raises(ValueError):
        sm.simulate(16, 0x1021, 0xFFFF, [0], reset_cycles=0)


def test_timing_constants():
    assert sm.EXTERNAL_PHASE["m"] == 3      # message bit comes from a phase-3 source
    r = sm.simulate(16, 0x1021, 0x6363, crc.bytes_to_bits(b"12"))
    # One load cycle + 16 message cycles; CRC held in slot 4 * 17.
    assert (r.cycles, r.valid_slot) == (17, 68)
    assert r.register == crc.crc(16, 0x1021, 0x6363, b"12") == 0x2209
