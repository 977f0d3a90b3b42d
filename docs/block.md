# The trapeza block: every row cell, placed and routed (issue 7)

`make block` (or `trapeza block --build build --out build/block`) takes the cells that
`trapeza cells` built and proves they work in a routed block:

1. **Netlist** (`src/trapeza/block.py`, `gen_netlist`): generated from the registry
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
2. **SDC** (`gen_sdc`): PC0..PC3 are four clocks of one period a quarter period apart.
3. **OpenROAD** (`src/trapeza/flow/block.tcl`): the sky130 tech LEF, our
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
7. **STA**: OpenSTA reads each Liberty file found under `views/trapeza_pfal/*.lib`
   (issue 4), the routed Verilog and the SDC, and reports timing per corner. With no
   Liberty there yet, the step is skipped with a message in the report.

`build/block/report.json` holds the numbers: instances per cell, rows, die and core, cell
area, phase vias, worst tap distance, route DRC, Magic and KLayout DRC counts by rule,
LVS result, the same for the KLayout merge under `"klayout_merge"` (`magic_drc`,
`klayout_drc`, their rules and first 50 locations, `lvs`, `pin_only`), STA, and the time
of each step. `trapeza block` ends with one line per merge (Magic DRC, KLayout DRC, LVS)
and exits non-zero if either merge has a DRC error or no LVS match.

## The KLayout merge, as ORFS merges

Magic's `def read` is not the only way a block gets its GDS: OpenROAD-flow-scripts (ORFS)
has KLayout read the DEF and put each cell's GDS under the instances. Cells that abut
cleanly only when Magic writes the assembled GDS would fail there (before the cell
changes of issue 15, nsdm.1/psdm.1 between abutting cells); so the block is merged that
way too (`block.klayout_merge`, `src/trapeza/orfs.py`), by ORFS's own scripts, run where they lie under `$FLOW_HOME`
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

## The phase and rail grid (`src/trapeza/flow/phase_grid.tcl`)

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

## Cell LEF against GDS (`src/trapeza/verify/lefpins.py`)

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

OpenSTA reads every committed Liberty corner (views/trapeza_pfal/lib) with the SDC at the
Liberty's reference ramp (period 4 x 25 ns, clock transition 25 ns); the test asserts a
non-negative worst slack at each corner. s2a_1 and restore_1 have no Liberty yet (they are
drivers, not characterized), so STA treats them as black boxes.
