# Parasitic extraction: each capacitance counted once (issue 14)

Every R+C netlist Trapeza simulates (cells: `<cell>.pex.spice`; routed tops:
`layout/flat/<top>.rc.spice`) and the C-only netlist of a routed top
(`layout/flat/<top>.c.spice`) come from one step: `tools.magic.rc_tcl` in Magic, then
`tools.magic.rc_netlist` (`src/trapeza/formats/parasitics.py`) in Python.

## The Magic defect it works around

Magic 8.3.629's `extresist` adds every coupling capacitor of a net to that net's substrate
capacitance, spread over the net's resistor nodes, and `ext2spice extresist on` then writes
the same coupling capacitors again. This is Magic's open issue 550. The R+C netlist that
recipe writes carries about twice the capacitance of a C-only extraction
(`extract all; ext2spice lvs; ext2spice cthresh 0`) of the same `.ext`:

| netlist | total C, Magic's R+C | total C, C-only | Trapeza's R+C |
|---|---|---|---|
| trapeza_pfal__buf_1 | 8.87 fF | 4.92 fF | 4.92 fF |
| trapeza_pfal__xor2_1 | 26.34 fF | 12.71 fF | 12.71 fF |
| trapeza_pfal__mux2_2 | 19.20 fF | 10.07 fF | 10.07 fF |
| trapeza_iecrl__xor2_1 | 25.04 fF | 12.29 fF | 12.29 fF |
| routed n = 4 macro (0x7), flat | 1,148 fF | 467 fF | 467 fF |
| routed n = 8 macro (0x07), flat | 2,229 fF | 907 fF | 907 fF |

(On buf_1 the net Y gets 1.26 fF to the substrate, which is its whole C-only total, and also
its 0.91 fF of coupling again.) Where extresist replaces a whole net by its nodes
(`killnode` in the `.res.ext`), Magic drops that net's coupling capacitors instead, so the
error is not even a fixed factor.

## What Trapeza does

One `extract all`, then two netlists from the same `.ext` (`rc_tcl`):

1. `<stem>.c.spice`: C only, `ext2spice lvs; ext2spice cthresh 0`. Each capacitance once:
   substrate capacitance per net and coupling per pair of nets.
2. `<stem>.raw.spice`: `extresist tolerance 10; extresist all; ext2spice rthresh 0;
   ext2spice extresist on`. Devices on the nets' resistor nodes (`<net>.t<k>`,
   `<net>.n<k>`), the resistor network, and the doubled capacitance.

`parasitics.merge` keeps the devices and resistors of (2) and replaces every capacitor by
those of (1). It lays each C-only capacitor between nets a and b on the node pairs where
extresist put capacitance between a and b, in proportion to extresist's values. So a net's
substrate capacitance keeps extresist's spread over its resistor nodes, and coupling stays
between the same nets (extresist writes coupling between the nets' own nodes). Where (2)
has no capacitor between a and b, the capacitor goes between the nets' own nodes. Sums use
`math.fsum` and the output is sorted, so the joined netlist is the same from run to run
(Magic's own order changes, and its float sums with it).

Before joining, every node of (2) is assigned to a net through the resistors
(`parasitics.net_of`). Each resistor-connected group must name one net: the group's node
without a `.t<k>`/`.n<k>` suffix, or the suffix-stripped name that all its nodes share
when extresist removed the net's own node (Magic then also drops the `#` of a generated
name: `a_5662_80#` becomes `a_5662_80.t0`). A group that joins two nets, a net split into
groups that no resistor joins, or a net that one netlist has and the other lacks is a
one-line error naming the nodes. That structural check is what catches a floating ground
before any simulation (below).

## The check

`parasitics.compare(rc, conly)`: for every net, the total capacitance (to the substrate plus
coupling, summed over all its resistor nodes) of the R+C netlist within 2 %
(`parasitics.TOLERANCE`) of the C-only one, plus 0.0005 fF for print rounding. Nets found
in only one of the two also fail. `rc_netlist` runs it on every netlist it writes and raises
(no file is written) if any net is off. The tests run it independently:

* `tests/test_parasitics.py`: every cell with devices (23 cells). Damaged copies that must
  fail, on each cell: Magic's own R+C netlist (the doubled one); the net with the largest
  total and the smallest net above 0.05 fF, each scaled by 1.03 and by 0.97. Scaled by 1.01
  they must pass. Small hand-written netlists check the spreading, the worst-first order
  and the refusals (split net, joined nets, nets missing, a bad capacitance value).
* `tests/test_macro.py`: the same on the routed n = 4 and n = 8 macros (and n = 16).

## The routed top: flat, not hierarchical

`assembly.layout.flat_extract` flattens the routed top (`flatten`), drops the cells' bulk
labels, and extracts the flat copy with `rc_tcl` in `layout/flat/`. The subckt is named
after the top, as the plan's is. Until this issue, the C-only netlist of a routed top
(used by the macro Liberty and the per-gate proofs) was Magic's hierarchical `ext2spice`
of the routed hierarchy. Compared net by net with the flat C-only extraction of the same
layout, it is off by more than 2 %. On the routed n = 8 macro (0x07), comparing the 64 port
nets, which carry the same names in both:

| net | hierarchical | flat | ratio |
|---|---|---|---|
| PC0 | 72.99 fF | 84.85 fF | 0.860 |
| PC1 | 93.27 fF | 101.35 fF | 0.920 |
| b7 | 5.12 fF | 5.54 fF | 0.926 |
| b0_N | 3.69 fF | 3.86 fF | 0.958 |
| R3_N | 38.13 fF | 35.62 fF | 1.071 |
| m_N | 6.68 fF | 6.43 fF | 1.040 |
| total | 820 fF | 907 fF | 0.904 |

16 of the 64 port nets are off by more than 2 %. (VGND and VPWR differ more, 0.65x and
0.51x, partly because the hierarchical netlist keeps the substrate as a separate node.)
So, as the issue asks, the flat one is used: `flat/<top>.c.spice` for the macro Liberty and
the per-gate C-only proofs, and `flat/<top>.rc.spice` for the R+C proofs. The per-gate
proofs find each plan instance's pins in the flat netlist through the `.ext`'s `equiv`
lines (`assembly.layout.extracted_nodes`): flattening keeps each cell's pin labels as
`<path>.<pin>`.

## The floating ground, and the damaged copy that checks for it

With the bulk labels (VNB, VPB) kept in the flat copy, Magic names the merged
ground-and-substrate net after one of the VNB labels, and extresist may leave the nfet
sources with no resistor to the VGND port. The cells' ground then floats. `flat_extract`
drops those labels. The old damaged copy of the n = 4 R+C proof re-extracted with the labels
kept and expected ngspice to read wrong values. It did not always fail: in one clean-clone
CI run it was not caught, and of three copies run at once, two missed it.

What decides it (measured on the n = 4 layout at 0a7d112, about 130 extractions):

* The layout is deterministic: two routings gave identical `.mag` files.
* The substrate's name is set by the layout. It is the last VNB label in the flattened
  `.mag` (`tiles/row3/tap_r1_3.VNB` there). Moving another VNB label to the end renamed the
  substrate after it, 3 of 3.
* Whether the ground floats is chance. extresist does not read the `.ext`'s `equiv` lines,
  so it treats the VGND port and the substrate as two nets and puts the nfet sources on the
  substrate's nodes (`...tap_r1_3.VNB.t<k>`), with no resistor to VGND: 24 wrong reads in
  ngspice. In some runs it names the substrate's one node `tiles/row2/tap_r1_0.VGND`
  instead. The VGND rail network has a node of that very name, so ext2spice joins the two
  and the ground looks connected (0 wrong reads). This happened in 5 of 34 runs of the
  whole extraction, 3 of 47 of the Magic step alone, and 3 of 24 with two runs at once.
  From run to run the `.ext` files differed only in the order of their `cap` lines, which
  Magic keeps in tables keyed by memory address (ASLR). With the `.ext` held fixed, whether
  `ext2sim` ran first in the same Magic process flipped the result (38 of 38 floated with
  it, 20 of 20 were joined without it). Under `setarch -R` (no address randomization),
  0 of 53 runs missed. Concurrency, HOME and the environment only move the addresses.
* The normal path is not affected. With the bulk labels dropped, the substrate is named
  VGND, and 12 of 12 runs had all 50 ground-side nodes on VGND. The per-net check would
  refuse a netlist in which extresist had split a net into two names (the R+C netlist would
  then have a net that the C-only extraction lacks).

So that damaged copy was replaced by one that always fails: the good R+C netlist with every
resistor into the VGND port node removed. This is the same floating ground. ngspice must
read wrong values from it (n = 4, tt: 32 wrong reads), and `parasitics.net_of` refuses it
("net VGND is split into unconnected groups").

## Before and after

Cells: `make views` rerun at all five corners on the joined netlists
(`scripts/char_diff.py 0a7d112` prints this table). Reference point: tt_025C_1v80, ramp
25 ns, 10 fF on each output rail. The energy is per power-clock cycle; the delay is
rising Y at VDD/2 after PC at VDD/2.

| cell (tt_025C_1v80) | E/cycle fJ before | after | after/before | Y delay ns before | after | PC cap fF before | after |
|---|---|---|---|---|---|---|---|
| trapeza_iecrl__buf_1 | 12.22 | 11.35 | 0.929 | 2.166 | 2.088 | 7.56 | 6.25 |
| trapeza_iecrl__xor2_1 | 9.77 | 9.07 | 0.929 | 2.316 | 2.217 | 9.04 | 7.02 |
| trapeza_pfal__and2_1 | 6.90 | 6.47 | 0.938 | 0.798 | 0.727 | 10.89 | 8.84 |
| trapeza_pfal__buf_1 | 6.27 | 5.89 | 0.939 | 0.494 | 0.453 | 9.02 | 7.29 |
| trapeza_pfal__buf_2 | 8.22 | 8.17 | 0.993 | 0.194 | 0.183 | 14.41 | 12.75 |
| trapeza_pfal__inv_1 | 6.27 | 5.89 | 0.939 | 0.493 | 0.452 | 9.02 | 7.31 |
| trapeza_pfal__inv_2 | 8.22 | 8.17 | 0.993 | 0.194 | 0.181 | 14.42 | 12.77 |
| trapeza_pfal__mux2_1 | 9.27 | 8.76 | 0.945 | 0.951 | 0.862 | 14.03 | 12.16 |
| trapeza_pfal__mux2_2 | 13.04 | 12.61 | 0.967 | 0.396 | 0.361 | 20.99 | 19.02 |
| trapeza_pfal__nand2_1 | 6.90 | 6.46 | 0.937 | 0.379 | 0.354 | 10.89 | 8.82 |
| trapeza_pfal__nor2_1 | 6.84 | 6.43 | 0.940 | 0.749 | 0.683 | 10.87 | 8.87 |
| trapeza_pfal__or2_1 | 6.84 | 6.42 | 0.939 | 0.556 | 0.509 | 10.86 | 8.84 |
| trapeza_pfal__rbuf0_1 | 6.76 | 6.34 | 0.937 | 0.819 | 0.741 | 11.20 | 8.74 |
| trapeza_pfal__rbuf1_1 | 6.89 | 6.47 | 0.939 | 0.380 | 0.354 | 11.15 | 8.81 |
| trapeza_pfal__wdrv_4 | 8.87 | 8.89 | 1.001 | 0.179 | 0.169 | 15.43 | 13.83 |
| trapeza_pfal__xnor2_1 | 9.31 | 8.83 | 0.949 | 0.949 | 0.859 | 13.91 | 11.57 |
| trapeza_pfal__xor2_1 | 9.32 | 8.84 | 0.949 | 0.941 | 0.851 | 13.91 | 11.63 |

The 10 fF bench load on each rail is most of what a cell charges, so the energy per cycle
falls only 0-7 % (ss_100C_1v60: 4-7 %). The cell's own capacitance, seen on its PC pin,
falls 10-22 %, and the delays fall 5-10 %.

Macro (the Liberty, `trapeza macro --liberty`, tt). The macro Liberty never read Magic's
doubled R+C netlist. It read the hierarchical C-only netlist, which missed parent-child
coupling (above), so its loads were too small, not too large:

| macro Liberty, tt, T = 25 ns, 10 fF per CRC rail | n = 4 (0x7 / 0x0) | n = 8 (0x07 / 0x00) | n = 16 (0x1021 / 0x6363) |
|---|---|---|---|
| energy per cycle, hierarchical C (0a7d112) | 152.4 fJ | 274.3 fJ | 553 fJ (the last session's `make`) |
| energy per cycle, flat C (now) | 151.7 fJ | 272.8 fJ | 548.5 fJ |
| PC0 / PC3 capacitance (max), before / after | 143 / 180, 150 / 181 fF | 268 / 332, 279 / 334 fF | 500 / 802, 517 / 792 fF |
| R3 / R3_N capacitance, before / after | 25.8 / 31.8, 25.6 / 30.6 fF | 47.2 / 53.2, 46.8 / 50.7 fF | 93.7 / 102.4, 92.8 / 97.3 fF |
| CRC cell_rise from PC3 (max over rails), before / after | 1.01, 1.00 ns | 1.32, 1.32 ns | 2.00, 1.99 ns |
| setup / hold (all switching pins), before and after | 3.125 / 9.375 ns | 6.25 / 9.375 ns | 6.25 / 9.375 ns |

The n = 4 and n = 8 "before" columns were measured for this table with the code of 0a7d112
on the same cells. The macro's energy moves by less than 1 %, down, although the
parent-child coupling that the flat extraction adds raises PC0's capacitance by 3-5 %; the
two were not separated further.

## Dropping the workaround once Magic is fixed

When a Magic release closes issue 550 (its R+C netlist then carries each capacitance once):

1. Run `tests/test_parasitics.py` against it. The damaged copy "Magic's own R+C netlist"
   then stops failing (`compare(raw, c)` becomes empty), and that is the sign.
2. In `tools.magic.rc_netlist`, write `<stem>.raw.spice` to `out` after the same
   `parasitics.compare` (keep the check and the C-only netlist), and drop
   `parasitics.merge`.
3. Replace the "Magic's own R+C netlist" damaged copy with another that doubles one
   coupling capacitor.
