# Power-on latch layout: the PMOS row (output and sense inverters, the latch's hold device) over
# the NMOS row (output and sense inverters, the vccd sense device and the L 20 keeper), each NMOS
# under the PMOS that shares its gate, and the two MIM capacitors to the right: Cup from the sense
# node to vdd and Cdown from sense_b to vss. Sizes and connections come from the block's netlist;
# the rows' wiring is drawn by layout/rows.tcl.

source [file join [file dirname [info script]] rows.tcl]
start power_on
foreach name {Cup Cdown} {
  if {![string match *cap_mim_m3* [model_of $name]]} {error "$name is no MIM capacitor"}
}

# PMOS rings abutted in one n-well at vdd, NMOS rings 0.75 um apart (their HV implants), the NMOS
# row shifted so that the via pads of each shared gate net overlap; the middle channel has three
# levels
set p_edge 0
set p_end [row pfet {Mp_out Mp_inv Mp_hold} 0 $p_edge {0 0}]
set n_edge [expr {$p_edge - 620}]
set n_end [row nfet {Mn_out Mn_inv Mn_sense Mn_keep} -30 $n_edge {150 150 150}]
lassign [ring_span] low high
set base [dict create top [expr {$high + 150}] middle [expr {$p_edge - 150}] bottom [expr {$low - 150}]]

# MIM capacitors past the rows' end. Each plate's metal3 edge strip (186 to 106 outside the top
# plate) and its top plate's metal4, through via3, reach the jogs of their nets on metal3, with
# every via2 clear of the plates: Cup's top 3 um under the top channel, both its ends upwards to
# sense and vdd; Cdown's bottom 2 um over the bottom channel's vss, its top plate upwards to sense_b
# on the top channel's third level
set x [expr {max($p_end, $n_end) + 600}]
foreach name {Cup Cdown} {
  set half_w [expr {round([width_of $name] * 100)}]
  set half_l [expr {round([length_of $name] * 100)}]
  set x [expr {$x + $half_w + 186}]
  if {$name eq "Cup"} {
    set y [expr {[level_y top 0] - 600 - $half_l}]
  } else {
    set y [expr {[level_y bottom 1] + 440 + $half_l}]
  }
  place $name sky130_fd_pr__cap_mim_m3_1 $x $y 0 w [width_of $name] l [length_of $name] nx 1 ny 1
  dict set plate $name [list $x $y $half_w $half_l]
  set x [expr {$x + $half_w + 600}]
}
proc plate_strip {name} {
  global plate
  lassign [dict get $plate $name] x y half_w half_l
  return [expr {$x - $half_w - 146}]
}

# risers of the nets that reach more than one channel, clear of each other and of the pins
set preset_x [expr {[dict get $centre Mp_out] + 292}]
set sense_b_x [expr {[dict get $centre Mp_inv] + 326}]
set sense_x [expr {[dict get $centre Mn_sense] - 110}]
set cup_x [lindex [dict get $plate Cup] 0]
set cdown_x [lindex [dict get $plate Cdown] 0]

# each net: its riser's x and its jogs {channel level ?x the jog must reach?}; the top channel's
# sense, vdd and sense_b jogs reach on to the capacitors
net sense $sense_x {middle 0} [list top 0 $cup_x] {bottom 0}
net sense_b $sense_b_x {middle 1} {top 0} [list top 2 $cdown_x] {bottom 0}
net preset $preset_x {top 0} {bottom 0}
net vccd {} {middle 2}
net vdd {} [list top 1 [plate_strip Cup]]
net vss {} [list bottom 1 [plate_strip Cdown]]

# top plates up through via3 to their jogs, bottom plates' edge strips to theirs
foreach {name top_net bottom_net bottom_level} {Cup sense vdd {top 1} Cdown sense_b vss {bottom 1}} {
  lassign [dict get $plate $name] x y half_w half_l
  set via [expr {$y + $half_l + 440}]
  rect metal4 [expr {$x - 46}] [expr {$y + $half_l - 39}] [expr {$x + 46}] [expr {$via + 46}]
  rect metal3 [expr {$x - 46}] [expr {$via - 38}] [expr {$x + 46}] [expr {$via + 38}]
  rect via3 [expr {$x - 32}] [expr {$via - 32}] [expr {$x + 32}] [expr {$via + 32}]
  set level [level_y top [expr {$top_net eq "sense" ? 0 : 2}]]
  rect metal3 [expr {$x - 38}] $via [expr {$x + 38}] $level
  via2 $x $level
  set strip [plate_strip $name]
  set level [level_y {*}$bottom_level]
  set edge [expr {$bottom_net eq "vdd" ? $y + $half_l + 40 : $y - $half_l - 40}]
  rect metal3 [expr {$strip - 40}] $edge [expr {$strip + 40}] $level
  via2 $strip $level
}
finish
