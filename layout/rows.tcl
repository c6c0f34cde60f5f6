# Two-row drawing of a small block: a PMOS row over an NMOS row, each device in its own guard
# ring from the kit's generator. PMOS have their gate contact at the bottom and send their pads and
# ring up; NMOS have it at the top and send pads and ring down. So the gates meet in the middle
# channel, PMOS pads and n-well ties in the top channel and NMOS pads and p-substrate ties in the
# bottom channel. Each net gets a metal2 jog per channel, at a level its block script names,
# spanning only its own pins, and a metal3 riser where a net is in more than one channel.
# Sourced by the block's script, it sources draw.tcl; units are Magic's internal 5 nm grid.

source [file join [file dirname [info script]] draw.tcl]

# the block's netlist read and its cell opened, from NETLIST and GDS in the environment
proc start {block} {
  global netlist
  read_netlist $netlist
  load $block -force
  snap internal
  drc off
}

# the ports labelled and the GDS written
proc finish {} {
  global netlist gds
  label_jogs $netlist
  select top cell
  drc on
  gds write $gds
  quit -noprompt
}

# Generator geometry at any size, measured from its output: the diffusion starts 298 (PMOS, gate
# contact below) or 196 (NMOS, gate contact above) above the ring's lower edge; gate strips sit 41
# to 87 (PMOS, below) or 32 to 78 (NMOS, above) from the diffusion; pads sit 6 to 52 beyond the
# gate's half length; the ring's left metal1 stripe is centred 95 (PMOS) or 65 (NMOS) inside the
# ring's left edge.
set pins {}
set rings {}
set centre {}

# devices of one type from x0 to the right, with their ring's lower (PMOS) or upper (NMOS) edge
# at edge; spacing is a list of gaps after each device. Returns the right-hand end.
proc row {type names x0 edge gaps} {
  global pins rings centre
  set x $x0
  foreach name $names gap $gaps {
    if {$gap eq ""} {set gap 0}
    lassign [nodes $name] drain gate source body
    set half_l [expr {round([length_of $name] * 100)}]
    set half_w [expr {round([width_of $name] * 100)}]
    set pfet [string match p* $type]
    set contacts [expr {$pfet ? {topc 0 botc 1} : {topc 1 botc 0}}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${type}_g5v0d10v5 $name w [width_of $name] \
      l [length_of $name] nf 1 m 1 guard 1 full_metal 1 viagl 100 {*}$contacts
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    set width [expr {$bx1 - $bx0}]
    set height [expr {$by1 - $by0}]
    set bottom [expr {$pfet ? $edge : $edge - $height}]
    move to $x $bottom
    select clear
    set cx [expr {$x + $width / 2}]
    if {$pfet} {
      set cy [expr {$bottom + 298 + $half_w}]
      set pad_y [expr {$cy + $half_w}]
      set gate_y [expr {$cy - $half_w - 64}]
      lappend pins [list $body top [expr {$x + 95}] [expr {$bottom + $height - 100}]]
      lappend pins [list $gate middle $cx $gate_y]
      lappend pins [list $source top [expr {$cx - $half_l - 29}] $pad_y]
      lappend pins [list $drain top [expr {$cx + $half_l + 29}] $pad_y]
    } else {
      set cy [expr {$bottom + 196 + $half_w}]
      set pad_y [expr {$cy - $half_w}]
      set gate_y [expr {$cy + $half_w + 55}]
      lappend pins [list $body bottom [expr {$x + 65}] [expr {$bottom + 70}]]
      lappend pins [list $gate middle $cx $gate_y]
      lappend pins [list $source bottom [expr {$cx - $half_l - 29}] $pad_y]
      lappend pins [list $drain bottom [expr {$cx + $half_l + 29}] $pad_y]
    }
    lappend rings [list $bottom [expr {$bottom + $height}]]
    dict set centre $name $cx
    set x [expr {$x + $width + $gap}]
  }
  return $x
}

# lowest and highest ring edge of the devices placed so far
proc ring_span {} {
  global rings
  set low {}
  set high {}
  foreach ring $rings {lappend low [lindex $ring 0]; lappend high [lindex $ring 1]}
  return [list [tcl::mathfunc::min {*}$low] [tcl::mathfunc::max {*}$high]]
}

# the y of a level: the top channel counts up from top_base, the others down from their base
proc level_y {channel index} {
  global base
  set step [expr {$channel eq "top" ? 160 : -160}]
  return [expr {[dict get $base $channel] + $index * $step}]
}

# one net's jog in one channel: metal1 from each pin to the level, via1, metal2 across the
# pins and any extra x (a riser's or a port's)
set jogs {}
proc jog {channel index net {extra {}}} {
  global pins jogs
  set y [level_y $channel $index]
  set xs $extra
  set vias {}
  foreach pin $pins {
    lassign $pin pin_net pin_channel x pin_y
    if {$pin_net ne $net || $pin_channel ne $channel} continue
    rect metal1 [expr {$x - 23}] $pin_y [expr {$x + 23}] $y
    # a pin close to one already on this jog shares its via through a metal1 bridge
    set near {}
    foreach other $vias {if {abs($other - $x) < 120} {set near $other}}
    if {$near ne ""} {
      rect metal1 $near [expr {$y - 28}] $x [expr {$y + 28}]
    } else {
      via1 $x $y
      lappend vias $x
    }
    lappend xs $x
  }
  if {![llength $xs]} {error "$net has no pin in the $channel channel"}
  set left [expr {[tcl::mathfunc::min {*}$xs] - 40}]
  set right [expr {[tcl::mathfunc::max {*}$xs] + 40}]
  foreach other $jogs {
    lassign $other other_net other_y other_left other_right
    if {$other_y == $y && $right + 28 > $other_left && $left - 28 < $other_right} {
      error "jogs of $net and $other_net overlap in the $channel channel"
    }
  }
  rect metal2 $left [expr {$y - 28}] $right [expr {$y + 28}]
  lappend jogs [list $net $y $left $right]
}

# a metal3 riser at x joining every jog of a net (each jog must reach x)
proc riser {net x} {
  global jogs
  set levels {}
  foreach entry $jogs {
    lassign $entry jog_net y left right
    if {$jog_net ne $net} continue
    if {$x < $left + 40 || $x > $right - 40} {error "the riser of $net at $x misses its jog at $y"}
    via2 $x $y
    lappend levels $y
  }
  rect metal3 [expr {$x - 34}] [tcl::mathfunc::min {*}$levels] [expr {$x + 34}] [tcl::mathfunc::max {*}$levels]
}

# one net's jogs, each given as {channel level ?extra x ...?}, joined by a riser at riser_x if
# it has more than one
proc net {name riser_x args} {
  foreach spec $args {
    jog [lindex $spec 0] [lindex $spec 1] $name [concat [lrange $spec 2 end] $riser_x]
  }
  if {[llength $args] > 1} {riser $name $riser_x}
}

# every port of the subcircuit labelled on metal2 at the left end of its first jog
proc label_jogs {netlist} {
  global jogs
  set handle [open $netlist]
  regexp -line {^\.subckt\s+\S+\s+(.*)$} [regsub -all {\n\+} [read $handle] " "] -> ports
  close $handle
  set index 1
  foreach port $ports {
    set found 0
    foreach entry $jogs {
      lassign $entry net y left right
      if {$net ne $port} continue
      label_port $port $index metal2 $left [expr {$y - 28}] [expr {$left + 56}] [expr {$y + 28}]
      set found 1
      break
    }
    if {!$found} {error "port $port reaches no jog"}
    incr index
  }
}
