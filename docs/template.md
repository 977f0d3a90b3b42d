# The Trapeza row template

Source of truth: `src/trapeza/template.py` (choices) and `src/trapeza/tech/rules.py` (rules).
Numbers below are the defaults; a test checks the template against the rule table.

- Height 16 tracks x 0.34 um = **5.44 um**; SITE `trapeza_site` **0.46 x 5.44 um** (not the
  kit's `unithd`/`unithddbl`), CLASS CORE, SYMMETRY Y. Cell widths are whole sites.
- Rails: met1, **0.48 um**, centred on the edges: **VGND** at y = 0, **VPWR** (DC, for the
  wells) at y = 5.44. Rows alternate: odd rows are flipped (MX) and share a rail.
- Wells: nwell from y = 3.06 to 5.63 (past the top edge, so it merges with the flipped row
  above), full cell width. Cells are tapless: nwell labelled **VPB**, substrate **VNB**;
  `trapeza_pfal__tap_1` ties them to VPWR/VGND. Place taps at least every 15 um (LU.2/LU.3).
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
the docstring of `src/trapeza/cells/pfal.py`.
