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

Measured on the flat extraction (issue 14, docs/extraction.md: each capacitance once, with
the parent-child coupling that the earlier hierarchical netlist lost), pfet_01v8 cells. In
brackets, where they differ: the earlier measurement on the hierarchical netlist (n = 16
from the last session's `make`, PC and pin capacitances of n = 16 from the _hvt cells,
which is all that doc kept). The _hvt cells' n = 16 energy was 905 fJ.

| | n = 4 (0x7 / 0x0) | n = 8 (0x07 / 0x00) | n = 16 (0x1021 / 0x6363) |
|---|---|---|---|
| area (die) | 49.64 × 21.76 = 1,080.2 um2 | 49.64 × 43.52 = 2,160.3 um2 | 49.64 × 87.04 = 4,320.7 um2 |
| CRC of the run (20-bit message at n = 16) | 0x1 = model | 0x97 = model | 0xdb31 = model |
| PC0 / PC1 / PC2 / PC3 cap, fF (max) | 150 / 187 / 121 / 181 (143 / 184 / 119 / 180) | 279 / 355 / 240 / 334 (268 / 350 / 237 / 332) | 517 / 718 / 485 / 792 |
| PC cap min over cycles, fF | 126 / 158 / 107 / 143 | 249 / 329 / 214 / 279 | 493 / 674 / 435 / 591 |
| m, m_N cap, fF | 6.8, 7.3 | 6.8, 7.2 | 6.9, 7.3 |
| R0, R1, R2, R3 cap, fF | 9.4, 20.7, 10.0, 25.6 | 18.2, 36.5, 9.8, 46.8 | 35.7, 76.4, 9.8, 92.8 |
| R3_N cap, fF | 30.6 (31.8) | 50.7 (53.2) | 97.3 |
| g cap, fF | 2.7-3.8 | 2.6-3.8 | 2.6-3.8 |
| b cap, fF | 4.2-9.2 | 4.1-8.2 | 4.1-8.4 |
| skew runs passing | −0.625 … +0.875 | −0.625 … +0.75 | −0.625 … +0.75 |
| setup / hold (all switching pins) | 3.125 / 9.375 ns | 6.25 / 9.375 ns | 6.25 / 9.375 ns |
| CRC cell_rise (max per rail), ns | 0.74-1.00 | 0.73-1.32 | 0.70-1.99 (0.70-2.00) |
| CRC rise_transition, ns | 25.1 | 25.1 | 25.1-25.2 |
| leakage | 0.29 nW | 0.59 nW | 1.18 nW (1.19 nW) |
| energy per cycle | 152 fJ (152) | 273 fJ (274) | 549 fJ (553) |
| wall time | 152 s (2 ngspice jobs, shared) | 136 s (8 jobs, shared) | 387 s (`make`, 8 jobs, shared) |

How to read these numbers:

- **Capacitances grow with fan-out.** R3 selects every slice's load mux, and R1 drives every
  slice's reset buffer; R2 drives only slice 0. PC3 also charges the register nets (routed
  across the macro and into the next slice).
- **Output transitions are ≈ T.** The outputs follow the PC3 ramp, as in the cells
  (buf_1: 28.2 ns at 25 ns).
- **Setup/hold compared with the cells.** At 25 ns in the tt Liberty, `mux2_2` is
  6.15 ns setup / 6.68 ns hold, `mux2_1` 6.15 / 6.63 and `rbuf0_1` 6.15 / 6.64 (the
  pfet_01v8 cells on the joined R+C netlists; before issue 14: 6.12 / 6.80, 6.12 / 6.75,
  6.12 / 6.75). The macro needs about the same setup as its register mux (3.1 ns at n = 4,
  6.25 ns at n = 8 and n = 16) and more hold (9.375 ns). The two are not directly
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
