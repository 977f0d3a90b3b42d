# SPDX-License-Identifier: Apache-2.0
# OpenROAD flow for the CRC macro (issue 6). Run by src/trapeza/macro_pnr.py as
#   openroad -no_init -exit macro.tcl       with config.tcl and placement.tcl in the cwd.
# The tiler's placement is fixed (no global placement, taps and fill come from the tiler);
# the phase and rail grid are the block's (phase_grid.tcl); then pins and routing.
source config.tcl
source [file join [file dirname [info script]] phase_grid.tcl]

proc fail {msg} { puts "TRAPEZA_FAIL $msg"; exit 1 }

read_lef $cfg(tech_lef)
read_lef $cfg(site_lef)
foreach l $cfg(cell_lefs) { read_lef $l }
read_verilog $cfg(verilog)
link_design $cfg(top)

initialize_floorplan -site $cfg(site) -die_area $cfg(die) -core_area $cfg(core)
make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
trapeza_mark_special $cfg(phases)
set ys [trapeza_phase_grid $cfg(phases) $cfg(grid)]

# the tiler's placement, fixed
proc trapeza_place {name x y orient} {
  set inst [[ord::get_db_block] findInst $name]
  if {$inst eq "NULL" || $inst eq ""} { fail "placement: no instance $name" }
  $inst setOrient $orient
  $inst setLocation [trapeza_dbu $x] [trapeza_dbu $y]
  $inst setPlacementStatus FIRM
}
source placement.tcl
global_connect
if {[catch {check_placement -verbose} err]} { fail "check_placement: $err" }
trapeza_check_taps $cfg(tap) $cfg(tap_max)

place_pins -hor_layers met3 -ver_layers met2 -min_distance 0.92 \
  -exclude left:* -exclude right:* \
  -exclude top:0-$cfg(core_x0) -exclude top:$cfg(core_x1)-$cfg(die_x1) \
  -exclude bottom:0-$cfg(core_x0) -exclude bottom:$cfg(core_x1)-$cfg(die_x1)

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
write_verilog -include_pwr_gnd $cfg(top).final.v
trapeza_report
if {$drc > 0} { fail "detailed route left $drc DRC violations (route_drc.rpt)" }
