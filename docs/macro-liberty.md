# The macro Liberty (issue 6, item 2)

`trapeza.designs.crc.liberty.write_macro_liberty(plan, layout_dir, out_path, corner="tt_025C_1v80")`
writes a Liberty for a **routed** macro: a library named `<macro>__<corner>` (the cell
libraries' naming) holding one cell, the macro. It reads the routed build directory
(`assembly.layout.build_layout(plan, build, layout_dir, pex=True)`): `flat/<name>.c.spice`
(Magic's flat extraction, devices and wire C, each capacitance once: docs/extraction.md),
`<name>.lef`, `<name>.sch.spice` and `layout.json`.
It writes nothing into `layout_dir`. The measured data go next to the Liberty as `<out>.json`,
and the ngspice decks go to `<out stem>.work/`. What any routed plan's Liberty shares (the
deck pieces, the idle run, the PC capacitances, the arcs, the power split, the leakage
composed from the cells, the pin check against the LEF and the writer) is in
`src/trapeza/assembly/liberty.py`; the CRC's stimulus, its pass/fail check against the slice
model, the skew sweep and the header comment are in `src/trapeza/designs/crc/liberty.py`.

```
from pathlib import Path
from trapeza.assembly import layout
from trapeza.designs.crc import liberty, plan as macro
pl = macro.plan(8, 0x07, 0x00)
layout.build_layout(pl, Path("build"), Path("/tmp/L8"), pex=True)
liberty.write_macro_liberty(pl, Path("/tmp/L8"), Path("/tmp/L8lib/crc8.lib"))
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
- **Cell attributes:** `dont_use` and `dont_touch`. The header gives the energy per cycle
  by source (the four PC sources and VPWR), the sweep runs and every method.
- **Power** (the cell Liberty's convention, `formats/liberty.py`, docs/views.md): an
  `internal_power` group on each power-clock pin PC0..PC3, in pJ (pF × V², the unit a
  Liberty reader derives from the capacitance and voltage units), and `cell_leakage_power`
  in nW. With OpenSTA's internal + switching + leakage, the macro's power at the reference
  point is the measured energy per cycle (below, "Power").

## How the numbers are measured (all ngspice on the extraction, tt, T = 25 ns)

The stimulus is the proof's (`designs.crc.plan.sources`), with two reset (load) cycles and then the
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
- **Power** (from the operating run and the cells' data).
  - *Energy per cycle:* each source's energy (PC0..PC3, VPWR) over each model cycle (4 T),
    averaged over the cycles; their sum is the energy per cycle. The input sources' energy
    is not included (the cells driving the inputs book it).
  - *internal_power on PC<k>:* `rise_power` = `fall_power` = E_k / 2, scalars. OpenSTA
    (`findInputInternalPower`) multiplies the mean of rise and fall by the pin's activity;
    for a clock that is 2 / period, so it books E_k per cycle. E_k is:
    - the energy from the PC<k> source per cycle,
    - plus PC<k>'s share of the VPWR energy,
    - less C V² per dual-rail output pair that PC<k> drives (C = the reference load; all
      CRC pairs are driven by PC3). A power report books ½ C V² per transition of each
      output net. The two rails of a PFAL pair make two transitions per cycle together,
      whatever the data (the operating run checks one rail rise per pair per cycle),
    - less PC<k>'s share of the leakage over the cycle (4 T).

    The shares are the plan's instances on PC<k> over all instances. Then internal +
    switching + leakage is the energy per cycle. E_k may be negative: PC3's outputs return
    more load energy than PC3 loses, and PC0 receives energy through devices and coupling
    from the input drivers and the other PCs. The header lists each PC's parts.
- **Leakage** (`cell_leakage_power`). A power-clock stopped at a phase boundary leaves
  two adjacent PCs at VDD and two at 0. There are four such DC states, and the Liberty
  takes the most leaking one. Each state's value is composed from the cells' DC leakage
  states (`library.charact.leakage`: PC + VPWR power at a settled gmin, `leakage_states` in
  `views/trapeza_pfal/char/<corner>.json`): an instance on a PC at VDD counts its cell's
  most leaking hold state, and one on a PC at 0 its idle state. The layout's fill cells
  have no devices and count 0 (the well junctions are not in the extraction, nor in the
  cells' values). This is a composition, not a simulation of the macro:
  - an instance on a PC at VDD whose inputs come from a phase at 0 sees both input rails
    at 0, a state the cells' hold states (valid dual-rail inputs) do not include;
  - every instance is taken at its worst hold state independently.

  The writer refuses when a cell of the plan has no `leakage_states`. The earlier value,
  VPWR power at t = 0 of the operating run (all PCs at 0) at ngspice's default gmin, is
  kept in the data as `leakage_t0`. It was mostly gmin current: at n = 4 it is 0.286 nW,
  and the same state composed from the cells is 0.000066 nW.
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
| leakage: stopped clock, composed (state) | 5.74 nW (PC0 PC1 at VDD) | 11.87 nW (PC0 PC1) | 24.11 nW (PC0 PC1) |
| earlier leakage: VPWR at t = 0, default gmin | 0.29 nW | 0.59 nW | 1.18 nW (1.19 nW) |
| energy per cycle | 152 fJ (152) | 273 fJ (274) | 549 fJ (553) |
| by source PC0 / PC1 / PC2 / PC3 / VPWR, fJ | −6.7 / 39.7 / 17.3 / 101.0 / 0.4 | −30.3 / 81.3 / 32.0 / 189.2 / 0.6 | −71.3 / 163.2 / 65.2 / 391.0 / 0.3 |
| internal_power E_k, PC0 / PC1 / PC2 / PC3, fJ per cycle | −6.7 / 39.7 / 17.3 / −28.7 | −30.5 / 81.1 / 31.9 / −70.1 | −72.0 / 162.5 / 64.9 / −127.7 |
| switching booked by a power report (C V² per pair) | 129.6 fJ | 259.2 fJ | 518.4 fJ |
| OpenSTA `report_power` total × 4 T | 151.73 fJ (measured 151.73) | not run | 548.46 fJ (measured 548.46) |
| wall time | 152 s (2 ngspice jobs, shared) | 136 s (8 jobs, shared) | 387 s (`make`, 8 jobs, shared) |

The power rows come from the operating run (skew 0) of the current code. At n = 8 that run
was made on its own, on a layout routed for this (the rest of that column is from the earlier
full run). At n = 16 the whole Liberty was written again: same setup, hold and CRC, 1094 s
with 2 ngspice jobs beside a 7-job characterization. The leakage row is composed from the
committed views' `leakage_states` (tt, every cell settled at gmin 1e-13). In those, every
cell's worst hold state is 382-385 pW and its idle state 0.003 pW. Almost all of the hold
value comes from PC (buf_1, at the earlier rung 1e-18: 378 of 380 pW). The four stopped
states at n = 4 are PC0 PC3 4.60, PC0 PC1 5.74, PC1 PC2 4.22 and PC2 PC3 3.07 nW. The n = 8
and n = 16 power rows were computed with an earlier ladder's values (settled at 1e-18,
0.6 % lower). That moves each E_k by less than 0.01 fJ.

How to read these numbers:

- **Most of the energy goes to OpenSTA's switching column.** OpenSTA books C V² per output
  pair per cycle (130 fJ of 152 at n = 4). Most of that energy returns to PC3, so PC3's
  internal power is negative and the four internal values sum to only 22 fJ at n = 4
  (12 fJ at n = 8, 27 fJ at n = 16). PC0 draws a net negative energy at every n: it
  receives energy from the input drivers and the other PCs.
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
- **Power (OpenSTA):** `report_power` on the one-macro design (every port connected;
  clocks pc0..pc3 of period 4 T, waveform {(k + 0.5) T, (k + 2.5) T}; `set_clock_transition`
  T; `set_load` 0.01 on the CRC rails; the output rails' activity from the measurement run).
  - Its total × 4 T is the measured energy per cycle within 10 %.
  - Its internal part × 4 T is the energy less C V² per output pair and the leakage over the
    cycle, within 10 %.
  - Its switching part is C V² per pair per cycle, and its leakage is the Liberty's.
  - Damaged copies with every internal_power value × 1000 and × 0.5 fail. At n = 4 the × 0.5
    copy moves the total by only −7.1 %, inside the 10 % on the total. The internal
    comparison catches it.

  The activity is set with `set_power_activity -global -density` (the rails' mean). OpenSTA
  3.1 ignores a `-pins` activity on these outputs: it copies a pin's activity only on pins
  its activity search reaches, and the search does not pass clock → output (`rising_edge`)
  arcs. A `-pins` run books 0 switching. A global density gives the same total, since only
  the outputs book power from it.
- **Leakage:** `cell_leakage_power` is the most leaking of the four stopped-clock states,
  composed again in the test from the cells' data. Every cell's value was read at a gmin
  below ngspice's default. For the t = 0 state (all PCs at 0), the composed value is
  more than 100× below the transient's VPWR power there, and the Liberty's value is not
  that transient value.

Run time is 72-87 s here on a shared machine (about 20 s layout, the rest ngspice); 95-109 s
with 2 ngspice jobs on a machine with 7 other busy cores. The three OpenSTA power runs take
0.2 s.

## Not done

- **Other corners.** Only tt is run; `corner=` accepts any `tech.corners.corner` name, but ss/ff
  were not run.
- **No tables.** There are no tables over ramp or load, only scalars at T = 25 ns / 10 fF;
  `max_capacitance` is that load.
- **One constraint for all switching pins.** Setup/hold come from a joint shift of all
  switching inputs. Per-pin values would need one sweep per input group.
- **No PC-to-PC skew.**
- **Power at one point.** The internal power is a scalar at T = 25 ns and 10 fF, for the
  measurement run's data; the header gives the spread of the energy over its cycles. Power
  at another ramp, load or activity is not modelled. The VPWR and leakage shares per PC
  are by instance count, not measured per PC.
- **Leakage is composed, not simulated** on the macro (above). A DC run of the extraction
  at a settled gmin in each stopped-clock state would need the latch state of every
  instance set (nodesets), and was not done.
- **Wire resistance.** The extraction has wire C but no R, like the routed proof
  (docs/macro.md). Pin-to-cell delays inside the macro are therefore 0.
- **The n = 16 non-monotonic late-skew failure** is reported, not explained.
