# The CRC macro (issue 6): plan, tiler, proof

`trapeza macro --width 16 --poly 0x1021 --init 0x6363 [--fixed]` writes
`build/macro/<name>/`: the structural Verilog and the LVS schematic (cell instances with
their CDL), both written from the **logical plan**, never from a layout, and `report.json`
(instances, transistors, cell area, cells per slice).

## Plan (`src/trapeza/macro.py`)

The slice model's gates (`slice_model.build_datapath`, `docs/crc-model.md`) map one to one
onto library cells; every net is dual rail (`NET`, `NET_N`), each instance's PC pin goes to
`PC<phase>` of its gate.

| model gate | cell | pins |
|---|---|---|
| buf | `trapeza_pfal__buf_1` | A |
| rbuf (in AND NOT reset) | `trapeza_pfal__rbuf0_1` | A = in, R = reset |
| xor | `trapeza_pfal__xor2_1` | A, B |
| and | `trapeza_pfal__and2_1` | A, B |
| mux (sel, in0, in1) | `trapeza_pfal__mux2_1` | S = sel, A = in0, B = in1 |
| mux with in0 = constant 0 | `trapeza_pfal__and2_1` | A = sel, B = in1 (no constant rails needed) |

n = 16: 95 cells (16 xor2, 16 mux2, 16 rbuf0, 15 buf, 32 and2), 874 transistors,
2,347 um2 of cells (before taps, fill and routing); both grow linearly with n (tested at
8/16/32).

**Programmable** (default, the paper's unit): polynomial bits `g<i>` and initial value bits
`b<i>` are static dual-rail pins (`g3`/`g3_N`), DC levels during a computation.
**Fixed** (`--fixed`): folded at generation — g_i = 1 makes the polynomial AND a buffer of
R0, g_i = 0 removes the polynomial gates of bit i and turns the slice XOR into a buffer;
b_i = 0/1 turns the load MUX into `rbuf0_1`/`rbuf1_1` of R3. 0x1021/0x6363 fixed: 69 cells,
534 transistors, 1,504 um2.
A fixed polynomial without the x^0 term is refused (use the programmable unit).

Timing is the slice model's (one message bit per power-clock cycle; R0, m by PC3, R1 by PC0,
R2 by PC1, R3 by PC2; the CRC is valid in the phase-3 hold of the last message cycle).

## Proof (`macro.simulate_macro`, `macro.compare`)

ngspice runs the macro netlist with ideal trapezoidal PWL power-clocks (ramp 25 ns), the
control and message rails as trapezoids on their driving phase, G/B as DC levels, 10 fF on
every register rail; one idle cycle leads. Every instance's output rails are sampled mid-hold
of its phase in every cycle and decoded (>= 0.9 VDD / <= 0.1 VDD, else undefined); each is
compared with the slice model's trace for that slot (where the model knows the value), and
the register of the last cycle is decoded as the CRC and compared with the bit-serial LFSR.

Today the netlist proven is the plan's schematic with **each cell's Magic-extracted R+C
netlist** — the wires between cells are ideal. Results: n = 8 (poly 0x1D) and n = 16
(0x1021, init 0x6363, 8 bits -> 0x1156) match the model with 0 phase mismatches at tt; the
fixed n = 16 macro also at ss_100C_1v60. n = 16 takes about 2 minutes in ngspice.
The damaged copy (`plan(..., wrong_phase="s3_rbuf")`: one instance tapped to the next phase
track) is caught: 96 phase mismatches and a wrong CRC.

## Tiler (`src/trapeza/tiler.py`)

One row per slice: the slice's polynomial gates, then its four gates in phase order, a
2-site fill between logic cells (router pin access), taps at both ends and wherever a cell
would end more than 15 um from the last tap, rows filled to one width; odd rows MX. Each
distinct row is a tile `.mag` of placed instances with its four met2 phase tracks and one
via1 per cell onto its phase; the top `.mag` stacks the tiles. The unrouted n = 8 macro is
0 errors in Magic drc(full) and the KLayout deck (a test).

## Benchmark

`scripts/bench_macro.py [--sim]` (not a test) prints, per n, cells, transistors, cell area,
tiled area (rows with taps, fill and gaps) and the plan+tiler wall time; `--sim` adds the
proof's ngspice time. Measured: n = 8 / 16 / 32: 47 / 95 / 191 cells, 434 / 874 / 1,754
transistors, 1,166 / 2,347 / 4,710 um2 of cells, 1,381 / 2,763 / 5,525 um2 tiled,
0.02 / 0.06 / 0.10 s; ngspice proof about 35 s (n = 8) and 110 s (n = 16) at tt.

## Routing: not done

`src/trapeza/macro_pnr.py` + `flow/macro.tcl` fix the tiler's placement in OpenROAD and use
the block's phase/rail grid (`flow/phase_grid.tcl`), then route. At n = 8 the detailed
router does not converge: 43 to 80 violations remain after 20 iterations (met1 shorts across
PC risers, input stubs and rails near li1 pin access; met2 cannot be used vertically inside a
row because the four phase stripes fill 0.71-3.03 um of every row). Wider gaps (4 sites)
did not help. Until this is solved there is no merged macro GDS, no macro DRC/LVS and no
end-to-end simulation of the *routed* extraction. Next: pin access on met3/met4 only (stubs
to a free met2 band above the stripes inside the cells), routing channels between slice
rows, or a tiler-drawn abutment routing for the slice chain.
