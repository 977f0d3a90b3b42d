# The CRC macro (issue 6): plan, tiler, proof

`trapeza macro --width 16 --poly 0x1021 --init 0x6363 [--fixed]` writes
`build/macro/<name>/`: the structural Verilog and the LVS schematic (cell instances with
their CDL), both written from the **logical plan**, never from a layout, and `report.json`
(instances, transistors, cell area, cells per slice).

## Plan (`src/trapeza/designs/crc/plan.py`)

The slice model's gates (`slice_model.build_datapath`, `docs/crc-model.md`) map one to one
onto library cells; every net is dual rail (`NET`, `NET_N`), each instance's PC pin goes to
`PC<phase>` of its gate.

| model gate | cell | pins |
|---|---|---|
| buf | `trapeza_pfal__buf_1` | A |
| rbuf (in AND NOT reset) | `trapeza_pfal__rbuf0_1` | A = in, R = reset |
| xor | `trapeza_pfal__xor2_1` | A, B |
| and | `trapeza_pfal__and2_1` | A, B |
| mux (sel, in0, in1) | `trapeza_pfal__mux2_2` (x2 trees: it drives the register net) | S = sel, A = in0, B = in1 |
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

## Proof (`designs.crc.plan.simulate_macro`, `compare`)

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

## Tiler (`src/trapeza/assembly/tiler.py`)

One row per slice: the slice's polynomial gates, then its four gates in phase order, a
2-site fill between logic cells (router pin access), taps at both ends and wherever a cell
would end more than 15 um from the last tap, rows filled to one width; odd rows MX. Each
distinct row is a tile `.mag` of placed instances with its four met2 phase tracks and one
via1 per cell onto its phase; the top `.mag` stacks the tiles. The unrouted n = 8 macro is
0 errors in Magic drc(full) and the KLayout deck (a test).

## Benchmark

`scripts/bench_macro.py [--sim] [--layout]` (not a test) prints, per n, cells, transistors,
cell area, tiled area (rows with taps, fill and gaps) and the plan+tiler wall time;
`--layout` adds the routed layout (die, route time, layout total with both DRC decks and
LVS); `--sim` the ngspice proof of an 8-bit message at tt, every gate read in every cycle,
on the routed layout extracted with wire C when `--layout` is given (else on the cells'
netlists with ideal wires). Measured with `--sim --layout` (pfet_01v8 cells, 0x3 / 0x0,
KLU, this machine otherwise idle):

| n | cells | transistors | cell area um2 | tiled area um2 | plan+tiles s | routed die um | route s | layout total s | DRC M/K, LVS | extracted sim s |
|---|---|---|---|---|---|---|---|---|---|---|
| 8 | 47 | 434 | 1,166 | 1,381 | 0.05 | 49.64 x 43.52 | 11 | 20 | 0/0, match | 17 (ok) |
| 16 | 95 | 874 | 2,347 | 2,763 | 0.07 | 49.64 x 87.04 | 26 | 39 | 0/0, match | 66 (ok) |
| 32 | 191 | 1,754 | 4,710 | 5,525 | 0.18 | 49.64 x 174.08 | 66 | 98 | 0/0, match | 214 (ok) |

Cells, transistors and area grow linearly (6 cells and 55 transistors per slice, plus the
LSB slice and the controls); the die keeps its width and adds one 5.44 um row per slice.
Route and simulation time grow faster than n: x2.4-2.5 (route) and x3.2-3.9 (simulation)
per doubling of n.

## Routed layout (`src/trapeza/assembly/router.py`, `src/trapeza/assembly/layout.py`)

`trapeza macro --layout` (and `assembly.layout.build_layout`) routes the tiler's placement
itself and checks it. OpenROAD was tried first (`macro_pnr.py` and `flow/macro.tcl`, removed
once this router worked; in the git history): its detailed router needed 20-40 minutes at
n = 8 and still ended with 4-80 violations, because inside a row met1 holds rails, PC risers and input stubs and met2 the
four phase stripes. Above met2 a row holds nothing, so:

1. Pin access. Every pin is lifted on a stack: mcon on the pin's li1 (any spot of its li1
   component), met1 to a via1, met2 (riser and jog) to a via2 on a node of the routing grid.
   Each candidate stack is checked against every shape of the cells (with the net each
   belongs to, from the cells' own connectivity), the phase stripes and the stacks already
   placed, with the kit spacings, no partial cut overlaps, and no slot narrower than the
   spacing inside the stack. Stacks of one instance are chosen together; if one pin finds
   none, the instance's stacks are undone and the pins are tried in another order. Each
   landing keeps a neighbour node for a met3 stub, so no landing is a lone pad (m3.6).
2. Grid: x pitch 0.68 um, y pitch 0.34 um (rail edges of a row are nodes: met2 is free
   there), met3 horizontal and met4 vertical preferred; a node used by a net keeps other
   nets off the nodes above and below it on that layer (wires 0.30, via pads 0.38, 0.30 apart).
3. Nets are routed by negotiated congestion (PathFinder): every pass reroutes every net,
   paying for nodes other nets use and for nodes contested before, until none is shared.
4. Drawing: per net and layer the rects are merged and every slot narrower than the
   spacing between facing edges is filled (KLayout space check, projection metrics). PC0..3
   are met4 straps right of the rows, each phase stripe run out to its strap and landed
   through via2 and via3; VPWR/VGND are met2 straps left of the rows with via1 on every rail;
   inputs are met3 pins on the left edge, CRC outputs on the right edge. Magic writes the
   macro LEF (`lef write -hide`: pins, the rest obstruction); the test checks its pins are
   exactly the plan's ports.

Routing passes: the first two passes reroute every net; after that only the nets that
use a contested node or its halo are ripped up and rerouted (the rest stay as costs), so a
late pass takes a fraction of a second. Ports sit on the edge nearer their pins: CRC
outputs and the load values b_i on the right (b_i feed each slice's last gate; from the
left they crossed every row, and n = 16 stayed at ~165 contested nodes), the polynomial
bits g_i and the controls on the side of their gates.
Pin access: the met1 of a stack only grows as its via1 moves away from the mcon, so the
clear via1 heights are one interval per side, found by bisection; only the via1 and its
met2 pad are checked at each height. Same stacks as the exhaustive scan (checked equal at
n = 8), six times faster.

Measured (this machine, one core each):

| n | poly / init | pin stacks | route (access + routing) | die um | Magic / KLayout DRC | LVS | total |
|---|---|---|---|---|---|---|---|
| 8 | 0x07 / 0x00 | 284 | 20 s (7 passes) | 49.6 x 43.5 | 0 / 0 | match | 31 s |
| 16 | 0x1021 / 0x6363 | 572 | 41 s (14 passes) | 49.6 x 87.0 | 0 / 0 | match | 60 s |
| 32 | 0x3 / 0x0 (bench) | | 224 s (machine loaded) | 49.6 x 174.1 | 0 / 0 | match | 316 s |

(before this session's changes: n = 8 about 3 min; n = 16 did not route.)

**Another writer's GDS** (issue 15): `build_layout` also rewrites the routed GDS with KLayout
from the cells' own GDS (`library/abutment.rewrite_gds`: every leaf cell replaced by its
per-cell GDS, every parent stripped of anything but its routing, li1..met5, so no patch of
Magic's survives) and runs both decks on it, in `layout/rewrite/`; `layout.json` key
`rewrite`, and the CLI fails on a non-zero count. n = 16: Magic 0, KLayout 0, nothing to drop
(Magic writes no implant patch into a parent since the cells draw their implants to their
edges), 9.5 s. Before issue 15 (cells of ef7558c), the same rewrite of n = 16 dropped 58
implant patches (30 nsdm, 28 psdm) and showed 46 KLayout errors (nsdm.1 18, psdm.1 28);
n = 4: 10 patches, 10 errors. Magic's DRC, which derives the implants itself, was 0 both times. `make` builds the
default 16-slice macro this way (`trapeza macro --layout`): tiles, routed top .mag, GDS, LEF
and both DRC decks and LVS in `build/macro/trapeza_crc16_1021_6363/layout/`.
`scripts/bench_macro.py --layout` prints the same against n.

### Proof after routing

`tests/test_macro.py` routes the programmable macro at n = 8 and n = 16, extracts it flat
with wire capacitance (substrate and coupling, each once; `flat/<name>.c.spice`,
docs/extraction.md) and runs 8-bit messages from `tests/cases/crc_cases.json` in ngspice
with 25 ns ramps: the default polynomial and init at tt and at ss_100C_1v60, and a second
polynomial programmed into the same layout through the G/B pins at tt. Every gate output is
read mid-hold of its phase in every cycle (`assembly.layout.extracted_nodes` maps each plan
instance pin to the net Magic named, through the flat `.ext`'s `equiv` lines: flattening
keeps every cell pin label as `<path>.<pin>`) and must equal the slice model; the register
must give the reference CRC. (Until issue 14 this ran on Magic's hierarchical netlist, which
loses parent-child coupling: on n = 8 it was off the flat extraction by more than 2 % on 16
of 64 port nets, PC0 by -14 %.)

Rerun on the flat extraction after issue 14 (every row marked CI passes there, with 0 wrong
reads and the reference CRC asserted; the ff/sf/fs row is from before):

| routed + C-extracted, 8-bit case | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| n = 8, 0x07 / 0x00 | CRC 0x34, 0 of 376 gate reads wrong (CI) | 0x34, 0 wrong (CI) |
| n = 8, 0x31 / 0xFF (same layout) | 0x85, 0 wrong (CI) | |
| n = 16, 0x1021 / 0x6363 | CRC 0x1156, 0 of 855 wrong (CI) | 0x1156, 0 wrong (CI) |
| n = 16, 0x8005 / 0xFFFF (same layout) | 0x7C59, 0 wrong (CI) | |
| n = 16, 0x1021 / 0x6363, ff_n40C_1v95 / sf_100C_1v60 / fs_100C_1v60 | 0x1156, 0 wrong at each (once, not CI) | |

Two cell changes made these pass; both are about the PFAL idle residual. After recovery a
PFAL output that was high is left near |Vtp|: its latch pfet turns off before the rail
reaches 0. In the next evaluation that residual holds the opposite latch nfet on, against
the evaluation tree, which can only charge its rail to V(input) - Vtn (a source follower).

1. The register mux (the slice's phase-3 gate: it drives the routed register net, the next
   slice and the output pin) is `mux2_2`, evaluation trees 0.84 um instead of 0.42 um.
   With `mux2_1` the n = 16 macro failed at tt (CRC 0x90ff, 35 mismatches) and n = 8 at ss,
   in the load cycle: the rail starting at the residual (0.86 V on CR15) beat the one
   charged through a 2-high 0.42 um tree into ~25 fF of routed net.
2. The latch pfets are `pfet_01v8`, no longer `pfet_01v8_hvt`. With _hvt, n = 16 at ss
   still failed (CRC 0x0f77) in a shift cycle: the buffer reading CR5 into slice 6 was
   left at Y = 0.64 V in idle; when its input fell, Y_N reached only 0.67 V against it
   and both rails sat near 0.8 V until the input recovered, Y winning (waveform of
   `tiles/row6/s1_buf`). Making the next buffer x2 moved the failure elsewhere (CR15 in the
   load cycle). The lower-threshold pfet lowers the residual; with it every corner above
   passes, in the same layout (only the HVTP layer goes).

In the flat extraction the substrate is the VGND net (the taps join them); the benches tie
VSUBS to ground where a netlist has it.

Resistance. `build_layout(pex=True)` (`trapeza macro --layout --rc` or `--liberty`; `make`
does it) also writes `flat/<name>.rc.spice`, the flat R+C extraction (`flatten`, `extresist
all`, `ext2spice extresist on`; flat, because extresist resolves only the cell it runs in),
its capacitors replaced by the C-only extraction's so that each is counted once
(docs/extraction.md). The earlier attempts failed with "kilohm VGND paths". The cause,
found on the n = 4 flat extraction: Magic merges VGND with the substrate through the taps
and names the net after a cell's VNB (p-well) label. extresist then put every nfet source
on that node, and no resistor joined it to the VGND port; only capacitors did. The cells'
ground floated, the low rails sat at 0.26 V at tt, and 24 reads were wrong.
`flat_extract` drops the bulk labels (VNB, VPB) from the flat copy before extracting, so
the net is named VGND. The bulks stay connected through the taps and wells. The per-net
check refuses a netlist whose ground is cut from its port (`parasitics.net_of`), and the
n = 4 test's damaged copy (every resistor into VGND removed) must read wrong in ngspice.

Then the register outputs, read in hold of every cycle, match the model (internal nets
are split into many R nodes, so only the outputs are read). The CI rows were rerun on the
R+C netlists that count each capacitance once (issue 14) and pass; the wall times are from
before (Magic's doubled capacitance):

| routed, flat R+C, 8-bit case | tt | ss_100C_1v60 | ngspice wall (shared machine) |
|---|---|---|---|
| n = 4, 0x7 / 0x0 | 0 wrong (CI) | 0 wrong (once) | ~110 s without KLU |
| n = 8, 0x07 / 0x00 | CRC 0x34, 0 wrong (CI) | 0x34, 0 wrong (CI) | 605-680 s without KLU, 52 s with |
| n = 16, 0x1021 / 0x6363 | CRC 0x1156, 0 wrong (CI) | 0x1156, 0 wrong (CI) | 1,157-1,963 s without KLU, 154 s with |

The macro benches run ngspice with `.option klu` (its sparse solver; `sim.decks.deck_head`): the
same probe values within 2 mV, 13x faster on the flat R+C netlists and 2x on the C-only
ones, which is what lets the R+C proofs of n = 8 and n = 16 run in CI.

The macro Liberty: `docs/macro-liberty.md`; `make` writes it for the default macro.
