# Output array layout: the unit PMOS in one row with every leg spread about the centre, each
# under its own R4 unit over an n-well at vdd, and the leg switches with their break-before-make
# gates in a PMOS row and an NMOS row below. Every net runs on its own metal2 track in the
# channel its terminals reach, and tracks of one net join on metal3 at the right-hand end.
# Sizes and connections come from the array's netlist. Units are Magic's internal 5 nm grid.

set netlist $env(NETLIST)
set gds $env(GDS)

source [file join [file dirname [info script]] draw.tcl]

# units are the W 1 L 20 PMOS, each with the resistor on its source
set units {}
set resistors {}
set logic_p {}
set logic_n {}
foreach name [read_netlist $netlist] {
  set model [model_of $name]
  if {[string match *res_xhigh_po* $model]} {
    lappend resistors $name
  } elseif {[string match *pfet* $model] && [length_of $name] == 20 && [width_of $name] == 1} {
    lappend units $name
  } elseif {[string match *pfet* $model]} {
    lappend logic_p $name
  } elseif {[string match *nfet* $model]} {
    lappend logic_n $name
  } else {
    error "output array: no place for $name ($model)"
  }
}
foreach name $resistors {
  dict set resistor_on [lindex [nodes $name] 0] $name
}

# Groups by gate, largest first, each spread over the slots still free
set groups {}
foreach name $units {dict lappend groups [lindex [nodes $name] 1] $name}
set order [lsort -command {apply {{a b} {
  global groups
  expr {[llength [dict get $groups $b]] - [llength [dict get $groups $a]]}
}}} [dict keys $groups]]
set count [llength $units]
set row {}
for {set k 0} {$k < $count} {incr k} {lappend row ""}
foreach gate $order {
  set members [dict get $groups $gate]
  set free {}
  for {set k 0} {$k < $count} {incr k} {
    if {[lindex $row $k] eq ""} {lappend free $k}
  }
  set taken [llength $members]
  for {set j 0} {$j < $taken} {incr j} {
    set slot [lindex $free [expr {int(floor(($j + 0.5) * [llength $free] / $taken))}]]
    lset row $slot [lindex $members $j]
  }
}

load output_array -force
snap internal
drc off


# Geometry of the generators at these sizes, as in the core: units turned on end 604 apart,
# pads 2006 to 2052 from the centre, gate strip 141 to 187 to the right.
set pitch 604
set row_y 0
set left_edge [expr {-$pitch}]
set right_edge [expr {$count * $pitch}]
for {set k 0} {$k < $count} {incr k} {
  set name [lindex $row $k]
  place $name sky130_fd_pr__pfet_g5v0d10v5 [expr {$k * $pitch}] $row_y 1 \
    w 1 l 20 nf 1 m 1 guard 1 full_metal 1 viagb [expr {$k == 0 ? 100 : 0}]
  want units [lindex [nodes $name] 0]
  want units [lindex [nodes $name] 1]
}

# R4 units over one n-well that joins the units' well, bottoms aligned, dummies at both ends
set longest 0
foreach name $resistors {set longest [expr {max($longest, [length_of $name])}]}
set well_bottom [expr {$row_y + 2258 - 10}]
set head_bottom [expr {$well_bottom + 645 - 200}]
set top_track [expr {$well_bottom + 2 * ($longest * 100 + 645) + 300}]
for {set k -1} {$k <= $count} {incr k} {
  set x [expr {$k * $pitch}]
  if {$k < 0 || $k == $count} {
    set name "dummy_$k"
    set length [length_of [lindex $resistors 0]]
  } else {
    set unit [lindex $row $k]
    set name [dict get $resistor_on [lindex [nodes $unit] 2]]
    set length [length_of $name]
  }
  set half [expr {$length * 100}]
  set resistor_y [expr {$well_bottom + $half + 645}]
  set head_top [expr {$resistor_y + $half + 200}]
  place $name sky130_fd_pr__res_xhigh_po_0p35 $x $resistor_y 0 \
    w 0.35 l $length m 1 nx 1 guard 1 n_guard 1 hv_guard 1 viagr 100
  rect metal1 [expr {$x - 25}] $head_top [expr {$x + 25}] $top_track
  via1 $x $top_track
  rect metal1 [expr {$x + 198}] [expr {$resistor_y + $half + 500}] [expr {$x + 244}] $top_track
  via1 [expr {$x + 221}] $top_track
  if {[string match dummy* $name]} {
    rect metal1 [expr {$x - 25}] [expr {$head_bottom - 40}] [expr {$x + 244}] [expr {$head_bottom + 40}]
  } else {
    rect metal1 [expr {$x - 40}] [expr {$row_y + 2006}] [expr {$x + 40}] $head_bottom
    # named as in the schematic, so that a bench can give the node a starting guess
    box [expr {$x - 40}] [expr {$row_y + 2200}] [expr {$x + 40}] [expr {$row_y + 2280}]
    label [lindex [nodes $unit] 2] FreeSans 0.1 0 0 0 c metal1
  }
}
rect metal2 [expr {$left_edge - 400}] [expr {$top_track - 28}] [expr {$right_edge + 200}] [expr {$top_track + 28}]
set rail_x [expr {$left_edge - 200}]
rect metal1 $rail_x [expr {$row_y - 100}] -285 [expr {$row_y + 100}]
via1 $rail_x $row_y
rect metal2 [expr {$rail_x - 28}] $row_y [expr {$rail_x + 28}] $top_track

# logic rows
set p_row [row_of $logic_p p_gates p_pads 0]
set n_row [row_of $logic_n n_gates n_pads 150]

# channels from the top: under the units, under the PMOS row, under the NMOS row
dict set tracks_of_net vdd $top_track
below_units $row $pitch $row_y $p_row $n_row


# tracks joined past the right-hand end, and the ports
set p_end [lindex [lindex $p_row end] 1]
set n_end [lindex [lindex $n_row end] 1]
join_tracks [expr {$left_edge - 400}] [expr {max($right_edge, $p_end + 1000, $n_end + 1000) + 400}]
label_ports $netlist [expr {$left_edge - 400}]

select top cell
drc on
gds write $gds
quit -noprompt
