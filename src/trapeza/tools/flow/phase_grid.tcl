# SPDX-License-Identifier: Apache-2.0
# The trapeza phase and rail grid (docs/block.md), drawn as special wires with odb:
#  - per row, four met2 stripes of nets PC0..PC3 at the template's track heights
#    (odd rows are MX: the tracks mirror inside the row);
#  - per instance with a PC pin, ONE via1 (M1M2_PR_R) where its met1 riser crosses the
#    stripe of the phase its PC pin is connected to in the Verilog; none on the other three;
#  - on the right, one met3 strap per phase joining that phase's stripes of all rows (via2);
#  - met1 VPWR/VGND rails on the row edges; on the left a met1 VGND strap and a met2 VPWR
#    strap (via1) join the rails of all rows;
#  - block pins for PC0..PC3, VPWR and VGND on their straps.
# Numbers come in the dict `g` (um) from config.tcl.

proc trapeza_dbu {um} { return [expr {round($um * [[ord::get_db_block] getDefUnits])}] }

proc trapeza_mark_special {phases} {
  set block [ord::get_db_block]
  foreach n [concat $phases {VPWR VGND}] {
    set net [$block findNet $n]
    if {$net eq "NULL" || $net eq ""} { fail "net $n not in the netlist" }
    $net setSpecial
    if {[string match PC* $n]} { $net setSigType CLOCK }
  }
  [$block findNet VPWR] setSigType POWER
  [$block findNet VGND] setSigType GROUND
}

proc trapeza_check_taps {tap max_um} {
  # Every instance with devices lies within max_um (centre to edge) of a tap in its row.
  set block [ord::get_db_block]
  set max [trapeza_dbu $max_um]
  set taps [dict create]
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $tap} {
      set bb [$inst getBBox]
      dict lappend taps [$bb yMin] [expr {([$bb xMin] + [$bb xMax]) / 2}]
    }
  }
  set worst 0
  foreach inst [$block getInsts] {
    set m [[$inst getMaster] getName]
    if {$m eq $tap || [string match *fill* $m]} continue
    set bb [$inst getBBox]
    if {![dict exists $taps [$bb yMin]]} { fail "no tap in the row of [$inst getName]" }
    foreach x [list [$bb xMin] [$bb xMax]] {
      set d 1e12
      foreach t [dict get $taps [$bb yMin]] { set d [expr {min($d, abs($x - $t))}] }
      set worst [expr {max($worst, $d)}]
    }
  }
  puts "TRAPEZA_TAP_WORST_UM [expr {$worst / double([[ord::get_db_block] getDefUnits])}]"
  if {$worst > $max} { fail "a cell lies [expr {$worst / 1000.0}] um from its nearest tap (> $max_um)" }
}

proc trapeza_box {sw layer x0 y0 x1 y1} {
  odb::dbSBox_create $sw $layer [trapeza_dbu $x0] [trapeza_dbu $y0] [trapeza_dbu $x1] [trapeza_dbu $y1] STRIPE
}

proc trapeza_via {sw via x y} {
  odb::dbSBox_create $sw $via [trapeza_dbu $x] [trapeza_dbu $y] STRIPE
}

proc trapeza_pin {net layer x0 y0 x1 y1} {
  set bt [[ord::get_db_block] findBTerm [$net getName]]
  if {$bt eq "NULL" || $bt eq ""} { fail "no block port [$net getName]" }
  set bp [odb::dbBPin_create $bt]
  odb::dbBox_create $bp $layer [trapeza_dbu $x0] [trapeza_dbu $y0] [trapeza_dbu $x1] [trapeza_dbu $y1]
  $bp setPlacementStatus FIRM
}

proc trapeza_phase_grid {phases g} {
  set block [ord::get_db_block]
  set tech [ord::get_db_tech]
  set u [$block getDefUnits]
  set m1 [$tech findLayer met1]; set m2 [$tech findLayer met2]; set m3 [$tech findLayer met3]
  set v12 [$tech findVia M1M2_PR_R]
  set v12p [$tech findVia M1M2_PR]
  set v23 [$tech findVia M2M3_PR_R]
  set H [dict get $g height]
  set cx0 [dict get $g core_x0]; set cx1 [dict get $g core_x1]
  set pcy [dict get $g pc_y]; set pcw [dict get $g pc_w]
  set rw [dict get $g rail_w]

  # rows, bottom to top
  set rows {}
  foreach row [$block getRows] {
    lappend rows [list [expr {[[$row getBBox] yMin] / double($u)}] [$row getOrient]]
  }
  set rows [lsort -real -index 0 $rows]

  # phase stripes and straps
  set ys [dict create]
  foreach ph $phases k {0 1 2 3} {
    set net [$block findNet $ph]
    set sw [odb::dbSWire_create $net ROUTED]
    set sx [expr {[dict get $g pc_strap_x0] + $k * [dict get $g pc_strap_pitch]}]
    set sw_w [dict get $g pc_strap_w]
    set lo 1e9; set hi -1e9
    foreach r $rows {
      lassign $r y0 o
      set y [expr {$o eq "R0" ? $y0 + [lindex $pcy $k] : $y0 + $H - [lindex $pcy $k]}]
      dict set ys $ph $y0 $y
      trapeza_box $sw $m2 $cx0 [expr {$y - $pcw / 2}] [expr {$sx + $sw_w}] [expr {$y + $pcw / 2}]
      trapeza_via $sw $v23 [expr {$sx + $sw_w / 2}] $y
      set lo [expr {min($lo, $y)}]; set hi [expr {max($hi, $y)}]
    }
    set s0 [expr {$lo - $pcw / 2}]; set s1 [expr {$hi + $pcw / 2}]
    trapeza_box $sw $m3 $sx $s0 [expr {$sx + $sw_w}] $s1
    trapeza_pin $net $m3 $sx $s0 [expr {$sx + $sw_w}] $s1
  }

  # rails on the row edges and the two straps on the left
  set gx [dict get $g vgnd_strap_x0]; set px [dict get $g vpwr_strap_x0]
  set sw_w [dict get $g pwr_strap_w]
  set edges {}
  foreach r $rows {
    lassign $r y0 o
    lappend edges [list $y0 [expr {$o eq "R0" ? "VGND" : "VPWR"}]]
  }
  lassign [lindex $rows end] y0 o
  lappend edges [list [expr {$y0 + $H}] [expr {$o eq "R0" ? "VPWR" : "VGND"}]]
  foreach n {VGND VPWR} {
    set net [$block findNet $n]
    set sw [odb::dbSWire_create $net ROUTED]
    set lo 1e9; set hi -1e9
    foreach e $edges {
      lassign $e y en
      if {$en ne $n} continue
      set x0 [expr {$n eq "VGND" ? $gx : $px}]
      trapeza_box $sw $m1 $x0 [expr {$y - $rw / 2}] $cx1 [expr {$y + $rw / 2}]
      if {$n eq "VPWR"} {
        foreach dx {0.25 0.75} { trapeza_via $sw $v12p [expr {$px + $dx}] $y }
      }
      set lo [expr {min($lo, $y - $rw / 2)}]; set hi [expr {max($hi, $y + $rw / 2)}]
    }
    if {$n eq "VGND"} {
      trapeza_box $sw $m1 $gx $lo [expr {$gx + $sw_w}] $hi
      trapeza_pin $net $m1 $gx $lo [expr {$gx + $sw_w}] $hi
    } else {
      trapeza_box $sw $m2 $px $lo [expr {$px + $sw_w}] $hi
      trapeza_pin $net $m2 $px $lo [expr {$px + $sw_w}] $hi
    }
  }

  return $ys
}

proc trapeza_phase_vias {phases g ys} {
  # one via1 per PC pin, on the stripe of the phase its net names
  set block [ord::get_db_block]
  set tech [ord::get_db_tech]
  set u [$block getDefUnits]
  set v12 [$tech findVia M1M2_PR_R]
  set n 0
  foreach inst [$block getInsts] {
    set it [$inst findITerm PC]
    if {$it eq "NULL" || $it eq ""} continue
    set net [$it getNet]
    if {$net eq "NULL" || $net eq ""} { fail "[$inst getName]: PC pin unconnected" }
    set k [lsearch -exact $phases [$net getName]]
    if {$k < 0} { fail "[$inst getName]: PC pin on net [$net getName], not a phase" }
    set master [$inst getMaster]
    set best {}; set bh -1
    foreach mp [[$it getMTerm] getMPins] {
      foreach b [$mp getGeometry] {
        if {[[$b getTechLayer] getName] ne "met1"} continue
        set h [expr {[$b yMax] - [$b yMin]}]
        if {$h > $bh} { set bh $h; set best [list [$b xMin] [$b yMin] [$b xMax] [$b yMax]] }
      }
    }
    if {$best eq ""} { fail "[$master getName]: PC pin has no met1 riser" }
    lassign $best rx0 ry0 rx1 ry1
    set bb [$inst getBBox]
    set o [$inst getOrient]
    set W [$master getWidth]; set Hm [$master getHeight]
    set rx [expr {($rx0 + $rx1) / 2.0}]
    if {$o eq "MY" || $o eq "R180"} { set rx [expr {$W - $rx}] }
    if {$o eq "MX" || $o eq "R180"} {
      set ry0f [expr {$Hm - $ry1}]; set ry1f [expr {$Hm - $ry0}]
    } else { set ry0f $ry0; set ry1f $ry1 }
    set y0 [expr {[$bb yMin] / double($u)}]
    set y ""
    dict for {ry yy} [dict get $ys [lindex $phases $k]] {
      if {abs($ry - $y0) < 1e-6} { set y $yy }
    }
    if {$y eq ""} { fail "[$inst getName]: not on a row" }
    set ylo [expr {$y0 + $ry0f / double($u)}]; set yhi [expr {$y0 + $ry1f / double($u)}]
    if {$y - 0.16 < $ylo || $y + 0.16 > $yhi} {
      fail "[$inst getName]: PC riser ($ylo..$yhi) does not cross stripe [lindex $phases $k] at $y"
    }
    set sw [odb::dbSWire_create $net ROUTED]
    trapeza_via $sw $v12 [expr {([$bb xMin] + $rx) / double($u)}] $y
    puts "TRAPEZA_VIA [$inst getName] [lindex $phases $k] [expr {([$bb xMin] + $rx) / double($u)}] $y"
    incr n
  }
  return $n
}

proc trapeza_report {} {
  set block [ord::get_db_block]
  set u [$block getDefUnits]
  set die [$block getDieArea]
  puts "TRAPEZA_STAT die_um [expr {[$die dx] / double($u)}] [expr {[$die dy] / double($u)}]"
  set core [$block getCoreArea]
  puts "TRAPEZA_STAT core_um [expr {[$core dx] / double($u)}] [expr {[$core dy] / double($u)}]"
  puts "TRAPEZA_STAT rows [llength [$block getRows]]"
  set cnt [dict create]
  set area 0
  foreach inst [$block getInsts] {
    set m [$inst getMaster]
    dict incr cnt [$m getName]
    set area [expr {$area + [$m getWidth] * double([$m getHeight])}]
  }
  dict for {m c} $cnt { puts "TRAPEZA_CELLS $m $c" }
  puts "TRAPEZA_STAT cell_area_um2 [expr {$area / $u / $u}]"
}
