# Output array layout, as abutted tiles. Each unit tile holds a unit PMOS turned on end, its R4
# unit over the shared n-well and the source node between them; the legs are spread about the
# centre of the row, with a dummy tile at each end. Straps cross every tile: vdd over the
# resistors, the gate straps (pbias and one per leg) over the units, summed under them. The
# cascode stands at the right-hand end. Below, the five leg drives are one tile each, drawn
# alike: a PMOS row over an NMOS row in columns that share their gate, the outputs on metal2
# and a short metal3 bus in the gap between the rows for the drive's own nets.
# Sizes and connections come from the array's netlist. Units are Magic's internal 5 nm grid.

source [file join [file dirname [info script]] draw.tcl]

set units {}
set resistors {}
foreach name [read_netlist $netlist] {
  set model [model_of $name]
  if {[string match *res_xhigh_po* $model]} {
    lappend resistors $name
  } elseif {[string match *pfet* $model] && [length_of $name] == 20 && [width_of $name] == 1} {
    lappend units $name
  } elseif {$name ne "MCASCODE" && ![regexp {^MP(ASS|ULLUP)} $name]} {
    error "output array: no place for $name ($model)"
  }
}
foreach name $resistors {dict set resistor_on [lindex [nodes $name] 0] $name}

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
# a dummy tile at each end
set row [list dummy_left {*}$row dummy_right]

load output_array -force
snap internal
drc off

# Unit tiles. The generators at these sizes, measured from their output: a unit PMOS turned on
# end is 2258 high on each side of its centre, its pads 2006 to 2052 from it and its gate strips
# 141 to 187 to each side; tiles 604 apart share their guard stripes. An R4 unit over its n-well
# guard is 645 + L * 100 high on each side, its heads 89 to 510 from its centre.
set pitch 604
set gate_nets [list pbias {*}[lsort -dictionary [lsearch -all -inline [dict keys $groups] leg_gate*]]]
set strap_y {}
set level -800
foreach net $gate_nets {dict set strap_y $net $level; incr level 160}
set summed_y -2400
set well_bottom [expr {2258 - 10}]
set head_bottom [expr {$well_bottom + 645 - 200}]
set r4_length [length_of [lindex $resistors 0]]
set vdd_y [expr {$well_bottom + 2 * ($r4_length * 100 + 645) + 300}]
set last [expr {[llength $row] - 1}]
for {set k 0} {$k <= $last} {incr k} {
  set x [expr {$k * $pitch}]
  set name [lindex $row $k]
  set dummy [string match dummy* $name]
  place $name sky130_fd_pr__pfet_g5v0d10v5 $x 0 1 w 1 l 20 nf 1 m 1 guard 1 full_metal 1 \
    viagb [expr {$k == 0 ? 100 : 0}]
  if {$dummy} {
    # gate strip joined to both pads, so that the dummy is shorted to vdd through its R4 dummy
    rect metal1 [expr {$x - 100}] 2006 [expr {$x + 187}] 2052
    rect metal1 [expr {$x - 100}] -2052 [expr {$x + 187}] -2006
    rect metal1 [expr {$x + 141}] -2052 [expr {$x + 187}] 2052
    set resistor "${name}_r4"
    set length $r4_length
  } else {
    lassign [nodes $name] drain gate source
    set resistor [dict get $resistor_on $source]
    set length [length_of $resistor]
    # drain down to summed, gate to its strap, source up to the R4 unit's lower head
    rect metal1 [expr {$x - 40}] [expr {$summed_y + 50}] [expr {$x + 40}] -2006
    via1 [expr {$x + 164}] [dict get $strap_y $gate]
    rect metal1 [expr {$x - 40}] 2006 [expr {$x + 40}] $head_bottom
    # named as in the schematic, so that a bench can give the node a starting guess
    box [expr {$x - 40}] 2200 [expr {$x + 40}] 2280
    label $source FreeSans 0.1 0 0 0 c metal1
  }
  # the R4 unit, its upper head and guard to the vdd strap
  unit_resistor $resistor $length $x $well_bottom $vdd_y $dummy
  if {$dummy} {
    rect metal1 [expr {$x - 40}] 2006 [expr {$x + 40}] $head_bottom
  }
}
set row_right [expr {$last * $pitch}]

# Cascode at the right-hand end, its well against the last tile's: source pad down to summed,
# drain pad up to the drain port, gate strip out to the pcas port
set cascode_x [expr {$row_right + 397 + 4297}]
place MCASCODE sky130_fd_pr__pfet_g5v0d10v5 $cascode_x 0 1 \
  w [width_of MCASCODE] l [length_of MCASCODE] nf 1 m 1 guard 1 full_metal 1
rect nwell $row_right -2258 $cascode_x 2258
rect hvi $row_right -2258 $cascode_x 2258
rect metal1 [expr {$cascode_x - 3900}] [expr {$summed_y + 50}] [expr {$cascode_x + 3900}] -2006
rect metal1 [expr {$cascode_x - 3900}] 2006 [expr {$cascode_x + 3900}] 2600
rect metal1 [expr {$cascode_x + 4041}] -100 [expr {$cascode_x + 4500}] 100
set right_edge [expr {$cascode_x + 4500}]

# summed strap, with its name for the benches that read it
rect metal1 $pitch [expr {$summed_y - 50}] [expr {$cascode_x + 3900}] [expr {$summed_y + 50}]
box [expr {2 * $pitch}] [expr {$summed_y - 50}] [expr {2 * $pitch + 100}] [expr {$summed_y + 50}]
label summed FreeSans 0.1 0 0 0 c metal1


# Leg drive tiles. Rows: PMOS with the gate contact below, NMOS with it above, the rails on
# their guard stripes. Measured from the generators at W 1: PMOS pads -64 to 136 about the
# placed centre, gate contact -151 to -105, guard stripe 244 to 290, well 362; NMOS pads -131
# to 69, gate contact 101 to 147, guard stripe -285 to -239, implant 328. Pads lie half + 6 to
# half + 52 to each side, half being L * 100.
set p_y -3100
set n_y [expr {$p_y - 1360}]
set up_y [expr {$p_y + 500}]
set bottom_y [expr {$n_y - 400}]
proc track_y {track} {global p_y; expr {$p_y - 420 - ($track - 1) * 140}}
# the drive's own nets on their metal3 track in the gap
set track_of {pass_gate 1 pullup_gate 1 pullup_delayed 2 pass_delay_mid 3 pullup_delay_mid 3
              pass_delayed 4 pass_stack 5 pullup_stack 5}

# Columns: PMOS, NMOS, their left and right pads, the gate and the side its tap goes to.
# vdd and vss go to the rails, pbias and leg_gate up to the straps over the units.
set columns {
  {MPASS_NAND_P1     {vdd pass_gate}          MPASS_NAND_N1     {pass_stack pass_gate}     trim_hv          -1}
  {MPASS_NAND_P2     {vdd pass_gate}          MPASS_NAND_N2     {pass_stack vss}           pullup_delayed    1}
  {MPASS_DELAY_P1    {vdd pass_delay_mid}     MPASS_DELAY_N1    {vss pass_delay_mid}       pass_gate        -1}
  {MPASS_DELAY_P2    {vdd pass_delayed}       MPASS_DELAY_N2    {vss pass_delayed}         pass_delay_mid   -1}
  {MPASS             {pbias leg_gate}         {}                {}                         pass_gate         0}
  {MPULLUP_NAND_P1   {vdd pullup_gate}        MPULLUP_NAND_N1   {pullup_stack pullup_gate} trim_hv_b        -1}
  {MPULLUP_NAND_P2   {vdd pullup_gate}        MPULLUP_NAND_N2   {pullup_stack vss}         pass_delayed      1}
  {MPULLUP_DELAY_P1  {vdd pullup_delay_mid}   MPULLUP_DELAY_N1  {vss pullup_delay_mid}     pullup_gate      -1}
  {MPULLUP_DELAY_P2  {vdd pullup_delayed}     MPULLUP_DELAY_N2  {vss pullup_delayed}       pullup_delay_mid -1}
  {MPULLUP           {vdd leg_gate}           {}                {}                         pullup_gate       0}
}

# a pad's net as the netlist names it: the leg's own nets carry the leg's index
proc leg_net {net leg} {
  expr {$net in {vdd vss pbias} ? $net : "$net\[$leg\]"}
}
# the column's devices must be wired in the netlist as the column draws them
proc check_device {name pads gate leg} {
  if {$name eq ""} return
  lassign [nodes $name] drain netlist_gate source
  set drawn [lsort [lmap net $pads {leg_net $net $leg}]]
  if {$drawn ne [lsort [list $drain $source]] || [leg_net $gate $leg] ne $netlist_gate} {
    error "output array: $name is $drain $netlist_gate $source in the netlist, drawn as $pads $gate"
  }
}

set legs [llength [lsearch -all -regexp [array names device] {^MPASS\[}]]
set x 0
set previous_half ""
set ports {}
for {set leg 0} {$leg < $legs} {incr leg} {
  set points {}
  foreach column $columns {
    lassign $column p_base p_pads n_base n_pads gate side
    set p_name "$p_base\[$leg\]"
    set n_name [expr {$n_base eq "" ? "" : "$n_base\[$leg\]"}]
    check_device $p_name $p_pads $gate $leg
    check_device $n_name $n_pads $gate $leg
    set half [expr {int(round([length_of $p_name] * 100))}]
    if {$n_name ne "" && [length_of $n_name] != [length_of $p_name]} {
      error "output array: $p_name and $n_name share a column but not a length"
    }
    # columns 476 apart beyond their gates: the NMOS implants keep 150 clear of each other
    if {$previous_half eq ""} {
      set x [expr {$half + 258}]
    } else {
      set x [expr {$x + $previous_half + $half + 476}]
    }
    set previous_half $half
    place $p_name sky130_fd_pr__pfet_g5v0d10v5 $x $p_y 0 w [width_of $p_name] l [length_of $p_name] \
      nf 1 m 1 guard 1 full_metal 1 topc 0 botc 1 viagt 100
    if {$n_name ne ""} {
      place $n_name sky130_fd_pr__nfet_g5v0d10v5 $x $n_y 0 w [width_of $n_name] l [length_of $n_name] \
        nf 1 m 1 guard 1 full_metal 1 topc 1 botc 0 viagb 100
      rect metal1 [expr {$x - 40}] [expr {$p_y - 105}] [expr {$x + 40}] [expr {$n_y + 101}]
    } else {
      rect metal1 [expr {$x - 40}] [expr {$p_y - 105}] [expr {$x + 40}] [track_y 1]
    }
    # pads: each side a rail stub, a metal2 line up or down to a track, or one line for both rows
    foreach sign {-1 1} index {0 1} {
      set pad_x [expr {$x + $sign * ($half + 29)}]
      set p_net [lindex $p_pads $index]
      set n_net [lindex $n_pads $index]
      if {$p_net eq "vdd"} {
        rect metal1 [expr {$pad_x - 23}] [expr {$p_y + 136}] [expr {$pad_x + 23}] [expr {$p_y + 244}]
      } elseif {$p_net in {pbias leg_gate}} {
        via1 $pad_x [expr {$p_y + 36}]
        rect metal2 [expr {$pad_x - 28}] [expr {$p_y + 36}] [expr {$pad_x + 28}] $up_y
        dict lappend points $p_net $pad_x
      } else {
        via1 $pad_x [expr {$p_y + 36}]
        set end [expr {$n_net eq $p_net ? $n_y - 31 : [track_y 1]}]
        rect metal2 [expr {$pad_x - 28}] [expr {$p_y + 36}] [expr {$pad_x + 28}] $end
        via2 $pad_x [track_y [dict get $track_of $p_net]]
        dict lappend points $p_net $pad_x
      }
      if {$n_net eq "vss"} {
        rect metal1 [expr {$pad_x - 23}] [expr {$n_y - 239}] [expr {$pad_x + 23}] [expr {$n_y - 131}]
      } elseif {$n_net ne "" && $n_net ne $p_net} {
        via1 $pad_x [expr {$n_y - 31}]
        rect metal2 [expr {$pad_x - 28}] [expr {$n_y - 31}] [expr {$pad_x + 28}] [track_y 5]
        via2 $pad_x [track_y [dict get $track_of $n_net]]
        dict lappend points $n_net $pad_x
      } elseif {$n_net eq $p_net} {
        via1 $pad_x [expr {$n_y - 31}]
      }
    }
    # gate: a metal1 jog from the gate line to its tap, clear of the pad lines
    set tap_x [expr {$x + $side * ($half + 140)}]
    if {[dict exists $track_of $gate]} {
      set tap_y [track_y [dict get $track_of $gate]]
      dict lappend points $gate $tap_x
    } else {
      # an input of the array: down on metal2 to the lower edge
      set tap_y [track_y 3]
      rect metal2 [expr {$tap_x - 28}] $bottom_y [expr {$tap_x + 28}] $tap_y
      dict set ports "$gate\[$leg\]" [list metal2 [expr {$tap_x - 28}] $bottom_y [expr {$tap_x + 28}] [expr {$bottom_y + 100}]]
    }
    rect metal1 [expr {min($x, $tap_x) - 40}] [expr {$tap_y - 28}] [expr {max($x, $tap_x) + 40}] [expr {$tap_y + 28}]
    via1 $tap_x $tap_y
    if {[dict exists $track_of $gate]} {via2 $tap_x $tap_y}
  }
  # the drive's own nets along their tracks; the leg's gate and pbias up to their straps
  dict for {net xs} $points {
    if {$net in {pbias leg_gate}} continue
    set level [track_y [dict get $track_of $net]]
    rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 34}] [expr {$level - 34}] \
                [expr {[tcl::mathfunc::max {*}$xs] + 34}] [expr {$level + 34}]
  }
  set gate_xs [dict get $points leg_gate]
  rect metal2 [expr {[tcl::mathfunc::min {*}$gate_xs] - 28}] [expr {$up_y - 28}] \
              [expr {[tcl::mathfunc::max {*}$gate_xs] + 28}] [expr {$up_y + 28}]
  foreach {net column_x} [list pbias [lindex [dict get $points pbias] 0] "leg_gate\[$leg\]" [lindex $gate_xs end]] {
    set strap [dict get $strap_y $net]
    via2 $column_x $up_y
    rect metal3 [expr {$column_x - 34}] $up_y [expr {$column_x + 34}] $strap
    via2 $column_x $strap
  }
}
set logic_right [expr {$x + $previous_half + 258}]

# wells and implants across the rows: the PMOS row's well reaches up to the units' well
rect nwell 0 [expr {$p_y - 362}] $logic_right -2258
rect hvi 0 [expr {$p_y - 362}] $logic_right -2258
rect hvi 0 [expr {$n_y - 328}] $logic_right [expr {$n_y + 328}]

# rails, the gate straps over the units, the vdd strap and the left-hand vdd riser
set left_x -700
set strap_right [expr {max($right_edge, $logic_right)}]
rect metal1 $left_x [expr {$p_y + 244}] $logic_right [expr {$p_y + 320}]
rect metal1 $left_x [expr {$n_y - 320}] $logic_right [expr {$n_y - 239}]
foreach net $gate_nets {
  set level [dict get $strap_y $net]
  rect metal2 -300 [expr {$level - 28}] $strap_right [expr {$level + 28}]
}
rect metal2 $left_x [expr {$vdd_y - 28}] [expr {$row_right + 300}] [expr {$vdd_y + 28}]
rect metal2 [expr {$left_x - 28}] [expr {$p_y + 282}] [expr {$left_x + 28}] $vdd_y
via1 $left_x [expr {$p_y + 282}]
# the first tile's guard, through its guard stripe on the left, to the riser
rect metal1 $left_x -100 -285 100
via1 $left_x 0

# ports, in the order of the subcircuit
set handle [open $netlist]
regexp -line {^\.subckt\s+\S+\s+(.*)$} [regsub -all {\n\+} [read $handle] " "] -> port_names
close $handle
dict set ports vdd [list metal2 $left_x [expr {$vdd_y - 28}] [expr {$left_x + 200}] [expr {$vdd_y + 28}]]
dict set ports vss [list metal1 $left_x [expr {$n_y - 320}] [expr {$left_x + 200}] [expr {$n_y - 239}]]
set level [dict get $strap_y pbias]
dict set ports pbias [list metal2 -300 [expr {$level - 28}] -100 [expr {$level + 28}]]
dict set ports pcas [list metal1 [expr {$right_edge - 200}] -100 $right_edge 100]
dict set ports drain [list metal1 [expr {$cascode_x - 100}] 2400 [expr {$cascode_x + 100}] 2600]
set index 1
foreach port $port_names {
  if {![dict exists $ports $port]} {error "output array: port $port is not drawn"}
  label_port $port $index {*}[dict get $ports $port]
  incr index
}

select top cell
drc on
gds write $gds
quit -noprompt
