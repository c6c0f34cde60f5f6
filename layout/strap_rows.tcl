# Device rows on straps for the cascode bias and the start-up, on top of draw.tcl's helpers.
# A row holds the kit's devices unrotated (gate across the channel, contact on top), guard
# rings abutted. Gates go up on metal1 to a metal2 strap above the row, pads and the left guard
# stripe go down on metal1 to a strap below; a pad that must reach a strap on the other side
# climbs on metal3. Units are Magic's internal 5 nm grid.

source [file join [file dirname [info script]] draw.tcl]

# Geometry of the generators, measured from their output, from the device's centre: pads 6 to 52
# beyond the gate's half length and 31 (NMOS) or 36 (PMOS) below the centre, the gate's contact
# strip from 1 (NMOS) or 5 (PMOS) above the channel's edge, the left guard stripe 140 to 186
# beyond the half length, the guard ring 227 (NMOS) or 262 (PMOS) beyond the channel's edge.
proc pmos {name} {string match *pfet* [model_of $name]}
proc half_l {name} {expr {[length_of $name] * 100}}
proc half_w {name} {expr {round([width_of $name] * 100)}}
proc outer {name} {expr {[half_w $name] + ([pmos $name] ? 262 : 227)}}
proc pad_x {name x side} {expr {$x + $side * ([half_l $name] + 29)}}
proc pad_y {name y} {expr {$y - ([pmos $name] ? 36 : 31)}}

# centres of a row left to right from x0: PMOS share guard stripes, NMOS stand gap apart
proc row_x {names x0 gap} {
  set placed {}
  set previous ""
  set x $x0
  foreach name $names {
    if {$previous ne ""} {
      set x [expr {$x + [half_l $previous] + [half_l $name] + 326 + $gap}]
    }
    dict set placed $name $x
    set previous $name
  }
  return $placed
}

# a device with its left guard stripe on metal1, and any more generator parameters
proc device {name x y args} {
  place $name [model_of $name] $x $y 0 w [width_of $name] l [length_of $name] nf 1 m 1 \
    guard 1 full_metal 1 botc 0 viagl 100 {*}$args
}

proc strap {level x0 x1} {rect metal2 $x0 [expr {$level - 28}] $x1 [expr {$level + 28}]}

# gate up to a strap
proc gate_up {name x y level} {
  rect metal1 [expr {$x - 40}] [expr {$y + [half_w $name] + ([pmos $name] ? 41 : 32)}] [expr {$x + 40}] $level
  via1 $x $level
}

# pad (side -1 left, +1 right) or left guard stripe (side 0) down to a strap
proc pad_down {name x y side level} {
  if {$side == 0} {
    set left [expr {$x - [half_l $name] - 180}]
    set right [expr {$x - [half_l $name] - 146}]
  } else {
    set left [expr {[pad_x $name $x $side] - 23}]
    set right [expr {[pad_x $name $x $side] + 23}]
  }
  rect metal1 $left [expr {$y - [half_w $name]}] $right $level
  via1 [expr {($left + $right) / 2}] $level
}

# a vertical metal3 link between two points on metal2
proc link {x y0 y1} {
  via2 $x $y0
  via2 $x $y1
  rect metal3 [expr {$x - 34}] [expr {min($y0, $y1)}] [expr {$x + 34}] [expr {max($y0, $y1)}]
}

# pad up or down to a strap on metal3
proc pad_link {name x y side level} {
  set px [pad_x $name $x $side]
  set py [pad_y $name $y]
  via1 $px $py
  link $px $py $level
}

# a pad joined to a pad of the next device on metal2 (a series connection across a guard stripe)
proc pad_jog {name_a x_a name_b x_b y} {
  set xa [pad_x $name_a $x_a 1]
  set xb [pad_x $name_b $x_b -1]
  set py [pad_y $name_a $y]
  via1 $xa $py
  via1 $xb $py
  rect metal2 $xa [expr {$py - 28}] $xb [expr {$py + 28}]
}

# the terminal of a device on a net: the side of its pad (-1 left, +1 right), drain on the right
proc side_of {name net} {
  lassign [nodes $name] drain gate source
  if {$net eq $drain} {return 1}
  if {$net eq $source} {return -1}
  error "$name has no pad on $net"
}

# a net that a device must have on a terminal (0 drain, 1 gate, 2 source, 3 body)
proc expect {name index net} {
  if {[lindex [nodes $name] $index] ne $net} {
    error "$name: terminal $index is [lindex [nodes $name] $index], drawn as $net"
  }
}

# a label on metal2 at the left end of a strap, a port if index is given
proc strap_label {net level x index} {
  box $x [expr {$level - 28}] [expr {$x + 200}] [expr {$level + 28}]
  label $net FreeSans 0.2 0 0 0 c metal2
  if {$index ne ""} {port make $index}
}

# ports in the order of the subcircuit
proc port_index {netlist net} {
  set handle [open $netlist]
  regexp -line {^\.subckt\s+\S+\s+(.*)$} [regsub -all {\n\+} [read $handle] " "] -> ports
  close $handle
  set index [lsearch -exact $ports $net]
  if {$index < 0} {error "$net is no port"}
  return [expr {$index + 1}]
}
