# Painting helpers and the netlist reader shared by the layout scripts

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

