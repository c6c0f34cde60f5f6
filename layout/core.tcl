# Core layout: M3 and M4 units in one common-centroid row under a row of R3 units, R1 and
# dummies over p-substrate, with M1 and M2 below. Sizes and counts come from the core's
# netlist, so the drawing follows the schematic. Units are Magic's internal 5 nm grid.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     layout/core.tcl  (with NETLIST and GDS in the environment)

set netlist $env(NETLIST)
set gds $env(GDS)

source [file join [file dirname [info script]] draw.tcl]

# devices of the netlist
set pmos_units {}
set r3_units {}
set m1_units {}
foreach name [read_netlist $netlist] {
  switch -glob -- $name {
    M3* - M4* {lappend pmos_units $name}
    R3* {lappend r3_units $name}
    M1* {lappend m1_units $name}
  }
}
foreach required {M2 R1} {
  if {![info exists device($required)]} {error "core netlist has no $required"}
}

# M3 units spread evenly over the M4 units, symmetric about the row's centre
set m3_names [lsort -dictionary [lsearch -all -inline $pmos_units M3*]]
set m4_names [lsort -dictionary [lsearch -all -inline $pmos_units M4*]]
set count [expr {[llength $m3_names] + [llength $m4_names]}]
set row {}
for {set k 0} {$k < $count} {incr k} {lappend row ""}
set slots [llength $m3_names]
for {set j 0} {$j < $slots} {incr j} {
  set k [expr {int(floor(($j + 0.5) * $count / $slots))}]
  lset row $k [lindex $m3_names $j]
}
set next 0
for {set k 0} {$k < $count} {incr k} {
  if {[lindex $row $k] eq ""} {
    lset row $k [lindex $m4_names $next]
    incr next
  }
}
set centre_slot [expr {$count / 2}]
while {[string match M3* [lindex $row $centre_slot]]} {incr centre_slot}

load core -force
snap internal
drc off

# Geometry of the generators at these sizes, measured from their output: a unit PMOS turned
# on end has its pads 2006 to 2052 from its centre and its gate strips 141 to 187 to each
# side. Units 604 apart share their guard stripes.
set pitch 604
set row_y 0
set x_first 0
set x_last [expr {($count - 1) * $pitch}]

# row of unit PMOS
for {set k 0} {$k < $count} {incr k} {
  set name [lindex $row $k]
  set x [expr {$k * $pitch}]
  set top_guard_via [expr {[string match M4* $name] ? 100 : 0}]
  place $name sky130_fd_pr__pfet_g5v0d10v5 $x $row_y 1 \
    w [width_of $name] l [length_of $name] nf 1 m 1 guard 1 full_metal 1 viagl $top_guard_via
}

# resistor row: one resistor over each PMOS, R1 over the centre M4, a dummy at each end
set resistor_bottom [expr {$row_y + 2258 + 400}]
set r3_length [length_of [lindex $r3_units 0]]
set r3_of {}
foreach name $m3_names {
  regexp {\[(\d+)\]} $name -> index
  dict set r3_of $name "R3\[$index\]"
}
set resistors {}
lappend resistors [list dummy_left -1]
for {set k 0} {$k < $count} {incr k} {
  set name [lindex $row $k]
  if {[string match M3* $name]} {
    lappend resistors [list [dict get $r3_of $name] $k]
  } elseif {$k == $centre_slot} {
    lappend resistors [list R1 $k]
  } else {
    lappend resistors [list dummy_$k $k]
  }
}
lappend resistors [list dummy_right $count]

set top_track_vdd [expr {$resistor_bottom + 2 * ($r3_length * 100 + 546) + 500}]
set top_track_vss [expr {$top_track_vdd + 200}]
foreach entry $resistors {
  lassign $entry name k
  set x [expr {$k * $pitch}]
  set length [expr {$name eq "R1" ? [length_of R1] : $r3_length}]
  set half [expr {$length * 100}]
  set y [expr {$resistor_bottom + $half + 546}]
  place $name sky130_fd_pr__res_xhigh_po_0p35 $x $y 0 \
    w 0.35 l $length m 1 nx 1 guard 1 viagr 100
  set head_top [expr {$y + $half + 200}]
  set head_bottom [expr {$y - $half - 200}]

  # guard ring to vss through its right stripe
  rect metal1 [expr {$x + 131}] [expr {$y + $half + 400}] [expr {$x + 165}] $top_track_vss
  via1 [expr {$x + 148}] $top_track_vss

  if {[string match R3* $name]} {
    # top to vdd, bottom to its M3 source
    rect metal1 [expr {$x - 25}] $head_top [expr {$x + 25}] $top_track_vdd
    via1 $x $top_track_vdd
    rect metal1 [expr {$x - 40}] [expr {$row_y + 2006}] [expr {$x + 40}] $head_bottom
  } elseif {$name eq "R1"} {
    # top to vss, bottom to b below the PMOS row
    rect metal1 [expr {$x - 25}] $head_top [expr {$x + 25}] $top_track_vss
    via1 $x $top_track_vss
    set r1_x $x
    set r1_bottom $head_bottom
  } else {
    # dummies shorted to the guard ring
    rect metal1 [expr {$x - 25}] $head_top [expr {$x + 25}] $top_track_vss
    via1 $x $top_track_vss
    rect metal1 [expr {$x - 25}] [expr {$head_bottom - 40}] [expr {$x + 165}] [expr {$head_bottom + 40}]
  }
}
set left_edge [expr {-$pitch}]
set right_edge [expr {$count * $pitch}]
rect metal2 [expr {$left_edge - 200}] [expr {$top_track_vdd - 28}] [expr {$right_edge + 200}] [expr {$top_track_vdd + 28}]
rect metal2 [expr {$left_edge - 200}] [expr {$top_track_vss - 28}] [expr {$right_edge + 200}] [expr {$top_track_vss + 28}]

# M4 sources to the guard ring, whose top segments join across each M4 unit, and the
# guard ring up to vdd on the left. An M3 source passes over its own segment on metal1.
foreach name $m4_names {
  set k [lsearch -exact $row $name]
  set x [expr {$k * $pitch}]
  rect metal1 [expr {$x - 100}] [expr {$row_y + 2006}] [expr {$x + 100}] [expr {$row_y + 2180}]
  rect metal1 [expr {$x - 302}] [expr {$row_y + 2140}] [expr {$x + 302}] [expr {$row_y + 2186}]
}
if {![string match M4* [lindex $row 0]]} {error "the row must start with an M4 unit"}
set rail_x [expr {$left_edge - 200}]
rect metal1 $rail_x [expr {$row_y + 2140}] 0 [expr {$row_y + 2186}]
via1 $rail_x [expr {$row_y + 2163}]
rect metal2 [expr {$rail_x - 28}] [expr {$row_y + 2163}] [expr {$rail_x + 28}] $top_track_vdd

# channel under the PMOS row: pbias, a, b
set track_pbias [expr {$row_y - 2258 - 300}]
set track_a [expr {$track_pbias - 160}]
set track_b [expr {$track_a - 160}]
foreach name $row {
  set k [lsearch -exact $row $name]
  set x [expr {$k * $pitch}]
  set drain [lindex [nodes $name] 0]
  set target [expr {$drain eq "pbias" ? $track_pbias : $track_a}]
  rect metal1 [expr {$x - 40}] [expr {$row_y - 2006}] [expr {$x + 40}] $target
  via1 $x $target
  rect metal1 [expr {$x + 141}] [expr {$row_y - 1996}] [expr {$x + 187}] $track_pbias
  via1 [expr {$x + 164}] $track_pbias
}

# R1's bottom to b, on metal3 over the PMOS row
via1 $r1_x $r1_bottom
via2 $r1_x $r1_bottom
rect metal3 [expr {$r1_x - 34}] $track_b [expr {$r1_x + 34}] $r1_bottom
via2 $r1_x $track_b

# M1 units and M2 in one row, tops aligned under the channel
set m1_names [lsort -dictionary $m1_units]
set m1_width [width_of [lindex $m1_names 0]]
set m1_length [length_of [lindex $m1_names 0]]
set ring_top [expr {$track_b - 400}]
set m1_half_width [expr {$m1_width * 100}]
set m1_y [expr {$ring_top - $m1_half_width - 210}]
set m1_gate [expr {$m1_length * 100}]
# Units 0.75 um apart, because their HV implants may not come closer, so every source goes to vss.
set m1_pitch [expr {2 * ($m1_gate + 163) + 150}]
set ring_bottom [expr {$m1_y - $m1_half_width - 210}]
set track2_a [expr {$ring_bottom - 300}]
set track2_vss [expr {$track2_a - 160}]
set track2_pbias [expr {$track2_vss - 160}]
set track2_b [expr {$track2_pbias - 160}]

set k 0
foreach name $m1_names {
  set x [expr {$k * $m1_pitch}]
  place $name sky130_fd_pr__nfet_g5v0d10v5 $x $m1_y 0 \
    w $m1_width l $m1_length nf 1 m 1 guard 1 full_metal 1 botc 0 viagl 100
  set pad [expr {$m1_gate + 6}]
  # gate up to b, source to the guard ring, drain down to a
  rect metal1 [expr {$x - 40}] [expr {$m1_y + $m1_half_width + 32}] [expr {$x + 40}] $track_b
  via1 $x $track_b
  rect metal1 [expr {$x - $pad - 174}] [expr {$m1_y - 500}] [expr {$x - $pad}] [expr {$m1_y + 500}]
  rect metal1 [expr {$x + $pad}] [expr {$m1_y - $m1_half_width}] [expr {$x + $pad + 46}] $track2_a
  via1 [expr {$x + $pad + 23}] $track2_a
  rect metal1 [expr {$x - $pad - 46}] [expr {$m1_y - $m1_half_width}] [expr {$x - $pad}] $track2_vss
  via1 [expr {$x - $pad - 23}] $track2_vss
  incr k
}

set m2_width [width_of M2]
set m2_length [length_of M2]
set m2_half_width [expr {$m2_width * 100}]
set m2_gate [expr {$m2_length * 100}]
set m2_x [expr {($k - 1) * $m1_pitch + $m1_gate + 163 + 1000 + $m2_gate + 163}]
set m2_y [expr {$ring_top - $m2_half_width - 210}]
place M2 sky130_fd_pr__nfet_g5v0d10v5 $m2_x $m2_y 0 \
  w $m2_width l $m2_length nf 1 m 1 guard 1 full_metal 1 botc 0 viagl 100
set pad [expr {$m2_gate + 6}]
rect metal1 [expr {$m2_x - 40}] [expr {$m2_y + $m2_half_width + 32}] [expr {$m2_x + 40}] $track_a
via1 $m2_x $track_a
rect metal1 [expr {$m2_x - $pad - 46}] [expr {$m2_y - $m2_half_width}] [expr {$m2_x - $pad}] $track2_b
via1 [expr {$m2_x - $pad - 23}] $track2_b
rect metal1 [expr {$m2_x + $pad}] [expr {$m2_y - $m2_half_width}] [expr {$m2_x + $pad + 46}] $track2_pbias
via1 [expr {$m2_x + $pad + 23}] $track2_pbias
set stripe [expr {$m2_gate + 180}]
rect metal1 [expr {$m2_x - $stripe}] [expr {$m2_y - $m2_half_width}] [expr {$m2_x - $stripe + 34}] $track2_vss
via1 [expr {$m2_x - $stripe + 17}] $track2_vss

# tracks, the links between the two channels, and the vss link to the top
set links_x [expr {max($right_edge, $m2_x + $stripe) + 400}]
foreach track [list $track_pbias $track_a $track_b $track2_a $track2_vss $track2_pbias $track2_b] {
  rect metal2 [expr {$left_edge - 400}] [expr {$track - 28}] [expr {$links_x + 400}] [expr {$track + 28}]
}
set link 0
foreach {upper lower} [list $track_pbias $track2_pbias $track_a $track2_a $track_b $track2_b] {
  set x [expr {$links_x + $link * 200}]
  via2 $x $upper
  via2 $x $lower
  rect metal3 [expr {$x - 34}] $lower [expr {$x + 34}] $upper
  incr link
}
set vss_link_x [expr {$left_edge - 400}]
via2 $vss_link_x $top_track_vss
via2 $vss_link_x $track2_vss
rect metal3 [expr {$vss_link_x - 34}] $track2_vss [expr {$vss_link_x + 34}] $top_track_vss

# ports on metal2
label_port vdd 1 metal2 [expr {$left_edge - 200}] [expr {$top_track_vdd - 28}] [expr {$left_edge}] [expr {$top_track_vdd + 28}]
label_port vss 2 metal2 [expr {$left_edge - 200}] [expr {$top_track_vss - 28}] [expr {$left_edge}] [expr {$top_track_vss + 28}]
label_port pbias 3 metal2 [expr {$left_edge - 200}] [expr {$track_pbias - 28}] [expr {$left_edge}] [expr {$track_pbias + 28}]
label_port a 4 metal2 [expr {$left_edge - 200}] [expr {$track_a - 28}] [expr {$left_edge}] [expr {$track_a + 28}]
label_port b 5 metal2 [expr {$left_edge - 200}] [expr {$track_b - 28}] [expr {$left_edge}] [expr {$track_b + 28}]

select top cell
drc on
gds write $gds
quit -noprompt
