# The trapeza block: every row cell, placed and routed (issue 7)

`make block` (or `trapeza block --build build --out build/block`) takes the cells that
`trapeza cells` built and proves they work in a routed block:

1. **Netlist** (`src/trapeza/designs/block.py`, `gen_netlist`): generated from the registry
   `CELLS`, so a new cell is picked up without code changes. A four-phase pipeline:
   - `drv_*`: every cell of kind `driver` (static inputs `d_*`), on PC3;
   - stages `s0_*` .. `s3_*`: the cells of kind `logic`, in registry order, go to stage
     k mod 4, so each appears once and each phase is used (a stage left empty gets a copy
     of an earlier gate); stage *s* is on phase PC*s*. Stage 0 reads the drivers' pairs and primary dual-rail inputs
     `in<i>`/`in<i>_n`; stage *s* reads stage *s-1*'s (Y, Y_N) pairs round-robin
     (odd-numbered inputs take the pair swapped, Y_N as X and Y as X_N);
   - `rst_*`: every cell of kind `restorer`, on PC0 if it has a PC pin, reading stage 3;
   - one instance of each `template` cell (tap, decap, fills).
   Pins follow the dual-rail convention: inputs X and X_N, outputs Y and Y_N, PC, VPWR,
   VGND, VPB (tied to VPWR), VNB (tied to VGND). A cell whose LEF breaks it is reported
   with its name and the pins in question, and the flow stops.
2. **SDC** (`gen_sdc`): PC0..PC3 are four clocks of one period a quarter period apart;
   every value comes from the timing spec `src/trapeza/tech/timing.toml`
   ([below](#timing-sign-off-the-spec-parasitics-sta)).
3. **OpenROAD** (`src/trapeza/tools/flow/block.tcl`): the sky130 tech LEF, our
   `trapeza_pfal.site.lef` (SITE `trapeza_site` 0.46 x 5.44) and the cell LEFs that Magic
   wrote; `initialize_floorplan` on `trapeza_site` (odd rows MX); the phase and rail grid
   (below); `tapcell` with `trapeza_pfal__tap_1` (checkerboard, `-distance 7`, and the flow
   checks every cell edge lies <= 15 um from a tap in its row); pins on the top/bottom
   edges; global and detailed placement; `filler_placement` with decap_4, fill_4/2/1;
   then one via1 per PC pin; global and detailed route on met1-met4. The script exits
   non-zero (`TRAPEZA_FAIL ...`) on a placement error, a tap gap, a PC riser that does not
   cross its stripe, or any detailed-route violation.
4. **Merged GDS**: Magic loads the full cell layouts (`build/.../<cell>.mag`) and reads
   the routed DEF over them (`def read`), so every abstract is replaced by the cell's
   layout; it writes `trapeza_block.mag` and `.gds`. Magic `drc(full)` and the kit's
   `sky130A_mr.drc` (feol, beol, offgrid) run on it.
5. **LVS**: Magic extracts the merged block (`ext2spice lvs`); the reference is OpenROAD's
   routed Verilog (`write_verilog -include_pwr_gnd`, so taps and fills are in it)
   converted to SPICE (`verilog_to_spice`) together with every cell's CDL (written from
   the circuit description, not the layout). netgen must report `Circuits match uniquely`
   with no property errors. Cells without devices (tap, fill) are left out of the
   reference: Magic's extraction drops them, and their ties show as the merged VPWR/VGND.
6. **The KLayout merge** (issue 15): the same routed DEF merged a second time, the way
   OpenROAD-flow-scripts merges it (KLayout, from the DEF and the cells' GDS), into
   `build/block/klayout/`, with the same checks: Magic `drc(full)` and the kit deck on its
   GDS, and LVS against the same reference. See [below](#the-klayout-merge-as-orfs-merges).
7. **Parasitics and STA**: OpenRCX extracts the routed block once per RC corner the
   committed Liberty corners use, and OpenSTA times each Liberty corner
   (`views/trapeza_pfal/lib/*.lib`, issue 4) with the SPEF of the RC corner the spec pairs it
   with, the SDC, derates and limits ([below](#timing-sign-off-the-spec-parasitics-sta)).

`build/block/report.json` holds the numbers: instances per cell, rows, die and core, cell
area, phase vias, worst tap distance, route DRC, Magic and KLayout DRC counts by rule,
LVS result, the same for the KLayout merge under `"klayout_merge"` (`magic_drc`,
`klayout_drc`, their rules and first 50 locations, `lvs`, `pin_only`), STA per corner
(`"sta"`: the Liberty, RC corner and SPEF it read, WNS, worst hold slack, violations of each
limit, the worst use of each limit, drivers without parasitics), the spec check's
differences (`"timing_spec_diffs"`), and the time of each step. `trapeza block` ends with
one line per merge (Magic DRC, KLayout DRC, LVS) and one per STA corner, and exits non-zero
if either merge has a DRC error or no LVS match, or any corner has a negative slack, a
limit violation, a signal net without parasitics, or the spec check a difference.

## The KLayout merge, as ORFS merges

Magic's `def read` is not the only way a block gets its GDS: OpenROAD-flow-scripts (ORFS)
has KLayout read the DEF and put each cell's GDS under the instances. Cells that abut
cleanly only when Magic writes the assembled GDS would fail there (before the cell
changes of issue 15, nsdm.1/psdm.1 between abutting cells); so the block is merged that
way too (`block.klayout_merge`, `src/trapeza/tools/orfs.py`), by ORFS's own scripts, run where they lie under `$FLOW_HOME`
(nothing of ORFS is copied into the repository):

1. `$FLOW_HOME/util/generate_klayout_tech.py` (ORFS's Makefile target `do-klayout`) fills
   `$FLOW_HOME/platforms/sky130hd/sky130hd.lyt` with the LEFs OpenROAD read: the kit's
   `sky130_fd_sc_hd__nom.tlef`, `trapeza_pfal.site.lef` and the flow's cell LEFs
   (`build/block/lef/`, Magic's LEF plus the cells' cuts as OBS), into
   `build/block/klayout/klayout.lyt`. `--reference-dir` is the DEF's folder
   (`build/block/`): KLayout resolves the .lyt's LEF paths from the DEF it reads.
2. `klayout -zz ... -r $FLOW_HOME/util/def2stream.py` (target `do-gds-merged`) with
   `in_def=build/block/trapeza_block.def`, `in_files` = every cell's
   `build/trapeza_pfal/cells/<cell>/<cell>.gds`, no seal ring and no layer map (sky130hd
   sets neither) writes `build/block/klayout/trapeza_block.klayout.gds`. A DEF cell with
   no GDS or an orphan cell (def2stream's `[ERROR]` lines), and a macro or via that the
   DEF reader did not find in the LEFs (only a warning in KLayout: the macro becomes an
   empty dummy cell and the via is dropped, and def2stream still exits 0), stop the flow
   with one line naming them.

On that GDS: the kit deck (`sky130A_mr.drc`, feol, beol, offgrid) and Magic `drc(full)`
with the GDS read into Magic (`gds read`, then the same DRC script as everywhere), both
must be 0; Magic extracts the GDS read the same way (`ext2spice lvs`) and netgen compares
it with the same reference as the Magic merge (routed Verilog + cells' CDL): `Circuits
match uniquely`, no property errors. Magic reads the GDS in `build/block/klayout/`, its
own folder, with no cell path added, so every cell comes from the KLayout GDS and not from
the Magic merge's `.mag` or `ext/`.

Today both merges give Magic DRC 0, KLayout DRC 0 and LVS match, and an XOR of the two
GDS, layer by layer (checked by hand, not a test), differs in one place only
(`pin_only` in the report): KLayout's DEF reader
writes a DEF PIN on the pin purpose only (`sky130hd.lyt`: datatype 16), where Magic's
`def read` draws it as metal. The router's wire to each of the 17 met2 I/O pins on the
top edge stops 0.34 um short of the die edge (y = 54.06 of 54.40 um), so in the KLayout
merge that last 0.34 um is pin (69/16) without metal (69/20). The kit deck reads only
datatype 20 and Magic reads 16 and 20 as metal; no rule needs the pins copied to 20 (the
wire overlaps each pin), so they are not. On the mask these pins end where the wire ends,
0.34 um inside the die, while the block's abstract would show them reaching its edge.

## The phase and rail grid (`src/trapeza/tools/flow/phase_grid.tcl`)

The power-clocks are **special nets** (`setSpecial`, USE CLOCK), so the router never
routes them; the grid draws them as special wires with odb:

- **Stripes**: per row, four met2 stripes of nets PC0..PC3, 0.28 um wide, at the template
  heights 0.85, 1.53, 2.21, 2.89 um above the row's bottom edge for R0 rows, and mirrored
  (5.44 - y) in MX rows; from the core's left edge to the phase's strap on the right.
- **Vias**: for each instance with a PC pin, the riser is the tallest met1 rect of its PC
  pin in the LEF (docs/template.md); its x is mirrored for MY/R180 instances. The flow
  reads the net on the instance's PC pin (from the Verilog), finds that phase's stripe in
  the instance's row, checks the riser crosses it with room for the via pad, and drops
  **one** `M1M2_PR_R` (met1 0.26 x 0.32, exactly the riser width; met2 0.32 x 0.26, inside
  the 0.28 stripe). No via goes to the other three stripes: the riser only crosses them.
- **Phase straps**: right of the core, one vertical met3 strap (0.6 um) per phase at
  1.5 + 1.2 k um past the core, joined to that phase's stripe in every row by an
  `M2M3_PR_R`. Stripe k ends on strap k; straps of other phases cross it on met3. The block
  pins PC0..PC3 are these straps.
- **Rails**: met1, 0.48 um, on every row edge (VGND at R0 bottoms, VPWR at MX bottoms),
  over the cells' own rails; they run left past the core to a met1 VGND strap (1 um, at
  core - 5.0 um) and a met2 VPWR strap (at core - 2.8 um, via1 at each VPWR rail). VGND
  rails pass under the met2 VPWR strap; VPWR rails stop before the VGND strap. The block
  pins VPWR and VGND are these straps. The wells reach the rails through the tap cells.

What the router is left with: met1 between the rails and the cells' own met1 (PC
risers/bars, pin straps), met2 above the stripe band (y > 3.03 um in an R0 row: the
stripes take 0.71-3.03 um, where a met2 wire of 0.14 cannot pass between two stripes
0.40 um apart), met3 and met4. The cell LEF test checks that no cell shape on met2 comes
within the met2 spacing of a stripe and no cell uses met3 or above.

## Cell LEF against GDS (`src/trapeza/tools/lefpins.py`)

For every cell (`tests/test_block.py`): each LEF pin rect on li1/met1/met2/nwell lies on
the drawn layer in the cell's GDS; each GDS pin label lies inside the LEF pin of that name
(a second label on the same net, such as the tap's VPB on its VPWR nwell, is an alias
and must lie on that pin); each GDS pin shape lies inside the LEF pin whose label it
carries; each logic cell's PC riser crosses all four stripes. A LEF pin moved 0.3 um off
its shape is caught.

## Tests and CI

`tests/test_block.py` (markers `openroad`, `magic`, `klayout`, `netgen`): the netlist
uses every registry cell on its phase, the SDC's four clocks, the Verilog-to-SPICE
conversion, the LEF/GDS agreement per cell and its damaged copy, and the block: route
DRC 0, Magic and KLayout DRC 0 and LVS match for both merges (Magic's and the KLayout
merge), one via per PC pin on the right stripe. A damaged copy of the routed DEF, with
one PC via1 moved to the next phase's stripe, must fail LVS in both merges, and a KLayout
merge with one cell's GDS left out must stop naming that cell. The test prints the
block's wall time and the time of each step.

## Rail contacts (fixed)

Rows share their rails (odd rows MX), so the cells of two rows meet at every rail. Every
cell that contacts a rail draws an li1 strip along it (y = -0.085 .. 0.085, the cell's full
width) with an mcon at every site centre (x = 0.23 + 0.46 k); its own li1 stubs end on the
strip. Sites mirror onto sites, so the contacts of two rows coincide and merge. Fill cells
have no contacts (only rails). Before this, contacts off the site grid gave 58 Magic and 62
KLayout errors on the merged block; now both are 0 and the test asserts it.

## Timing sign-off: the spec, parasitics, STA

**The spec** (issue 16): `src/trapeza/tech/timing.toml`, read by `trapeza.tech.timing.load()`
(package data; a missing, unknown or ill-typed value is one error naming its key), holds
every value the block's timing is signed off with, each with where it comes from. It names
no cell, port or flow, so a second flow (the static CMOS reference of issue 21) reads the
same file.

| value | spec | from |
|---|---|---|
| clock period | 100 ns | 4 x `library.charact.REF_RAMP` (evaluate, hold, recover, idle) |
| clock transition | 25 ns | the PC ramp `REF_RAMP`, the Liberty's reference point |
| input delay | 6 ns | >= the largest cell_rise at the reference ramp in any committed Liberty (5.71 ns, ss) |
| output delay | 6.5 ns | >= the largest setup at the reference ramp in any committed Liberty (6.21 ns, ff) |
| derate early / late | 0.95 / 1.05 | on-chip variation on every cell and net delay (chosen, not measured) |
| max transition | 250 ns | the largest ramp index (`TABLE_RAMPS`): STA never extrapolates |
| max capacitance | 0.02 pF | the largest load index (`TABLE_LOADS`), each output's max_capacitance |
| max fanout | 5 | floor(0.02 pF / the largest data-pin capacitance, 3.96 fF: mux2_1 S_N at ff) |
| RC corners | min, nom, max | the kit's `libs.tech/openlane/rules.openrcx.sky130A.{min,nom,max}.calibre` |
| pairs | tt, sf, fs -> nom; ss -> max; ff -> min | slow devices with the most wire R and C, fast with the least; the skewed corners vary the FETs, not the wires |

The calibre-fitted OpenRCX rules are the ones the kit's own OpenLane config picks when they
exist; the `.spef_extractor` ones give about half the capacitance. The Liberty files carry
`default_fanout_load : 1.0` (as the kit's sky130_fd_sc_hd does): OpenSTA counts an input
with no fanout_load as 0, so without it no max_fanout could be broken.

**The flow.** `gen_sdc` writes the SDC from the spec: `set_units -time ns -capacitance pF`
(OpenSTA warns if a Liberty has other units), the four clocks, `set_clock_transition`,
`set_input_delay` on the primary inputs (from PC3, the phase before stage 0) and
`set_output_delay` on the outputs (to PC0), `set_timing_derate -early` and `-late`, and
`set_max_transition`, `set_max_capacitance`, `set_max_fanout` on the design. After the
merges, `sta_plan` writes one OpenRCX script per RC corner in use (`rcx_<rc>.tcl`: `read_db`,
`define_process_corner -ext_model_index 0 <rc>`, `extract_parasitics -ext_model_file
<rules>`, `write_spef trapeza_block.<rc>.spef`, as ORFS's final report extracts) and one
OpenSTA script per Liberty corner (`sta_<corner>.tcl`). STA reads `trapeza_block.sta.v`,
which block.tcl writes without power pins and without the tap, fill and decap cells (as
ORFS writes its final netlist): with them VPWR and VGND would be nets of hundreds of loads.
Each corner reports WNS (setup), worst hold slack, `sta::max_{slew,capacitance,fanout}
_violation_count` and the drivers left without parasitics
(`report_parasitic_annotation`): only the special nets PC0..PC3 (ideal clocks) and VPWR,
VGND may be.

**The check** (`trapeza.tools.sdc`) is independent of the generator: it reads the SDC every
STA script read (as written, or as OpenSTA's `write_sdc` writes it back) and compares every
value with the spec: each clock's period and waveform (clock i of n rises at i/n of the
period), the clock transition of every clock, each IO delay and that its clock exists, one
early and one late derate on all delays, each limit once on the whole design, the units; a
command the spec does not cover (a false path, say) is a difference too. From the scripts in
the flow's folder it follows each Liberty corner to the SPEF its STA read and to the rule
file the OpenRCX script that wrote that SPEF used, and compares with the spec's pair. It
returns one line per difference; the flow records them and fails on any.

**Today** (every corner met, no violation, every signal net annotated; `report.json`):

| Liberty corner | RC | WNS (ns) | worst hold slack (ns) | violations slew / cap / fanout | worst slew, cap, fanout |
|---|---|---|---|---|---|
| tt_025C_1v80 | nom | 12.851 | 68.432 | 0 / 0 / 0 | 28.19 ns, 11.3 fF, 2 |
| ss_100C_1v60 | max | 13.026 | 62.722 | 0 / 0 / 0 | 28.22 ns, 11.6 fF, 2 |
| ff_n40C_1v95 | min | 12.804 | 68.404 | 0 / 0 / 0 | 28.18 ns, 10.9 fF, 2 |
| sf_025C_1v80 | nom | 15.692 | 66.893 | 0 / 0 / 0 | 28.20 ns, 11.4 fF, 2 |
| fs_025C_1v80 | nom | 12.867 | 68.753 | 0 / 0 / 0 | 28.19 ns, 11.1 fF, 2 |

WNS is set by the input paths at four corners: 25 ns from PC3 to PC0, less the 6 ns input
delay and the capturing gate's setup (6.21 ns at ff); at sf, whose setup is negative, by a
stage-to-stage path. Stage to stage (PC_s to PC_s+1) the worst slack without parasitics or
derates, and with both, is 17.42 -> 17.00 ns (tt), 16.33 -> 14.66 (ss), 17.86 -> 17.34 (ff),
16.49 -> 15.69 (sf), 16.67 -> 15.43 (fs). The worst capacitance is on the primary input
in3_n (pins and wire); the worst slew is an output's own transition at the 25 ns ramp.
OpenRCX takes about 0.5 s for the three corners and STA 0.4 s for the five.
s2a_1 and restore_1 have no Liberty yet (they are drivers, not characterized), so STA
treats them as black boxes.

**Tests**: `tests/test_timing_spec.py` (no tool): the spec's period is 4 x `REF_RAMP`, its
corners are `library.charact.CORNERS`, its limits fit the committed Liberty's largest indices and its
IO delays cover the Liberty's delays and setups; the generated SDC and the scripts `sta_plan`
writes match the spec, and so does the SDC as `write_sdc` writes it
(`tests/cases/timing/write_sdc_form.sdc`); damaged copies each fail naming what differs
(period +1 % and -1 %, one clock's period, a phase moved, derates swapped, each limit just
past its value, the clock transition and each IO delay 1 % off, an undefined clock, an extra
constraint, other units; a corner read with another RC corner's SPEF, a SPEF extracted with
the wrong rules, a corner or a SPEF missing, the spec pairing changed); bad spec input is one
line naming its key. `tests/test_block.py` asserts on the routed block that each corner read
its paired SPEF, has no violation, non-negative WNS and hold slack, and that the check
returns no difference.
