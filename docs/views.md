# Cell views: Liberty, Verilog, LEF, datasheets (issue 4)

`make views` (= `trapeza views --out build -j $(JOBS)`) rebuilds every cell, characterizes
every registry cell with `kind == "logic"` at the corners in `charact.CORNERS`
(tt_025C_1v80, ss_100C_1v60, sf_025C_1v80, fs_025C_1v80, ff_n40C_1v95) on its Magic-extracted R+C
netlist (each capacitance counted once, checked net by net against the C-only extraction:
docs/extraction.md), and writes, only if every (cell, corner) passes:

| file | content |
|---|---|
| `views/trapeza_pfal/lib/trapeza_pfal__<corner>.lib` | Liberty per corner: tt_025C_1v80, ss_100C_1v60, sf_025C_1v80, fs_025C_1v80, ff_n40C_1v95 |
| `views/trapeza_pfal/verilog/trapeza_pfal.v` | Verilog model per cell with specify block |
| `views/trapeza_pfal/trapeza_pfal.lef` | merged LEF: the site plus every cell's MACRO as Magic wrote it |
| `views/trapeza_pfal/char/<corner>.json` | the measured data the Liberty is written from, with the SHA-256 of each R+C netlist |
| `build/trapeza_pfal/datasheets/<cell>/` | datasheet: `<cell>.md`, `layout.png`, `energy.png` |

Nothing is hand-edited; a new cell in the registry gets all of this from `make views`.
CI (`tests/test_views.py`) checks that the committed files equal the regenerated ones
(LEF rebuilt with Magic, netlist hashes equal, Liberty and Verilog rewritten from the data),
re-simulates one arc per cell within 10 % of its table (and catches a copy with that delay
halved), and runs the functional/swing proof plus the Verilog-vs-ngspice comparison per cell
and corner. The full characterization is not part of `make test` (about 10 min on 8 cores
for 16 cells; `scripts/bench_char.py` measures it).

## Bench (benches/pfal_char.spice.tmpl, src/trapeza/charact.py)

Four-phase trapezoidal PWL power-clocks, each phase evaluate / hold / recover / idle of one
ramp time T (period 4T); phase p evaluates at (p + 4m) T. Ideal dual-rail sources on phase 1
feed a driver stage (`trapeza_pfal__buf_1`, extracted) on phase 2, which feeds the cell on
phase 3; both rails of each output carry C_L. Models: the kit's `combined/continuous` pieces.
One cycle per input combination, plus a warm-up cycle. Two ngspice sessions per (cell,
corner), each sweeping T with `alterparam`/`reset`:

* load copies C_L = 1, 2, 5, 10, 20 fF (each with its own PC and VPWR source) over
  T = 2.5, 5, 10, 25, 50, 100, 250 ns;
* skew copies at 10 fF, data sources and drivers shifted by s T, s in
  {-0.75, -0.5, -0.25, 0, 0.5, 0.75, 1, 1.25}, over the table ramps.

Tables (Liberty index_1) use T = 25, 50, 100, 250 ns; T = 2.5, 5, 10 ns are swept and their
pass/fail per load is reported in the Liberty header and the datasheet, not hidden: e.g. the
buffer fails at ss_100C_1v60 for T = 2.5 ns (wrong value) and at 5 ns with 20 fF (swing), and
50 fF misses the swing at ss even at 25 ns, which is why the load index stops at 20 fF.
The reference point of checks and datasheets is T = 25 ns, C_L = 10 fF.

Measured quantities (definitions in the `charact.py` docstring): delay (rising rail at VDD/2
after PC at VDD/2), 10-90 % transition, energy per cycle (PC + VPWR sources over 4T), input
and PC pin capacitance (charge / voltage), leakage (VPWR at t = 0, all phases 0), setup/hold
(latest/earliest passing skew, resolution T/4), hold-window swing, idle residual.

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

Units ns, pF, V, uA, kohm, nW; energies in fJ (V x uA x ns). Thresholds 50 % for delay,
10/90 % for slews with `slew_derate_from_library : 0.8`, so a table index equals the
0-to-VDD ramp time T of the power-clock and output transitions are stored as (10-90 %)/0.8.
PC is `clock : true`; each output rail has one `rising_edge` arc from PC (cell_rise,
rise_transition over T x C_L) and `internal_power` whose `rise_power` is the energy of one
whole cycle (divided among the outputs), since exactly one rail of a dual-rail output rises
per cycle. Data inputs have `setup_rising`/`hold_rising` to PC (1-D over T) and their
capacitance. pg_pins VPWR (primary_power), VGND (primary_ground), VPB (nwell), VNB (pwell).
Output falls (recovery) are not arcs: they follow PC's falling edge and end at the residual.
