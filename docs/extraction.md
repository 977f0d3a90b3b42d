# Parasitic extraction: each capacitance counted once (issue 14)

Every R+C netlist Trapeza simulates (cells: `<cell>.pex.spice`; routed tops:
`layout/flat/<top>.rc.spice`) and the C-only netlist of a routed top
(`layout/flat/<top>.c.spice`) come from one step: `verify.magic.rc_tcl` in Magic, then
`verify.magic.rc_netlist` (`src/trapeza/parasitics.py`) in Python.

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

`macro_layout.flat_extract` flattens the routed top (`flatten`), drops the cells' bulk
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
lines (`macro_layout.extracted_nodes`): flattening keeps each cell's pin labels as
`<path>.<pin>`.

## The floating ground, and the damaged copy that checks for it

With the bulk labels (VNB, VPB) kept in the flat copy, Magic names the merged
ground-and-substrate net after one of the VNB labels, and extresist then leaves nfet
sources with no resistor to the VGND port. The cells' ground floats. `flat_extract` drops
those labels. The old damaged copy of the n = 4 R+C proof re-extracted with the labels
kept and expected ngspice to read wrong values. It did not always fail: in one clean-clone
CI run it was not caught, and of three copies run at once, two missed it. Run alone here,
four extractions of one layout all named the substrate `tiles/row3/tap_r1_3.VNB`. Which
label Magic picks, and whether extresist then leaves the ground unconnected, is not under
Trapeza's control. So that copy was replaced by one that always fails: the good R+C netlist
with every resistor into the VGND port node removed. This is the same floating ground.
ngspice must read wrong values from it (n = 4, tt: 32 wrong reads), and
`parasitics.net_of` refuses it ("net VGND is split into unconnected groups").

## Dropping the workaround once Magic is fixed

When a Magic release closes issue 550 (its R+C netlist then carries each capacitance once):

1. Run `tests/test_parasitics.py` against it. The damaged copy "Magic's own R+C netlist"
   then stops failing (`compare(raw, c)` becomes empty), and that is the sign.
2. In `verify.magic.rc_netlist`, write `<stem>.raw.spice` to `out` after the same
   `parasitics.compare` (keep the check and the C-only netlist), and drop
   `parasitics.merge`.
3. Replace the "Magic's own R+C netlist" damaged copy with another that doubles one
   coupling capacitor.
