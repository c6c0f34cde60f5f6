# Painting helpers and the netlist reader shared by the layout scripts

# the block's netlist and the GDS to write, from the Makefile's environment
set netlist $env(NETLIST)
set gds $env(GDS)

# Every X line of a netlist as device(NAME) = {nodes model L W}, continuation lines joined
proc read_netlist {path} {
  global device
  array unset device
  set handle [open $path]
  set text [regsub -all {\n\+} [read $handle] " "]
  close $handle
  foreach line [split $text "\n"] {
    if {![regexp {^X(\S+)\s+(.*?)\s+(sky130_fd_pr__\S+)} $line -> name terminals model]} continue
    set length 0
    set width 0
    regexp {\sL=([0-9.]+)} $line -> length
    regexp {\sW=([0-9.]+)} $line -> width
    set device($name) [list $terminals $model $length $width]
  }
  return [lsort -dictionary [array names device]]
}
proc nodes {name} {global device; lindex $device($name) 0}
proc model_of {name} {global device; lindex $device($name) 1}
proc length_of {name} {global device; lindex $device($name) 2}
proc width_of {name} {global device; lindex $device($name) 3}

proc rect {layer x0 y0 x1 y1} {
  box [expr {min($x0,$x1)}] [expr {min($y0,$y1)}] [expr {max($x0,$x1)}] [expr {max($y0,$y1)}]
  paint $layer
}

# via1 and via2 with the metal each needs around it
proc via1 {x y} {
  rect metal1 [expr {$x - 34}] [expr {$y - 28}] [expr {$x + 34}] [expr {$y + 28}]
  rect metal2 [expr {$x - 34}] [expr {$y - 28}] [expr {$x + 34}] [expr {$y + 28}]
  rect m2c [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}
proc via2 {x y} {
  rect metal2 [expr {$x - 40}] [expr {$y - 28}] [expr {$x + 40}] [expr {$y + 28}]
  rect metal3 [expr {$x - 34}] [expr {$y - 34}] [expr {$x + 34}] [expr {$y + 34}]
  rect m3c [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# a kit device generator, centred on (x, y), turned a quarter clockwise if asked
proc place {instance type x y turn args} {
  box 0 0 0 0
  magic::gencell sky130::$type $instance {*}$args
  select cell $instance
  if {$turn} {clockwise 90}
  select cell $instance
  set b [box values]
  move to [expr {$x - ([lindex $b 2] - [lindex $b 0]) / 2}] [expr {$y - ([lindex $b 3] - [lindex $b 1]) / 2}]
  select clear
}

proc label_port {name index layer x0 y0 x1 y1} {
  box $x0 $y0 $x1 $y1
  label $name FreeSans 0.2 0 0 0 c $layer
  port make $index
}


# Rows and channels. A row of native devices, gate contact on top only, sends its gates to the
# channel above and its pads and guard stripe to the channel below. Every channel gives each of
# its nets a metal2 track, and a net's tracks join on metal3 past the right-hand end.
set channel_nets {}
set track_of {}
set tracks_of_net {}
proc want {channel net} {
  global channel_nets
  if {![dict exists $channel_nets $channel] || [lsearch -exact [dict get $channel_nets $channel] $net] < 0} {
    dict lappend channel_nets $channel $net
  }
}

# PMOS share their guard stripes, and NMOS stand 0.75 um apart (gap 150) because their HV
# implants may not come closer.
proc row_of {names channel_above channel_below gap} {
  set x 0
  set previous ""
  set placed {}
  foreach name $names {
    if {$previous eq ""} {
      set x [expr {[length_of $name] * 100 + 180}]
    } else {
      set x [expr {$x + [length_of $previous] * 100 + [length_of $name] * 100 + 326 + $gap}]
    }
    lappend placed [list $name $x]
    lassign [nodes $name] drain gate source body
    want $channel_above $gate
    foreach net [list $source $drain $body] {want $channel_below $net}
    set previous $name
  }
  return $placed
}

# tracks of one channel from the running height y downwards
proc tracks {channel} {
  global channel_nets track_of tracks_of_net y
  if {![dict exists $channel_nets $channel]} return
  foreach net [dict get $channel_nets $channel] {
    dict set track_of $channel $net $y
    dict lappend tracks_of_net $net $y
    set y [expr {$y - 160}]
  }
}

proc tallest {placed} {
  set most 0
  foreach entry $placed {set most [expr {max($most, [width_of [lindex $entry 0]])}]}
  return [expr {$most * 100}]
}

# Gate strips sit 41 (PMOS) or 32 (NMOS) above the channel edge of the device, pads 6 to 52
# and guard stripes 146 to 180 beyond the gate's half length.
proc draw_row {placed type centre dx gates pads} {
  global track_of
  set gate_offset [expr {[string match *pfet* $type] ? 41 : 32}]
  foreach entry $placed {
    lassign $entry name x
    set x [expr {$x + $dx}]
    lassign [nodes $name] drain gate source body
    set length [expr {[length_of $name] * 100}]
    set half [expr {[width_of $name] * 100}]
    place $name $type $x $centre 0 w [width_of $name] l [length_of $name] nf 1 m 1 \
      guard 1 full_metal 1 botc 0 viagl 100
    set target [dict get $track_of $gates $gate]
    rect metal1 [expr {$x - 40}] [expr {$centre + $half + $gate_offset}] [expr {$x + 40}] $target
    via1 $x $target
    foreach {net left right} [list $source [expr {-$length - 52}] [expr {-$length - 6}] \
                                   $drain [expr {$length + 6}] [expr {$length + 52}] \
                                   $body [expr {-$length - 180}] [expr {-$length - 146}]] {
      set target [dict get $track_of $pads $net]
      rect metal1 [expr {$x + $left}] [expr {$centre - $half}] [expr {$x + $right}] $target
      via1 [expr {$x + ($left + $right) / 2}] $target
    }
  }
}

# Under a row of unit PMOS turned on end (pads 2006 to 2052 from the centre, gate strip 141 to
# 187 to the right): the units' channel, a PMOS row, its channel, an NMOS row and its channel.
proc below_units {row pitch row_y p_row n_row} {
  global track_of y
  set y [expr {$row_y - 2258 - 300}]
  tracks units
  tracks p_gates
  set p_half [tallest $p_row]
  set p_y [expr {$y - 300 - $p_half - 219}]
  set y [expr {$p_y - $p_half - 219 - 400}]
  tracks p_pads
  tracks n_gates
  set n_half [tallest $n_row]
  set n_y [expr {$y - 300 - $n_half - 210}]
  set y [expr {$n_y - $n_half - 210 - 400}]
  tracks n_pads

  set x 0
  foreach name $row {
    lassign [nodes $name] drain gate
    set target [dict get $track_of units $drain]
    rect metal1 [expr {$x - 40}] [expr {$row_y - 2006}] [expr {$x + 40}] $target
    via1 $x $target
    set target [dict get $track_of units $gate]
    rect metal1 [expr {$x + 141}] [expr {$row_y - 1996}] [expr {$x + 187}] $target
    via1 [expr {$x + 164}] $target
    incr x $pitch
  }
  draw_row $p_row sky130_fd_pr__pfet_g5v0d10v5 $p_y 0 p_gates p_pads
  draw_row $n_row sky130_fd_pr__nfet_g5v0d10v5 $n_y 0 n_gates n_pads
  return [list $p_y $n_y]
}

# every net with more than one track joined on metal3 from links_x on, then the tracks
proc join_tracks {left links_x} {
  global tracks_of_net
  set link 0
  dict for {net levels} $tracks_of_net {
    if {[llength $levels] > 1} {
      set x [expr {$links_x + $link * 200}]
      foreach level $levels {via2 $x $level}
      rect metal3 [expr {$x - 34}] [tcl::mathfunc::min {*}$levels] [expr {$x + 34}] [tcl::mathfunc::max {*}$levels]
      incr link
    }
  }
  set end [expr {$links_x + $link * 200 + 200}]
  dict for {net levels} $tracks_of_net {
    foreach level $levels {
      rect metal2 $left [expr {$level - 28}] $end [expr {$level + 28}]
    }
  }
}

# ports on metal2 at the left end of their first track, in the order of the subcircuit
proc label_ports {netlist left} {
  global tracks_of_net
  set handle [open $netlist]
  regexp -line {^\.subckt\s+\S+\s+(.*)$} [regsub -all {\n\+} [read $handle] " "] -> ports
  close $handle
  set index 1
  foreach port $ports {
    if {![dict exists $tracks_of_net $port]} {error "port $port reaches no track"}
    set level [lindex [dict get $tracks_of_net $port] 0]
    label_port $port $index metal2 $left [expr {$level - 28}] [expr {$left + 200}] [expr {$level + 28}]
    incr index
  }
}

# A unit resistor over the n-well of a unit above it, as in the output array and the start-up's
# sense: centred at x, its lower head 645 above well_bottom, its upper head and guard up to the vdd
# strap at vdd_y; a dummy has both heads shorted to its guard. Returns the resistor's centre.
proc unit_resistor {name length x well_bottom vdd_y dummy} {
  set half [expr {$length * 100}]
  set y [expr {$well_bottom + $half + 645}]
  place $name sky130_fd_pr__res_xhigh_po_0p35 $x $y 0 \
    w 0.35 l $length m 1 nx 1 guard 1 n_guard 1 hv_guard 1 viagr 100
  rect metal1 [expr {$x - 25}] [expr {$y + $half + 200}] [expr {$x + 25}] $vdd_y
  via1 $x $vdd_y
  rect metal1 [expr {$x + 198}] [expr {$y + $half + 500}] [expr {$x + 244}] $vdd_y
  via1 [expr {$x + 221}] $vdd_y
  if {$dummy} {
    set head_bottom [expr {$well_bottom + 445}]
    rect metal1 [expr {$x - 25}] [expr {$head_bottom - 40}] [expr {$x + 244}] [expr {$head_bottom + 40}]
  }
  return $y
}

# A MIM capacitor's plates joined down to two metal2 levels: the bottom plate on metal3 from its
# left edge to bottom_level, the top plate through metal4 and via3 below the plate, then on metal3
# at x to top_level
proc mim_plates {x y half_w half_l bottom_level top_level} {
  set plate_bottom [expr {$y - $half_l - 40}]
  set left [expr {$x - $half_w - 186}]
  rect metal3 $left $bottom_level [expr {$left + 80}] $plate_bottom
  via2 [expr {$left + 40}] $bottom_level
  set via [expr {$plate_bottom - 400}]
  rect metal4 [expr {$x - 46}] [expr {$via - 46}] [expr {$x + 46}] [expr {$y - $half_l + 39}]
  rect metal3 [expr {$x - 46}] [expr {$via - 38}] [expr {$x + 46}] [expr {$via + 38}]
  rect via3 [expr {$x - 32}] [expr {$via - 32}] [expr {$x + 32}] [expr {$via + 32}]
  rect metal3 [expr {$x - 38}] $top_level [expr {$x + 38}] $via
  via2 $x $top_level
}
