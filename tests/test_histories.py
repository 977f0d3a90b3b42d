# SPDX-License-Identifier: Apache-2.0
"""Liberty entries are the worst over every input history (issue 32, item 3), checked by a
bench of its own (deck, stimulus and ngspice `.meas`, none of charact's code).

The case found by an outside bench: trapeza_pfal__rbuf0_1's Y_N rises slower when (A, R)
= 00 follows 10 than in any transition of the old characterizer's sequence (1.7x its table
at tt, 3.5x at ss with 20 fF). The characterizer now drives every input vector after every
other (charact.sequence, a de Bruijn sequence); this re-simulates that history alone and
a quiet one (00 after 00) and compares both with the committed table."""
from __future__ import annotations

import re

import pytest

from trapeza.library import charact, views
from trapeza.library.cells import CELLS, LIB
from trapeza.sim.decks import corner, deck_head
from trapeza.tools import ngspice
from trapeza.formats.liberty import lib_name, read_index, read_tables

CELL, DRV = f"{LIB}__rbuf0_1", f"{LIB}__buf_1"
T, CL = 25e-9, 20e-15
TOL = 0.10


def test_sequence_holds_every_history():
    """Every ordered pair of input vectors follows once in the characterizer's sequence,
    for every logic cell (the warm-up cycle closes the de Bruijn cycle)."""
    for n in charact.logic_cells():
        seq = [tuple(sorted(c.items())) for c in charact.sequence(CELLS[n])]
        k = 2 ** len(CELLS[n].inputs)
        pairs = list(zip(seq, seq[1:]))
        assert len(pairs) == len(set(pairs)) == k * k, n
    seq = [(c["A"], c["R"]) for c in charact.sequence(CELLS[CELL])]
    assert ((1, 0), (0, 0)) in set(zip(seq, seq[1:]))


def _trapezoids(t0s: list[float], vdd: float) -> str:
    pts = ["0 0"] + [f"{t + d * T:.6g} {v}" for t in t0s
                     for d, v in ((0, 0), (1, vdd), (2, vdd), (3, 0))]
    return "PWL(" + " ".join(pts) + ")"


def _deck(nets, c, vectors: list[tuple[int, int]]) -> tuple[list[str], float]:
    """Ideal sources (phase 1) -> one buf_1 per input (phase 2) -> rbuf0_1 (phase 3), one
    vector per cycle, CL on each output rail; returns the deck lines and the start of the
    last cycle's evaluate (phase 3)."""
    lines = deck_head("rbuf0_1 history", c, nets[CELL], [])
    lines.insert(-5, f".include {nets[DRV].resolve()}")
    vdd = c.vdd
    for k in range(4):
        lines.append(f"VPC{k} pc{k} 0 {_trapezoids([(k + 4 * m) * T for m in range(len(vectors))], vdd)}")
    conn = {"VGND": "VGND", "VNB": "VGND", "VPWR": "VPWR", "VPB": "VPWR"}
    for j, x in enumerate(("A", "R")):
        for r, want in ((x, 1), (x + "_N", 0)):
            ones = [(1 + 4 * m) * T for m, v in enumerate(vectors) if v[j] == want]
            lines.append(f"Vs_{r} s_{r} 0 {_trapezoids(ones, vdd)}")
        d = {**conn, "A": f"s_{x}", "A_N": f"s_{x}_N", "PC": "pc2", "Y": f"d_{x}",
             "Y_N": f"d_{x}_N"}
        lines.append(f"Xd{x} " + " ".join(d[p] for p in _ports(nets[DRV], DRV)) + f" {DRV}")
    d = {**conn, "A": "d_A", "A_N": "d_A_N", "R": "d_R", "R_N": "d_R_N", "PC": "pc3",
         "Y": "y", "Y_N": "y_n"}
    lines.append("Xdut " + " ".join(d[p] for p in _ports(nets[CELL], CELL)) + f" {CELL}")
    lines += [f"Cy y 0 {CL:g}", f"Cyn y_n 0 {CL:g}"]
    return lines, (3 + 4 * (len(vectors) - 1)) * T


def _ports(net, name):
    text = re.sub(r"\n\+", " ", net.read_text())
    return re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.M | re.I).group(1).split()


def y_n_delay(nets, corner_name: str, vectors, tmp) -> float:
    """Y_N's rising VDD/2 crossing minus PC's, in the last cycle (its vector must give
    Y_N = 1), by ngspice's own .meas."""
    c = corner(corner_name)
    assert CELLS[CELL].evaluate(dict(zip("AR", vectors[-1])))["Y"] == 0
    lines, t0 = _deck(nets, c, vectors)
    h = c.vdd / 2
    lines += [".control", "set noaskquit", f"tran {T / 100:g} {t0 + 2 * T:g}",
              f"meas tran d TRIG v(pc3) VAL={h:g} TD={t0:g} RISE=1 "
              f"TARG v(y_n) VAL={h:g} TD={t0:g} RISE=1", "print d", "quit", ".endc", ".end"]
    deck = tmp / f"hist_{corner_name}_{''.join(f'{a}{r}' for a, r in vectors)}.spice"
    deck.write_text("\n".join(lines) + "\n")
    out = ngspice(deck)
    m = re.search(r"^d\s*=\s*(\S+)", out, re.M)
    assert m, out[-2000:]
    return float(m.group(1))


@pytest.mark.spice
@pytest.mark.magic
@pytest.mark.parametrize("corner_name", ["tt_025C_1v80", "ss_100C_1v60"])
@pytest.mark.damage("rbuf0_1 Y_N cell_rise from a sequence without the 10 -> 00 history")
def test_rbuf0_worst_history_is_in_the_table(corner_name, views_cache, tmp_path, capsys):
    nets = {n: views_cache(n) / f"{n}.pex.spice" for n in (CELL, DRV)}
    worst = y_n_delay(nets, corner_name, [(1, 1), (1, 0), (0, 0)], tmp_path)
    quiet = y_n_delay(nets, corner_name, [(1, 1), (0, 0), (0, 0)], tmp_path)
    text = (views.VIEWS / "lib" / f"{lib_name(corner_name)}.lib").read_text()
    ramps, loads = read_index(text)
    table = read_tables(text)[(CELL, "Y_N")][ramps.index(T * 1e9)][loads.index(CL * 1e12)]
    with capsys.disabled():
        print(f"\n[histories] {CELL} Y_N at {corner_name}, {T * 1e9:g} ns, {CL * 1e15:g} fF: "
              f"00 after 10 {worst * 1e9:.3f} ns, 00 after 00 {quiet * 1e9:.3f} ns, "
              f"table {table:.3f} ns")
    # the table is the worst history within the one-arc tolerance ...
    assert abs(table - worst * 1e9) <= TOL * worst * 1e9, (table, worst)
    # ... and a table made without that history (the quiet one) would fail the same check
    assert worst > (1 + TOL) * quiet
    assert abs(quiet * 1e9 - worst * 1e9) > TOL * worst * 1e9
