# SPDX-License-Identifier: Apache-2.0
"""The Trapeza row template: site, tracks, rails, power-clock tracks, pin tracks.

Choices, not rules: the rule values these must respect are in tech/rules.py and
are checked by the generators. See docs/template.md for the dimensioned sketch.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Template:
    site_name: str = "trapeza_site"
    site_w: int = 460           # one site, nm
    track_pitch: int = 340      # met1/li1 horizontal track pitch
    track_offset: int = 170     # first track centre above the cell's bottom edge
    n_tracks: int = 16          # -> height 16 * 340 = 5440
    rail_w: int = 480           # met1 rails, centred on the bottom (VGND) and top (VPWR) edges
    # Four power-clock tracks on met2, across the row at fixed heights (track index).
    pc_tracks: tuple[int, ...] = (2, 4, 6, 8)
    pc_track_w: int = 280       # met2 width of a PC track
    # Device and pin rows (y in nm, or track index).
    ndiff_y0: int = 400         # bottom of every nfet diffusion
    in_track: int = 5           # li1 input pin pads (A, A_N)
    x1_track: int = 7           # cross-couple strap, Y_N gate -> Y_N drain column
    x2_track: int = 9           # cross-couple strap, Y gate -> Y drain column
    out_track: int = 6          # li1 output pin labels on the Y / Y_N columns
    pdiff_y0: int = 3620        # bottom of every pfet diffusion
    nwell_y0: int = 3060        # nwell bottom edge; nwell runs past the top edge
    nwell_overhang: int = 190   # nwell past the top edge (merges with the flipped row above)
                                # and past both sides (a one-site cell alone is nwell.1 wide)
    # Implants, drawn to the cell edges so that any abutment merges them (docs/template.md):
    # nsdm below implant_y, psdm above it, each reaching half a min implant width past its
    # rail; the tap inverts them with a min implant space on each side of implant_y.
    implant_y: int = 3460

    @property
    def height(self) -> int:
        return self.n_tracks * self.track_pitch

    def track_y(self, k: int) -> int:
        return self.track_offset + k * self.track_pitch

    def pc_track_y(self, phase: int) -> int:
        return self.track_y(self.pc_tracks[phase])

    def sites(self, width_nm: int) -> int:
        return -(-width_nm // self.site_w)


DEFAULT = Template()
