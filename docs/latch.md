# The enable latch (issue 5) and its damaged copies (issue 8)

`src/trapeza/designs/latch.py`, `trapeza latch [--corner C] [--damage D] [--layout]`, tests in
`tests/test_latch.py`. It follows the ECRL register latch of seed 004 (Fig. 2).

## Circuit

The latch is made only of existing library cells, as a `assembly.plan.Plan` with one row:

| instance | cell | phase | pins |
|---|---|---|---|
| `l_mux` | `trapeza_pfal__mux2_1` | k | S = EN, A = Q (fed back), B = D, Y = M |
| `l_b1` | `trapeza_pfal__buf_1` | k+1 | A = M, Y = F1 |
| `l_b2` | `trapeza_pfal__buf_1` | k+2 | A = F1, Y = F2 |
| `l_fb` | `trapeza_pfal__buf_1` | k+3 | A = F2, Y = Q (the feedback buffer) |

All nets are dual rail (`Q`/`Q_N`). EN = 1 takes D, EN = 0 keeps Q. 4 cells, 30 transistors,
77.57 um2 of cells (`designs.crc.plan.report`). The LVS schematic is written from the plan by
`assembly.plan.write_schematic`, not from the layout.

Timing: the value goes once round the loop in each power-clock cycle. D and EN are read by
the mux during its evaluate and hold. So they are dual-rail trapezoids on phase k-1, like
the CRC macro's external inputs. Q is valid in the hold of phase k+3, and the mux reads it
in the next cycle.

### Compared with the paper (deviations)

- In the paper the forward gate A1 is on phi1 and the feedback buffer I1 on phi3. I1
  evaluates while A1 recovers, which is an ECRL timing. In PFAL a gate's inputs must be
  valid during its evaluate and hold, so they come from the phase before. A loop that
  closes in one cycle (the paper's "stored in four phases (1-clock)") therefore needs one
  gate on each of the four phases: a forward gate and three buffers, not one.
- The paper's forward gate is a NAND with reset, fed by the switching transistors M1/M2.
  Here the forward gate is a `mux2_1` with EN as the select. There is no reset input. A
  reset could be added by using `rbuf0_1` as one of the buffers; that is not built.

## Proof (ngspice)

The bench (`latch.simulate`) uses:
- the plan's netlist built from the cells' Magic-extracted R+C netlists (wires between cells
  ideal);
- ideal trapezoidal PWL power clocks with 25 ns ramps;
- the kit's `combined/continuous` models;
- 10 fF on Q and Q_N;
- one idle cycle first.

The stimulus (`DEFAULT_STEPS`) is:
1. write 1;
2. hold for 4 cycles while D toggles;
3. write 0;
4. hold for 4 cycles while D toggles;
5. write 1;
6. hold for 1 cycle.

In every cycle the output of every gate is read mid-hold. Q is decoded with >= 0.9 VDD and
<= 0.1 VDD.

Measured on this machine, about 1.4 s per run:

| case | Q per cycle | failures | smallest \|Q - Q_N\| |
|---|---|---|---|
| k = 0, tt_025C_1v80 | 1 1 1 1 1 0 0 0 0 0 1 1 (= model) | 0 | 1.80 V |
| k = 0, ss_100C_1v60 | = model | 0 | 1.60 V |
| k = 0, ff_n40C_1v95 / sf_025C_1v80 / fs_025C_1v80 | = model | 0 | 1.95 / 1.80 / 1.80 V |
| k = 1, 2, 3, tt | = model | 0 | 1.80 V |

At every sampled point, every gate of the loop was within 0.05 VDD of its rails (test).

## Damaged copies

| copy | what is damaged | result |
|---|---|---|
| `feedback_crossed` (plan) | the feedback pair's rails crossed (Q_N to A, Q to A_N); in the plan, `inv_1` replaces the feedback buffer | Q = 0 1 0 1 ...: it alternates every cycle and loses the value in every hold. 7 of 12 cycles fail. **Caught** by ngspice. The same schematic against the routed layout fails LVS. |
| `cross_gate_cut` (netlist) | in the mux's extracted netlist, the cross-coupled nfet that pulls Y down has its gate (Y_N) cut and left floating (with the _hvt pfets the cut was on the pfet that pulls Y up; with pfet_01v8 that copy latches anyway, so the nfet is cut now) | Q is stuck at 1. 5 cycles fail (write 0 and 4 holds). **Caught** by ngspice. |
| `feedback_open` (plan) | the mux's A/A_N on a net that nothing drives (QCUT) | **Not caught by ngspice**: Q = model and 0 failures. **Caught** by the plan's connectivity check `latch.undriven`. |

Why the open feedback still holds in simulation:
- With A and A_N both low and EN = 0, no evaluation branch of the mux conducts.
- After recovery, the mux's high output rail stays at the residual level set by the PFAL
  pfet (about |Vtp|). Measured in the phase-0 idle: M = 0.725 V and M_N = 0.002 V while
  storing 1, and the reverse while storing 0. The floating QCUT sat at 0.20 V.
- The cross-coupled pair re-evaluates from that imbalance every cycle, so the mux holds the
  value by itself.
- The bench gives the undriven net a DC path with `.option rshunt=1e12`.

So the feedback's function is shown by the crossed copy: the mux follows A. An open feedback
or a single severed rail is shown by the plan check (or by LVS on a layout), not by this
simulation. A single severed rail (A = Q with A_N open, and A = A_N = Q) also held in an
exploratory run at tt. There is no test for it.

## Routed layout

`trapeza latch --layout` and `assembly.layout.build_layout` run on the plan unchanged (the
router and tiler were not modified). Results:
- one row, 34.68 x 5.44 um;
- 20 pin stacks, 12 nets, routed in 3 passes;
- Magic drc(full) 0, KLayout deck 0, netgen LVS against the plan's schematic "match
  uniquely";
- the LEF pins are exactly the plan's ports;
- about 13 s.

Extracted with wire capacitance (491 capacitors at the time; since issue 14 the test reads
the flat extraction, `flat/<name>.c.spice`, docs/extraction.md), it holds and writes as the model says at
tt_025C_1v80, ss_100C_1v60, sf_025C_1v80 and fs_025C_1v80: 0 failures and a smallest
\|Q - Q_N\| of 1.80 / 1.60 / 1.80 / 1.80 V. The tt run is in CI, in
`test_routed_latch_is_clean_matches_and_holds`, about 15 s.

Not done:
- a latch with reset;
- the latch array (message buffer);
- energy per cycle;
- a proof on the routed latch's R+C netlist (`flat/<name>.rc.spice` is written, not simulated).
