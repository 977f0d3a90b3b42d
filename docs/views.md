# Cell views: Liberty, Verilog, LEF, datasheets (issue 4)

`make views` (= `trapeza views --out build -j $(JOBS)`) rebuilds every cell, characterizes
every registry cell with `kind == "logic"` at the corners in `library.charact.CORNERS`
(tt_025C_1v80, ss_100C_1v60, sf_025C_1v80, fs_025C_1v80, ff_n40C_1v95) on its Magic-extracted R+C
netlist (each capacitance counted once, checked net by net against the C-only extraction:
docs/extraction.md), and writes, only if every (cell, corner) passes:

| file | content |
|---|---|
| `views/trapeza_pfal/lib/trapeza_pfal__<corner>.lib` | Liberty per corner: tt_025C_1v80, ss_100C_1v60, sf_025C_1v80, fs_025C_1v80, ff_n40C_1v95 |
| `views/trapeza_pfal/verilog/trapeza_pfal.v` | Verilog model per cell with specify block |
| `views/trapeza_pfal/trapeza_pfal.lef` | merged LEF: the site plus every cell's MACRO as Magic wrote it |
| `views/trapeza_pfal/char/<corner>.json` | the measured data the Liberty is written from, with each R+C netlist's fingerprint (`parasitics.fingerprint`: a hash of its topology, each node's C and each net's R) |
| `build/trapeza_pfal/datasheets/<cell>/` | datasheet: `<cell>.md`, `layout.png`, `energy.png` |

Nothing is hand-edited; a new cell in the registry gets all of this from `make views`.
CI (`tests/test_views.py`) checks that the committed files equal the regenerated ones
(LEF rebuilt with Magic, each netlist's fingerprint the same: topology equal, every C and
R within 0.1 %, since Magic's extresist moves values in their 5th digit from run to run, Liberty and Verilog rewritten from the data),
re-simulates one arc per cell within 10 % of its table (and catches a copy with that delay
halved), and runs the functional/swing proof plus the Verilog-vs-ngspice comparison per cell
and corner. The full characterization is not part of `make test` (about 10 min on 8 cores
for 16 cells; `scripts/bench_char.py` measures it).

## Bench (benches/pfal_char.spice.tmpl, src/trapeza/library/charact.py)

Four-phase trapezoidal PWL power-clocks, each phase evaluate / hold / recover / idle of one
ramp time T (period 4T); phase p evaluates at (p + 4m) T. Ideal dual-rail sources on phase 1
feed a driver stage (`trapeza_pfal__buf_1`, extracted) on phase 2, which feeds the cell on
phase 3; both rails of each output carry C_L. Models: the kit's `combined/continuous` pieces.

**Input histories.** The inputs run every vector after every other vector and after itself
(`library.charact.sequence`: a de Bruijn sequence of the 2^k combinations, preceded by a warm-up
cycle that closes it), so a cell with k inputs runs 4^k + 1 cycles: 5, 17 and 65 for one,
two and three inputs. Each delay, transition and setup/hold entry is the worst over those
histories; each energy entry is their mean, with the minimum and maximum kept in the data
and stated in the Liberty header and the datasheet. Before issue 32 the sequence held each
combination once, which missed, for example, trapeza_pfal__rbuf0_1's Y_N rising for
(A, R) = 00 right after 10 (`tests/test_histories.py`, table below).

Three ngspice sessions per (cell, corner), the first two sweeping T with `alterparam`/`reset`:

* load copies C_L = 1, 2, 5, 10, 20 fF (each with its own PC and VPWR source) over
  T = 2.5, 5, 10, 25, 50, 100, 250 ns, and one ideal-input copy at 10 fF whose inputs are
  ideal trapezoids returning fully to 0 V (no driver stage);
* skew copies at 10 fF, data sources and drivers shifted by s T, s in
  {-0.75, -0.5, -0.25, 0, 0.5, 0.75, 1, 1.25}, over the table ramps;
* leakage (`benches/pfal_leak.spice.tmpl`): DC operating points, one copy of the cell per
  state a stopped power-clock can leave it in (idle: PC and every rail at 0; hold: PC at
  VDD with each input combination, the latch started in the evaluated state with
  `.nodeset` and checked after), each with its own PC and VPWR source, solved at every gmin
  from 1e-12 (ngspice's default) down to 1e-19 S.

Tables (Liberty index_1) use T = 25, 50, 100, 250 ns; T = 2.5, 5, 10 ns are swept and their
pass/fail per load is reported in the Liberty header and the datasheet, not hidden: e.g. the
buffer fails at ss_100C_1v60 for T = 2.5 ns (wrong value) and at 5 ns with 20 fF (swing), and
50 fF misses the swing at ss even at 25 ns, which is why the load index stops at 20 fF.
The reference point of checks and datasheets is T = 25 ns, C_L = 10 fF.

Measured quantities (definitions in the `library.charact.py` docstring): delay (rising rail at VDD/2
after PC at VDD/2), 10-90 % transition, energy per cycle (PC + VPWR sources over 4T), input
and PC pin capacitance (charge / voltage), leakage (below), setup/hold (latest/earliest
passing skew, resolution T/4), hold-window swing, idle residual.

## Leakage

ngspice puts its gmin (default 1e-12 S) across every junction, and in the idle state that
conductance carried far more current than the cell leaks: the old Liberty's value (VPWR
power at t = 0 of the transient, all power-clocks at 0) was mostly gmin. Each state's
leakage is now read at every rung of a gmin ladder (1e-12 down to 1e-22 S, one `op` each)
and taken at the first gmin at which a tenfold lower gmin moves it by less than 1 %
(`library.charact.settled`). Two guards: a hold rung counts only if its latch is in the evaluated
state (at a DC operating point the latch is bistable; the run starts it there with
`.nodeset`, and a rung where the solver lands in the contention state instead, about
40 uW, is passed over); and the ladder of a state ends where its value rises by more than
1 % (`library.charact.valid_rungs`: lowering gmin can only take current away from one operating
point, so a rise is the solver jumping to another, which at tiny gmin it does for the
floating rails of idle). A state that has not settled when its ladder ends is kept as a
named bound (`leakage_bound`); that happens only for idle at ff_n40C_1v95, where the real
junction leakage is below what the solver resolves (a bound of 0.1 to 1.4 fW, against
80 pW in hold), and a cell whose most leaking state did not settle is an error. The ladders
are kept in `views/trapeza_pfal/char/<corner>.json`; `tests/test_leakage.py` checks the rule
on every cell, state and corner, re-runs buf_1 at tt and ss, and pushes both rules just past
1 % on each side. The cell's leakage is its most leaking state: for every PFAL cell that is hold (PC at
VDD: subthreshold current from PC through the off evaluation and latch devices to the rail
held at 0), far above idle (junction leakage from VPWR only).

## Stated swing and the residual

Every logic cell states: **in hold, the rail at 1 is >= 0.9 VDD and the rail at 0 is
<= 0.1 VDD**. This is asserted at every table point (characterization fails otherwise, naming
cell, corner, node, cycle and inputs) and per corner in the tests.

Both rails do **not** return to 0 V in recovery/idle at transistor level: the pfet_01v8
bulks sit on DC VPWR (template choice), so the rail that was high follows PC down only until
its latch pfet turns off, about |Vtp| with body effect. This residual is measured per cell and
corner (Liberty header, datasheet) and the tests assert only the stated bound
**residual <= 0.6 VDD** (and that it is measured as non-zero), not a false "both rails low".

## Digital mapping (Verilog model)

| analog phase of the cell's PC | digital PC | Verilog outputs |
|---|---|---|
| idle (PC = 0) | 0 | both rails 0 (analog: the previous high rail at its residual) |
| evaluate, first half (PC < VDD/2) | 0 | both rails 0 |
| evaluate, second half | 1 (posedge at PC = VDD/2) | after the rise delay: Y = f(inputs), Y_N = ~Y |
| hold (PC = VDD) | 1 | Y, Y_N valid (analog: the stated swing) |
| recover, first half | 1 | valid |
| recover, second half (PC < VDD/2) | 0 (negedge) | after the fall delay: both 0 |

So PC is a clock-like signal, 1 while the analog PC is above VDD/2. The inputs are sampled
on the PC rising edge; they come from the previous phase, which is in hold then. An input pair
that is not 1/0 or 0/1 gives x on both output rails. Specify delays are the tt reference
point; `$setuphold` limits come from the tt Liberty at 25 ns. The phase-by-phase comparison
(`tests/test_views.py`) samples the cell at the end of evaluate (analog > VDD/2 <=> 1), in
mid-hold (stated swing), at the end of recovery and in mid-idle (digital 0 and analog at most
the stated residual bound).

## Liberty conventions

Units ns, pF, V, uA, kohm, pW (leakage); internal power in pJ, the unit a Liberty reader
derives from capacitive_load_unit x voltage_unit^2 (pF x V^2). Before issue 32 the tables
held fJ under these units, so OpenSTA read every energy 1000x too large. Thresholds 50 % for delay,
10/90 % for slews with `slew_derate_from_library : 0.8`, so a table index equals the
0-to-VDD ramp time T of the power-clock and output transitions are stored as (10-90 %)/0.8.
PC is `clock : true`; each output rail has one `rising_edge` arc from PC (cell_rise,
rise_transition over T x C_L) and an `internal_power` group (below). Data inputs have `setup_rising`/`hold_rising` to PC (1-D over T) and their
capacitance. pg_pins VPWR (primary_power), VGND (primary_ground), VPB (nwell), VNB (pwell).
Output falls (recovery) are not arcs: they follow PC's falling edge and end at the residual.

## Energy in a power report

A power report (OpenSTA's `report_power`) sums, per instance, internal power (each pin's
tables times that pin's transition density), switching power (1/2 C V^2 per transition of
each output net, C = the net's load) and leakage. Two things make a PFAL cell differ from a
static one, and the tables are written so that the report's sum is right anyway:

* **The output load.** A PFAL rail pulses, rising in evaluate and falling in recovery, in
  every cycle in which it is 1, so the two rails of a dual-rail output make two transitions
  per cycle together whatever the data, and the switching term books C V^2 per output pair
  per cycle. A PFAL net does not dissipate that: its charge goes back to the power-clock in
  recovery, and what the load really costs is already in the simulated energy E. So the
  output tables hold the rest, as rise_power and fall_power alike (`internal_energy`):

      output table(T, C) = (E(T, C) / n_out - C V^2 - P_leak 4 T / n_out) / 2

  with E the mean energy per cycle drawn from the cell's PC and VPWR sources with a
  capacitor C on each rail, n_out the dual-rail outputs and P_leak the cell's leakage, which
  the report adds over the whole cycle. The entries are negative where the load's returned
  energy exceeds the cell's own loss (C V^2 = 32 fJ at 10 fF, tt, against E = 6 to 13 fJ):
  read the internal column of a report only together with the switching one.
* **The input.** A PFAL input is not a capacitor: while the cell evaluates, its input
  devices couple the driver's rail up while the driver holds, and that charge goes back into
  the driver's power-clock, so a cell driving PFAL inputs draws less from its own supplies
  than the same cell driving the same capacitance (a buf_1 driving a buf_1 input: about
  1.5 fJ per cycle at tt, 25 ns, against 2.1 fJ with its 0.9 fF as a capacitor). The
  characterization measures the energy into each input pair from its driver (`v * i` over
  the cycle, the `input_energy` data; about -1.2 fJ per cycle for a buf_1 input at tt,
  25 ns) and the Liberty books it on the input pins, shared by the pair's two transitions
  (1-D over the ramp, at the reference load; `input_tables`).

So each instance's internal + switching + leakage is the energy into it through all its pins
per cycle (supplies and inputs, less what its outputs deliver): what it dissipates. The
sum over a netlist is what its supplies deliver. Per instance, the supplies alone differ by
the energy returned through its outputs: a report is right for the whole and for each cell's
dissipation, not for the current of each cell's own power-clock.

**Activity.** Set it with `set_power_activity -global -density <1/period> -duty 0.5`:
one transition per rail per cycle, exact for every dual-rail pair whatever the data.
OpenSTA 3.1 drops `-pins` activities on PFAL outputs (they are reached only through the
rising_edge arc from PC, which its activity search does not cross), and without an
activity it reports no internal or switching power for a PFAL instance at all (a test
asserts both, so a newer OpenSTA that changes this is noticed). In a block that mixes static
cells, their activity must be set apart. `tests/test_power.py` runs OpenSTA this way on a
small netlist of library cells against a transistor-level bench of its own.

**Inputs from ideal sources.** The energy assumes the inputs are driven by library cells,
as in the bench (a buf_1 per input pair) and in any block: a driver's rail that was high
returns only to its residual, and the cell evaluates from there. Driven by ideal sources
whose rails return fully to 0 V a cell draws more; the ideal-input copy of the
characterization measures it, and the Liberty header and the datasheet give the ratio.

**OpenSTA against the transistor-level chain** (`tests/test_power.py`, tt, T = 25 ns; fJ per
cycle, OpenSTA internal + switching + leakage x 4 T against the bench's energy into each
instance through all its pins; the chain's u0/u4 are driven by ideal sources and not
compared). Before, every instance read about 1,300 to 1,800 x its energy (fJ read as pJ,
and rise_power = E with fall_power = 0, which OpenSTA averages):

| Liberty | u1 inv_1 | u5 buf_1 | u2 xor2_1 | u3 buf_1 (10 fF) |
|---|---|---|---|---|
| before (2ca5c91) | 2968 vs 1.614 | 3118 vs 1.817 | 5747 vs 3.170 | 5924 vs 4.510 |
| after | 1.646 vs 1.614 (1.020) | 1.814 vs 1.817 (0.998) | 2.968 vs 3.170 (0.936) | 4.346 vs 4.510 (0.964) |

The instances' supplies alone give 1.436, 1.229, 4.837 and 5.292 fJ: the difference is the
energy each one's outputs get back from the PFAL inputs they drive.

## Before and after issue 32

From `scripts/issue32_diff.py 2ca5c91 <table>` (the committed characterization before and after).

**Leakage** (pW; before: VPWR at t = 0 of the transient, all power-clocks at 0, default gmin; after: the most leaking DC state at a settled gmin, always a hold state; the last column is the idle state after, in fW):

| cell | tt before pW | after pW | ss before pW | after pW | sf before pW | after pW | fs before pW | after pW | ff before pW | after pW | idle after, tt (fW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| trapeza_iecrl__buf_1 | 12.53 | 381.2 | 15.72 | 2237.0 | 12.45 | 38.7 | 12.08 | 2375.0 | 14.57 | 79.6 | 2.90 |
| trapeza_iecrl__xor2_1 | 12.49 | 382.1 | 15.88 | 2246.9 | 12.51 | 39.7 | 12.05 | 2382.8 | 14.56 | 79.7 | 2.83 |
| trapeza_pfal__and2_1 | 12.49 | 383.0 | 15.78 | 2257.9 | 12.47 | 40.1 | 12.08 | 2389.4 | 14.55 | 79.8 | 2.89 |
| trapeza_pfal__buf_1 | 12.53 | 381.8 | 15.72 | 2245.8 | 12.45 | 38.8 | 12.08 | 2381.5 | 14.57 | 79.7 | 2.90 |
| trapeza_pfal__buf_2 | 12.59 | 596.9 | 18.46 | 2968.9 | 12.48 | 87.0 | 12.91 | 2883.1 | 14.61 | 164.5 | 4.06 |
| trapeza_pfal__inv_1 | 12.53 | 381.8 | 15.72 | 2245.8 | 12.45 | 38.8 | 12.08 | 2381.5 | 14.57 | 79.7 | 2.90 |
| trapeza_pfal__inv_2 | 12.59 | 596.9 | 18.46 | 2968.9 | 12.48 | 87.0 | 12.91 | 2883.1 | 14.61 | 164.5 | 4.06 |
| trapeza_pfal__mux2_1 | 12.49 | 383.9 | 15.88 | 2240.6 | 12.51 | 39.9 | 12.06 | 2368.8 | 14.56 | 79.9 | 2.83 |
| trapeza_pfal__mux2_2 | 12.60 | 384.7 | 16.07 | 2257.8 | 12.53 | 41.8 | 12.91 | 2369.0 | 14.62 | 80.0 | 2.83 |
| trapeza_pfal__nand2_1 | 12.49 | 380.3 | 15.78 | 2257.8 | 12.47 | 40.1 | 12.08 | 2389.3 | 14.55 | 79.8 | 2.89 |
| trapeza_pfal__nor2_1 | 12.56 | 383.0 | 15.87 | 2257.9 | 12.44 | 40.1 | 12.38 | 2389.4 | 14.58 | 79.8 | 2.89 |
| trapeza_pfal__or2_1 | 12.56 | 380.3 | 15.87 | 2257.8 | 12.44 | 40.1 | 12.38 | 2389.3 | 14.58 | 79.8 | 2.89 |
| trapeza_pfal__rbuf0_1 | 12.80 | 383.1 | 15.96 | 2258.1 | 12.96 | 41.3 | 12.32 | 2387.9 | 15.11 | 79.8 | 2.85 |
| trapeza_pfal__rbuf1_1 | 12.85 | 383.1 | 15.97 | 2258.1 | 12.96 | 41.3 | 12.45 | 2387.9 | 15.14 | 79.8 | 2.89 |
| trapeza_pfal__wdrv_4 | 12.59 | 597.0 | 18.46 | 2969.3 | 12.48 | 87.2 | 12.92 | 2883.1 | 14.61 | 164.5 | 4.06 |
| trapeza_pfal__xnor2_1 | 12.49 | 383.9 | 15.88 | 2240.7 | 12.51 | 39.9 | 12.05 | 2368.8 | 14.56 | 79.9 | 2.83 |
| trapeza_pfal__xor2_1 | 12.49 | 383.9 | 15.88 | 2240.7 | 12.51 | 39.9 | 12.05 | 2368.8 | 14.56 | 79.9 | 2.83 |

**Energy per cycle** at tt, 25 ns, 10 fF (before: one cycle per input combination; after: the mean over every history, its spread, and the ratio with ideal inputs returning fully to 0 V):

| cell (tt, 25 ns, 10 fF) | E before fJ | E after fJ (mean) | histories min..max fJ | ideal inputs / cells, 25 ns | largest ratio over ramps and corners |
|---|---|---|---|---|---|
| trapeza_iecrl__buf_1 | 11.35 | 6.88 | 2.38..10.95 | 0.99 | 1.00 (sf, 250ns) |
| trapeza_iecrl__xor2_1 | 9.08 | 8.67 | 2.84..13.43 | 1.01 | 1.01 (ff, 250ns) |
| trapeza_pfal__and2_1 | 6.47 | 6.41 | 4.68..9.11 | 1.09 | 1.80 (sf, 100ns) |
| trapeza_pfal__buf_1 | 5.89 | 5.55 | 4.11..6.96 | 1.12 | 3.15 (sf, 250ns) |
| trapeza_pfal__buf_2 | 8.17 | 7.30 | 4.57..10.03 | 1.12 | 2.54 (sf, 50ns) |
| trapeza_pfal__inv_1 | 5.89 | 5.55 | 4.14..6.98 | 1.12 | 3.15 (sf, 250ns) |
| trapeza_pfal__inv_2 | 8.17 | 7.30 | 4.57..10.05 | 1.12 | 2.54 (sf, 50ns) |
| trapeza_pfal__mux2_1 | 8.77 | 8.78 | 6.32..11.81 | 1.10 | 1.59 (sf, 5ns) |
| trapeza_pfal__mux2_2 | 12.62 | 12.73 | 9.17..17.24 | 1.15 | 1.60 (sf, 5ns) |
| trapeza_pfal__nand2_1 | 6.46 | 6.41 | 4.65..9.06 | 1.09 | 1.80 (sf, 100ns) |
| trapeza_pfal__nor2_1 | 6.43 | 6.40 | 4.92..8.43 | 1.09 | 1.79 (sf, 100ns) |
| trapeza_pfal__or2_1 | 6.42 | 6.40 | 4.95..8.39 | 1.09 | 1.80 (sf, 100ns) |
| trapeza_pfal__rbuf0_1 | 6.33 | 6.79 | 5.36..8.88 | 1.07 | 1.56 (sf, 100ns) |
| trapeza_pfal__rbuf1_1 | 6.47 | 6.74 | 5.49..8.28 | 1.07 | 1.57 (sf, 100ns) |
| trapeza_pfal__wdrv_4 | 8.89 | 7.83 | 4.87..10.80 | 1.11 | 2.54 (sf, 50ns) |
| trapeza_pfal__xnor2_1 | 8.84 | 8.96 | 6.65..11.89 | 1.09 | 1.42 (sf, 5ns) |
| trapeza_pfal__xor2_1 | 8.84 | 8.96 | 6.62..11.92 | 1.09 | 1.42 (sf, 5ns) |

**Input histories**: the largest ratio, new over old, over every cell_rise and rise_transition entry of each cell, per corner (the worst history the old sequence missed; rbuf0_1's Y_N at ss is the case of `tests/test_histories.py`):

| cell | tt: max new/old | ss: max new/old | sf: max new/old | fs: max new/old | ff: max new/old |
|---|---|---|---|---|---|
| trapeza_iecrl__buf_1 | 2.35 (rise_transition Y_N 25 ns 20 fF) | 2.42 (rise_transition Y_N 25 ns 20 fF) | 2.70 (rise_transition Y_N 25 ns 20 fF) | 2.08 (rise_transition Y_N 25 ns 20 fF) | 2.25 (rise_transition Y_N 25 ns 20 fF) |
| trapeza_iecrl__xor2_1 | 1.03 (cell_rise Y_N 100 ns 1 fF) | 1.08 (cell_rise Y_N 100 ns 1 fF) | 1.02 (cell_rise Y_N 250 ns 1 fF) | 1.04 (cell_rise Y_N 25 ns 1 fF) | 1.11 (cell_rise Y_N 250 ns 2 fF) |
| trapeza_pfal__and2_1 | 1.66 (cell_rise Y_N 25 ns 20 fF) | 1.94 (cell_rise Y_N 50 ns 1 fF) | 1.01 (cell_rise Y_N 25 ns 20 fF) | 2.13 (cell_rise Y_N 50 ns 1 fF) | 1.05 (cell_rise Y_N 25 ns 20 fF) |
| trapeza_pfal__buf_1 | 1.03 (cell_rise Y_N 25 ns 2 fF) | 1.05 (cell_rise Y_N 100 ns 1 fF) | 1.00 (cell_rise Y 25 ns 20 fF) | 1.13 (cell_rise Y_N 100 ns 1 fF) | 1.00 (cell_rise Y 25 ns 10 fF) |
| trapeza_pfal__buf_2 | 1.01 (cell_rise Y_N 25 ns 5 fF) | 1.03 (cell_rise Y_N 50 ns 5 fF) | 1.00 (cell_rise Y_N 25 ns 20 fF) | 1.05 (cell_rise Y_N 50 ns 5 fF) | 1.01 (cell_rise Y_N 25 ns 20 fF) |
| trapeza_pfal__inv_1 | 1.03 (cell_rise Y 25 ns 2 fF) | 1.05 (cell_rise Y 100 ns 1 fF) | 1.00 (cell_rise Y_N 25 ns 20 fF) | 1.13 (cell_rise Y 100 ns 1 fF) | 1.00 (cell_rise Y_N 25 ns 10 fF) |
| trapeza_pfal__inv_2 | 1.01 (cell_rise Y 25 ns 5 fF) | 1.03 (cell_rise Y 50 ns 5 fF) | 1.00 (cell_rise Y 25 ns 20 fF) | 1.05 (cell_rise Y 50 ns 5 fF) | 1.01 (cell_rise Y 25 ns 20 fF) |
| trapeza_pfal__mux2_1 | 1.00 (cell_rise Y 25 ns 2 fF) | 1.02 (cell_rise Y_N 25 ns 1 fF) | 1.01 (cell_rise Y 25 ns 20 fF) | 1.03 (cell_rise Y 100 ns 2 fF) | 1.00 (cell_rise Y 25 ns 20 fF) |
| trapeza_pfal__mux2_2 | 1.00 (cell_rise Y_N 25 ns 10 fF) | 1.02 (cell_rise Y_N 25 ns 1 fF) | 1.01 (cell_rise Y 25 ns 20 fF) | 1.02 (cell_rise Y_N 25 ns 2 fF) | 1.00 (cell_rise Y_N 25 ns 5 fF) |
| trapeza_pfal__nand2_1 | 1.66 (cell_rise Y 25 ns 20 fF) | 1.95 (cell_rise Y 50 ns 1 fF) | 1.01 (cell_rise Y 25 ns 20 fF) | 2.14 (cell_rise Y 50 ns 1 fF) | 1.05 (cell_rise Y 25 ns 20 fF) |
| trapeza_pfal__nor2_1 | 1.08 (cell_rise Y 25 ns 10 fF) | 1.05 (cell_rise Y 100 ns 1 fF) | 1.00 (cell_rise Y_N 25 ns 10 fF) | 1.07 (cell_rise Y 100 ns 1 fF) | 1.02 (cell_rise Y 25 ns 20 fF) |
| trapeza_pfal__or2_1 | 1.08 (cell_rise Y_N 25 ns 10 fF) | 1.05 (cell_rise Y_N 100 ns 1 fF) | 1.00 (cell_rise Y 25 ns 10 fF) | 1.07 (cell_rise Y_N 100 ns 1 fF) | 1.02 (cell_rise Y_N 25 ns 20 fF) |
| trapeza_pfal__rbuf0_1 | 1.66 (cell_rise Y_N 25 ns 20 fF) | 3.46 (cell_rise Y_N 25 ns 10 fF) | 1.01 (cell_rise Y_N 25 ns 20 fF) | 6.23 (cell_rise Y_N 25 ns 5 fF) | 1.06 (cell_rise Y 25 ns 20 fF) |
| trapeza_pfal__rbuf1_1 | 1.67 (cell_rise Y 25 ns 20 fF) | 3.43 (cell_rise Y 25 ns 10 fF) | 1.01 (cell_rise Y 25 ns 20 fF) | 6.20 (cell_rise Y 25 ns 2 fF) | 1.05 (cell_rise Y_N 25 ns 20 fF) |
| trapeza_pfal__wdrv_4 | 1.02 (cell_rise Y_N 25 ns 10 fF) | 1.03 (cell_rise Y_N 50 ns 5 fF) | 1.00 (cell_rise Y_N 25 ns 20 fF) | 1.06 (cell_rise Y_N 25 ns 1 fF) | 1.00 (cell_rise Y_N 25 ns 20 fF) |
| trapeza_pfal__xnor2_1 | 1.03 (cell_rise Y_N 25 ns 2 fF) | 1.07 (cell_rise Y_N 25 ns 1 fF) | 1.02 (cell_rise Y 25 ns 20 fF) | 1.07 (cell_rise Y_N 100 ns 2 fF) | 1.01 (cell_rise Y 25 ns 20 fF) |
| trapeza_pfal__xor2_1 | 1.03 (cell_rise Y 25 ns 2 fF) | 1.07 (cell_rise Y 25 ns 1 fF) | 1.02 (cell_rise Y_N 25 ns 20 fF) | 1.07 (cell_rise Y 100 ns 2 fF) | 1.01 (cell_rise Y_N 25 ns 20 fF) |
