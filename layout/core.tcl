# Core layout: M3 and M4 units in one common-centroid row under a row of R3 units, R1 and
# dummies over p-substrate, with M1 and M2 below. Sizes and counts come from the core's
# netlist, so the drawing follows the schematic. Units are Magic's internal 5 nm grid.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     layout/core.tcl  (with NETLIST and GDS in the environment)

source [file join [file dirname [info script]] draw.tcl]

# devices of the netlist: the unit PMOS of M3 and M4, R3 units and R1, and the rest
set pmos_units {}
set r3_units {}
set other_p {}
set other_n {}
set capacitors {}
foreach name [read_netlist $netlist] {
  set model [model_of $name]
  if {[regexp {^M[34]\[} $name]} {
    lappend pmos_units $name
  } elseif {[string match R3* $name]} {
    lappend r3_units $name
  } elseif {$name eq "R1"} {
  } elseif {[string match *pfet* $model]} {
    lappend other_p $name
  } elseif {[string match *nfet* $model]} {
    lappend other_n $name
  } elseif {[string match *cap_mim_m3* $model]} {
    lappend capacitors $name
  } else {
    error "core: no place for $name ($model)"
  }
}
if {![info exists device(R1)]} {error "core netlist has no R1"}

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
foreach name $r3_units {dict set r3_on [lindex [nodes $name] 0] $name}
foreach name $m3_names {dict set r3_of $name [dict get $r3_on [lindex [nodes $name] 2]]}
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

# channels under the unit row, the other PMOS and the NMOS
foreach name $row {
  want units [lindex [nodes $name] 0]
  want units [lindex [nodes $name] 1]
}
set p_row [row_of $other_p p_gates p_pads 0]
set n_row [row_of [lsort -dictionary $other_n] n_gates n_pads 150]
foreach name $capacitors {
  foreach net [lrange [nodes $name] 0 1] {want n_pads $net}
}
dict set tracks_of_net vdd $top_track_vdd
dict lappend tracks_of_net vss $top_track_vss
lassign [below_units $row $pitch $row_y $p_row $n_row] p_y n_y

# MIM capacitors beside the NMOS row: the bottom plate (metal3) and the top plate (metal4,
# brought down past the plate through via3) each reach their track on metal3
set n_end [expr {[llength $n_row] ? [lindex [lindex $n_row end] 1] + 2000 : 0}]
set x $n_end
foreach name $capacitors {
  lassign [nodes $name] top bottom
  set half_w [expr {[width_of $name] * 100}]
  set half_l [expr {[length_of $name] * 100}]
  if {$half_l + 40 > [tallest $n_row] + 200} {error "$name is taller than the NMOS row"}
  set x [expr {$x + $half_w + 600}]
  place $name sky130_fd_pr__cap_mim_m3_1 $x $n_y 0 w [width_of $name] l [length_of $name] nx 1 ny 1
  mim_plates $x $n_y $half_w $half_l [dict get $track_of n_pads $bottom] [dict get $track_of n_pads $top]
  set x [expr {$x + $half_w + 600}]
  set n_end $x
}


# R1's lower end to the first track of its net, on metal3 over the unit row
set r1_net [lsearch -inline -not -exact [lrange [nodes R1] 0 1] vss]
if {[lsearch -exact [lrange [nodes R1] 0 1] vss] < 0} {error "R1 has no end at vss"}
set r1_track [lindex [dict get $tracks_of_net $r1_net] 0]
via1 $r1_x $r1_bottom
via2 $r1_x $r1_bottom
rect metal3 [expr {$r1_x - 34}] $r1_track [expr {$r1_x + 34}] $r1_bottom
via2 $r1_x $r1_track

# tracks joined past the right-hand end, and the ports
set p_end [expr {[llength $p_row] ? [lindex [lindex $p_row end] 1] : 0}]
join_tracks [expr {$left_edge - 400}] [expr {max($right_edge, $p_end + 2500, $n_end + 2500) + 400}]
label_ports $netlist [expr {$left_edge - 400}]

select top cell
drc on
gds write $gds
quit -noprompt
