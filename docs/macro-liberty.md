# The macro Liberty (issue 6, item 2)

`trapeza.macro_liberty.write_macro_liberty(plan, layout_dir, out_path, corner="tt_025C_1v80")`
writes a Liberty for a **routed** macro: a library named `<macro>__<corner>` (the cell
libraries' naming) holding one cell, the macro. It reads the routed build directory
(`macro_layout.build_layout(plan, build, layout_dir, pex=True)`): `flat/<name>.c.spice`
(Magic's flat extraction, devices and wire C, each capacitance once: docs/extraction.md),
`<name>.lef`, `<name>.sch.spice` and `layout.json`.
It writes nothing into `layout_dir`. The measured data go next to the Liberty as `<out>.json`,
and the ngspice decks go to `<out stem>.work/`.

```
from pathlib import Path
from trapeza import macro, macro_layout, macro_liberty
pl = macro.plan(8, 0x07, 0x00)
macro_layout.build_layout(pl, Path("build"), Path("/tmp/L8"), pex=True)
macro_liberty.write_macro_liberty(pl, Path("/tmp/L8"), Path("/tmp/L8lib/crc8.lib"))
```

The writer refuses in these cases:

- the layout directory was built from another plan (its schematic names other
  instances or cells);
- the LEF `SIZE` is not the die in `layout.json`;
- the extracted netlist's ports are not `Plan.ports()`;
- the extracted macro does not reproduce the slice model (every register read in every
  cycle, and the CRC) at skew 0;
- a CRC rail never rises in the measurement run, or a switching rail is not moved by the
  skew runs;
- the Liberty's pins differ from the LEF's (`check_pins`: names, directions, `USE CLOCK`
  against `clock : true`, `USE POWER/GROUND` against the `pg_type`).

## Conventions (as `views/trapeza_pfal/*.lib`, docs/views.md)

- **Units and thresholds:** ns, pF, V, uA, nW. Delays are measured at 50 %; slews use
  10/90 % with `slew_derate_from_library : 0.8`.
- **Power pins:** `pg_pin` VPWR (primary_power) and VGND (primary_ground). The macro has no
  VPB/VNB ports.
- **Clocks:** PC0..PC3 are `clock : true`, each with its measured capacitance.
- **Data pins:** all dual rail (`X`, `X_N`).
- **Switching inputs** (m, R0..R3): `setup_rising` and `hold_rising` to the PC of the
  phase that reads them. This is taken from the plan's instances and checked against
  `slice_model.EXTERNAL_PHASE`: m, R0 → PC0; R1 → PC1; R2 → PC2; R3 → PC3.
- **Static inputs** (g, b): a capacitance only. They are DC for the whole computation.
- **CRC outputs:** one `rising_edge` arc from PC3 (the register mux's phase), with
  `cell_rise` and `rise_transition`. As in the cells, output falls are recovery and are
  not arcs. `max_capacitance` is the measured load (10 fF).
- **Values:** scalars (`scalar` template) at the reference point T = 25 ns with 10 fF on
  every CRC rail. They are not tables over ramp and load.
- **Area:** the routed die (`layout.json` `die_um`, equal to the LEF `SIZE`).
- **Cell attributes:** `dont_use` and `dont_touch`. The leakage is VPWR power with every PC
  at 0. The header gives the energy per cycle (the four PC sources plus VPWR), the sweep
  runs and every method.

## How the numbers are measured (all ngspice on the extraction, tt, T = 25 ns)

The stimulus is the proof's (`macro.sources`), with two reset (load) cycles and then the
message `1011` followed by n zeros: a 1 walks through the register, so every CRC rail rises
at least once (this is checked). A bench load of 10 fF sits on every CRC rail.

- **Operating run (skew 0).** The skew-0 run must match the model in every register read
  and give the CRC.
  - *PC pin capacitance:* the charge from the PC<k> source in each of its evaluate ramps,
    minus the charge into the bench loads (Σ C_L ΔV, from the waveforms), divided by VDD.
    The Liberty takes the max over the cycles; the header also gives the min.
  - *Switching input rails:* the charge from the rail's source in each of its rising
    ramps, divided by VDD (max).
  - *CRC arcs:* the rail at VDD/2 minus PC3 at VDD/2, in each cycle where that rail is the
    one at 1 in hold (max over those cycles). The transition is (10-90 %) / 0.8.
- **Idle run.** The PCs are at 0 and VPWR is on. Each input rail in turn ramps 0 → VDD in
  T, with all the others at 0; C = Q / VDD. This is the only value for g and b. For the
  switching rails the Liberty takes the larger of the idle and operating values. The two
  methods agree within 12 % on every switching rail at n = 4, 8 and 16, and the test checks
  this within 20 %.
- **Skew runs.** All switching-input trapezoids from model cycle 1 on (the second load
  cycle) move together by s·T. The PCs do not move, and neither do the power-up cycle and
  model cycle 0, because cycle 0 follows an undefined power-up state.
  - *Grid:* s ∈ {−1, −0.75, −0.5, −0.25, 0.25, …, 1.25} in one parallel batch, then one
    bisection per side. The resolution is T/8 = 3.125 ns.
  - *Pass:* every register read and the CRC match the model.
  - *Result:* setup = T (1 − s_late) and hold = T (1 + s_early), where s_late and s_early
    are the passing skews contiguous with 0. At s = 0 the data's rising VDD/2 crossing is
    T before the reading PC's, and its falling crossing is T after. This is the same
    definition as the cells' setup/hold.
  - *Not monotonic:* if a side passes again beyond its first failure, the header says so
    and the Liberty keeps the contiguous value.

## Measured (this machine, current plan: register mux `mux2_2`)

n = 4 and n = 8 were measured with the pfet_01v8_hvt cells; the n = 16 column is from
`make` with the pfet_01v8 cells (this session), the earlier _hvt n = 16 values in brackets.

| | n = 4 (0x7 / 0x0) | n = 8 (0x07 / 0x00) | n = 16 (0x1021 / 0x6363) |
|---|---|---|---|
| area (die) | 49.64 × 21.76 = 1,080.2 um2 | 49.64 × 43.52 = 2,160.3 um2 | 49.64 × 87.04 = 4,320.7 um2 |
| CRC of the run (20-bit message at n = 16) | 0x1 = model | 0x97 = model | 0xdb31 = model |
| PC0 / PC1 / PC2 / PC3 cap, fF (max) | 171 / 233 / 155 / 268 | 271 / 402 / 273 / 964 | 500 / 709 / 480 / 802 (555 / 843 / 511 / 1,053) |
| PC cap min over cycles, fF | 119 / 151 / 112 / 141 | 239 / 317 / 226 / 277 | 476 / 667 / 430 / 589 (472 / 654 / 463 / 589) |
| m, m_N cap, fF | 6.9, 7.5 | 6.9, 7.4 | 7.0, 7.5 |
| R0, R1, R2, R3 cap, fF | 9.5, 20.8, 9.7, 26.0 | 18.2, 38.2, 9.6, 47.5 | 35.8, 78.5, 9.5, 93.7 |
| R3_N cap, fF | 32.0 | 53.5 | 102.4 |
| g cap, fF | 2.6-3.9 | 2.6-3.9 | 2.6-3.8 |
| b cap, fF | 4.2-9.1 | 4.0-8.1 | 4.1-8.3 |
| skew runs passing | −0.5 … +0.75 | −0.5 … +0.625 | −0.625 … +0.75 (−0.375 … 0, and +0.5: not monotonic) |
| setup / hold (all switching pins) | 6.25 / 12.5 ns | 9.375 / 12.5 ns | 6.25 / 9.375 ns (25 / 15.625 ns) |
| CRC cell_rise (max per rail), ns | 0.88-1.45 | 0.96-2.95 | 0.70-2.00 (0.90-7.32) |
| CRC rise_transition, ns | 25.1-25.2 | 25.1-25.2 | 25.1-25.2 |
| leakage | 0.28 nW | 0.58 nW | 1.19 nW (1.16 nW) |
| energy per cycle | 243 fJ | 466 fJ | 553 fJ (905 fJ) |
| wall time (8 cores, shared) | 50-76 s | 234 s | 1,093 s (966 s) |

How to read these numbers:

- **Capacitances grow with fan-out.** R3 selects every slice's load mux, and R1 drives every
  slice's reset buffer; R2 drives only slice 0. PC3 also charges the register nets (routed
  across the macro and into the next slice).
- **Output transitions are ≈ T.** The outputs follow the PC3 ramp, as in the cells
  (buf_1: 28.2 ns at 25 ns).
- **Setup/hold compared with the cells.** At 25 ns in the tt Liberty, `mux2_2` is
  −0.18 ns setup / 15.0 ns hold, `mux2_1` 6.07 / 14.8 and `rbuf0_1` −0.17 / 14.8. The macro
  needs more setup than its register mux: 6.25 ns at n = 4, 9.4 ns at n = 8, and 25 ns at
  n = 16. Its hold, 12.5-15.6 ns, is of the cells' order. The two are not directly
  comparable. The cells' data come from a PFAL driver (its fall ends at the residual); the
  macro's come from ideal trapezoids, moved jointly on every switching input, at T/8
  resolution. The failing reads in the skew runs are register bits (CR*) in message cycles.
- **n = 16 late margin (fixed by the pfet_01v8 cells).** With the _hvt cells a shift of
  +T/8 or +T/4 failed (CR15 in cycle 8 read 1 where the model says 0) while +T/2 passed: a
  marginal rail, the same idle-residual race as the ss failure in docs/macro.md. With the
  pfet_01v8 cells the sweep is contiguous, −0.625 T … +0.75 T, and the energy per cycle
  fell from 905 to 553 fJ (presumably less residual charge dumped each cycle; not separated).
- **The n = 16 load cycle with `mux2_1`.** A run made before the plan switched the register
  mux to `mux2_2` (same measurement, n = 16 layout built with `mux2_1`) failed at skew 0.
  The load of CR15 = 0 in the first load cycle lost to the previous cycle's residual
  (CR15 at 0.84 V at the start of evaluate). The writer refused to write a Liberty for it.
  With `mux2_2` the same run passes.

## Test (`tests/test_macro_liberty.py`, markers magic, klayout, netgen, spice)

The test builds the n = 4 macro (0x7 / 0x0) with `build_layout(pex=True)` in a tmp
directory. The layout is DRC 0 / 0 and LVS match. It then writes the Liberty and checks:

- **OpenSTA** reads the Liberty with no error or warning. On a small design around the
  macro, it reports the library setup and hold times on `m` and the PC3 → CR0 delay exactly
  as measured.
- **Pins:** the Liberty's pins equal the LEF's and `Plan.ports()`. PC0..3 are the clocks
  and VPWR/VGND the pg_pins. Damaged copies are caught by the pin comparison: one with
  CR2_N removed, and one with m declared an output.
- **Values:**
  - The CRC of the operating run is correct.
  - Library and cell names, and area = die = LEF SIZE.
  - Every input capacitance is within 0.5-100 fF, and idle and operating agree within 20 %.
  - R3 > 2 × g0.
  - PC capacitances are within 10 fF-2 pF.
  - 0 < setup, hold ≤ T, and the skew T/8 beyond each limit failed.
  - Every CRC rail has an arc from PC3, with 0 < delay < T/2 and a transition within
    0.9-1.5 T.

Run time is 72-87 s here on a shared machine (about 20 s layout, the rest ngspice).

## Not done

- **Other corners.** Only tt is run; `corner=` accepts any `sim.corner` name, but ss/ff
  were not run.
- **No tables.** There are no tables over ramp or load, only scalars at T = 25 ns / 10 fF;
  `max_capacitance` is that load.
- **One constraint for all switching pins.** Setup/hold come from a joint shift of all
  switching inputs. Per-pin values would need one sweep per input group.
- **No PC-to-PC skew**, and no `internal_power` groups; the energy per cycle is in the
  header.
- **Wire resistance.** The extraction has wire C but no R, like the routed proof
  (docs/macro.md). Pin-to-cell delays inside the macro are therefore 0.
- **The n = 16 non-monotonic late-skew failure** is reported, not explained.
