# SPDX-License-Identifier: Apache-2.0
# OpenROAD flow for the trapeza block (issue 7). Run by src/trapeza/block.py as
#   openroad -no_init -exit block.tcl      with config.tcl (written by block.py) in the cwd.
# Floorplan on trapeza_site, taps, placement, fill, the phase and rail grid (phase_grid.tcl),
# global and detailed route. Any violation ends the run with a non-zero exit.
source config.tcl
set_thread_count [exec nproc]
source [file join [file dirname [info script]] phase_grid.tcl]

proc fail {msg} { puts "TRAPEZA_FAIL $msg"; exit 1 }

read_lef $cfg(tech_lef)
read_lef $cfg(site_lef)
foreach l $cfg(cell_lefs) { read_lef $l }
foreach l $cfg(libs) { read_liberty $l }
read_verilog $cfg(verilog)
link_design $cfg(top)

initialize_floorplan -site $cfg(site) -die_area $cfg(die) -core_area $cfg(core)
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# Row power: VPWR/VGND and the wells; the phases are special nets drawn by the phase grid.
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
trapeza_mark_special $cfg(phases)

set ys [trapeza_phase_grid $cfg(phases) $cfg(grid)]

tapcell -distance $cfg(tap_distance) -tapcell_master $cfg(tap)
global_connect

place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92 \
  -exclude left:* -exclude right:* \
  -exclude top:0-$cfg(core_x0) -exclude top:$cfg(core_x1)-$cfg(die_x1) \
  -exclude bottom:0-$cfg(core_x0) -exclude bottom:$cfg(core_x1)-$cfg(die_x1)
global_placement -density $cfg(density) -skip_initial_place
detailed_placement
filler_placement [concat $cfg(decap) $cfg(fills)]
global_connect
if {[catch {check_placement -verbose} err]} { fail "check_placement: $err" }
trapeza_check_taps $cfg(tap) $cfg(tap_max)

set n_vias [trapeza_phase_vias $cfg(phases) $cfg(grid) $ys]
puts "TRAPEZA_PHASE_VIAS $n_vias"

set_routing_layers -signal $cfg(route_layers)
global_route -verbose
detailed_route -output_drc route_drc.rpt -verbose 1
set drc 0
if {[file exists route_drc.rpt]} {
  set f [open route_drc.rpt]; set t [read $f]; close $f
  set drc [regexp -all -line {^\s*violation type} $t]
}
puts "TRAPEZA_ROUTE_DRC $drc"

write_def $cfg(top).def
write_db $cfg(top).odb
write_verilog -include_pwr_gnd $cfg(top).final.v
# STA's netlist: no power pins and no tap/fill/decap, else VPWR and VGND count as nets with
# hundreds of loads (max_fanout) and the physical cells as black boxes
write_verilog -remove_cells $cfg(physical) $cfg(top).sta.v
trapeza_report
if {$drc > 0} { fail "detailed route left $drc DRC violations (route_drc.rpt)" }
