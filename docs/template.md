# The Trapeza row template

Source of truth: `src/trapeza/tech/template.py` (choices) and `src/trapeza/tech/rules.py` (rules).
Numbers below are the defaults; a test checks the template against the rule table.

- Height 16 tracks x 0.34 um = **5.44 um**; SITE `trapeza_site` **0.46 x 5.44 um** (not the
  kit's `unithd`/`unithddbl`), CLASS CORE, SYMMETRY Y. Cell widths are whole sites.
- Rails: met1, **0.48 um**, centred on the edges: **VGND** at y = 0, **VPWR** (DC, for the
  wells) at y = 5.44. Rows alternate: odd rows are flipped (MX) and share a rail.
- Wells: nwell from y = 3.06 to 5.63, and 0.19 um past both sides (past the top edge, so
  it merges with the flipped row above; past the sides, so that a one-site cell alone is
  0.84 um wide, nwell.1). Cells are tapless: nwell labelled **VPB**, substrate **VNB**;
  `trapeza_pfal__tap_1` ties them to VPWR/VGND. Place taps at least every 15 um (LU.2/LU.3).
- Edges (issue 15): every layer that must merge across a cell boundary is drawn to the
  boundary, the same in every cell, so any abutment (R0/MY side by side, MX across a rail)
  is clean in any writer's GDS, with no patch in the parent. See "Cell edges" below.
- Power-clocks: four met2 tracks **PC0..PC3**, 0.28 um wide, across the row at tracks
  2, 4, 6, 8 (y = 0.85, 1.53, 2.21, 2.89 um). The phases never use the met1 rails.
- Rail contacts: an li1 strip on each rail (0.17 tall, centred on it) with an mcon at every
  site centre; fill cells have none. Rows that share a rail then share identical contacts.
- Cell PC pin: a met1 **riser** (0.26 um wide) in one contact column, from the nfet PC
  contacts (y ~ 0.55) to the pfet PC contact (y ~ 3.77); it crosses all four phase tracks.
  **One layout serves every phase**: the tiler (and the test wrappers) drop one via1 where
  the riser crosses the cell's phase track. The pin in the LEF is the riser.
- Signal pins on li1 at fixed tracks: inputs A/A_N on track 5 (y = 1.87), outputs Y/Y_N
  labelled on their li1 columns at track 6 (y = 2.21).
- Inside a PFAL cell: nfet_01v8 row from y = 0.40 (W up to ~1.1 um), pfet_01v8 row from
  y = 3.62 (W up to 1.685 um); the cross-couple li1 straps on tracks 7 and 9.

```
 y (um)                                               x: whole 0.46 um sites
 5.68 ┌──────────────────── VPWR met1 rail 0.48 ───────────────────────┐
 5.44 ├ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ cell top edge ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─┤
      │   pfet_01v8 row (cross-coupled P1/P2), from 3.62           │ nwell (VPB)
 3.23 │ track 9   li1 strap  Y gate  -> Y column                       │
 3.06 ├── nwell bottom ──────────────────────────────────────────────────┤
 2.89 │ track 8   ═══ PC3 met2 0.28 ═══════════════════════╪═══════════ │
 2.55 │ track 7   li1 strap  Y_N gate -> Y_N column         │ PC riser  │
 2.21 │ track 6   ═══ PC2 ═══  (Y, Y_N pin labels)          │ met1 0.26 │
 1.87 │ track 5   A, A_N li1 pads                           │           │
 1.53 │ track 4   ═══ PC1 ═══                               │           │
 0.85 │ track 2   ═══ PC0 ═══                               │ (via1 on  │
 0.55 │   met1 PC bar over the nfet PC contacts ────────────┘  one)     │
 0.40 │   nfet_01v8 row (evaluation tree + cross-coupled N1/N2)        │
 0.00 ├ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ cell bottom edge ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─ ─┤
-0.24 └──────────────────── VGND met1 rail 0.48 ───────────────────────┘
```

PFAL buf_1/inv_1 are 6 sites (2.76 um x 5.44 um = 15.0 um2). The x plan of a PFAL cell is in
the docstring of `src/trapeza/library/cells/pfal.py`.

## Cell edges: what every cell draws at its boundary

Magic derives nsdm/psdm from the diffusions (grown 0.125 um) and npc from poly contacts, and
when it writes a parent it adds patches where children's implants come close. Another writer
(KLayout's merge in OpenROAD-flow-scripts, gdstk, a user's flow) adds none. So each cell
draws them itself, as Magic mask hints (`MASKHINTS_NSDM`, `_PSDM`, `_NPC` properties of the
.mag, which Magic ORs into its GDS output; `formats/mag.py`), edge to edge:

| cell | y (um) | layer |
|---|---|---|
| every row cell (logic, driver, restorer, decap, fill) | -0.19 .. 3.46 | nsdm |
| | 3.46 .. 5.63 | psdm |
| | 1.685 .. 2.055 (cells with input pads) | npc band over track 5 |
| tap | -0.19 .. 0.19 | nsdm (the row's strip along VGND) |
| | 0.19 .. 3.08 | psdm (p+ tap at 0.315 .. 0.725) |
| | 3.84 .. 5.25 | nsdm (n+ tap at 4.715 .. 5.125) |
| | 5.25 .. 5.63 | psdm (the row's strip along VPWR) |

- `implant_y` = 3.46 um (template) splits the row cells' implants: at least 0.125 um
  (psdm.5a) above every nfet diffusion and below every pfet diffusion, and 0.11 um (licon.9)
  above the cross-couple poly contact on track 9; a template that breaks one is refused.
- The implants reach 0.19 um (half of nsdm.2/psdm.2) past each rail. Across VGND every row
  is nsdm, across VPWR every row is psdm, so flipped rows meet like with like.
- The tap inverts them: its psdm stops 0.38 um (psdm.1) below `implant_y` and its nsdm
  starts 0.38 um (nsdm.1) above it, so neither comes near a neighbour's implant of its own
  kind; n and p implants of a tap and its neighbour only abut, never overlap.
- The npc band is 0.37 um tall (licon + 0.1 um each side), 0.09 um (licon.4) or more above
  every diffusion contact; neighbours' bands on the same track merge.

Checked by `tests/test_abutment.py`: every ordered pair of the 24 cells (taps and fills
included) side by side in N|N, N|MY, MY|N and MY|MY, and stacked MX across VGND and across
VPWR (3,456 pairs, each after a tap), placed by klayout.db (`library/abutment.py`), with the
kit's KLayout deck and Magic drc(full) on the same GDS read into Magic: 0 and 0. The damaged
copy (buf_1's nsdm pulled 0.01 um in from its left edge) fails with nsdm.1. Two shuffled
4-row blocks (every cell but the tap in each row, random order and orientation, seeds 1
and 2, taps every 12 um) are checked the same way. The routed macro is also rewritten by
KLayout from the cells' GDS with nothing of Magic's in its parents
(`assembly.layout.rewritten_drc`) and checked in both decks (docs/macro.md).

Before and after (the same checks on the cells of ef7558c, before issue 15):

| check | before: KLayout / Magic | now |
|---|---|---|
| 3,456 pairs (69 s) | 3,332 / 96 errors in 2,838 pairs (nsdm.1 2,453, psdm.1 879; Magic: diff/tap.8 at the tap's n+ tap) | 0 / 0 |
| shuffled 4-row blocks, seeds 1, 2 | 55 / 0 and 49 / 0 (nsdm.1, psdm.1) | 0 / 0 |
| routed n = 16 macro rewritten by KLayout | 46 / 0 (58 Magic patches dropped) | 0 / 0 (none to drop) |
