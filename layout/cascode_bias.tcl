# Cascode bias layout: the mirror units in a matched row on end with a shorted dummy at each
# end, the NMOS fold mirror below them, and the PMOS stack in one row at the bottom, Mstack_off
# at its right-hand end. Shared nets run on metal2 straps between the rows: vdd over the units,
# pbias and fold under them, pd_hv, vss and pcas between the NMOS and the stack, vdd under the
# stack. Sizes and connections come from the block's netlist. Units are Magic's internal 5 nm grid.

source [file join [file dirname [info script]] strap_rows.tcl]

set mirror {}
set stack {}
foreach name [read_netlist $netlist] {
  if {[string match Mmirror* $name]} {
    lappend mirror $name
  } elseif {[string match Mdrop* $name]} {
    lappend stack $name
  } elseif {$name ni {Mfold Msink Mstack_off Mpcas_off}} {
    error "cascode bias: no place for $name ([model_of $name])"
  }
}
foreach name $mirror {expect $name 1 pbias; expect $name 2 vdd}
expect Mfold 0 fold; expect Mfold 1 fold; expect Msink 1 fold; expect Msink 0 pcas
expect Mstack_off 1 pd_hv; expect Mstack_off 2 vdd; expect Mpcas_off 1 pd_hv; expect Mpcas_off 0 pcas

# the stack from pcas (left) to vdd: each PMOS's drain on the left, its source joined to the next
set chain [lsort -dictionary -decreasing $stack]
lappend chain Mstack_off
if {[lindex [nodes [lindex $chain 0]] 0] ne "pcas"} {error "the stack does not end at pcas"}
for {set k 0} {$k < [llength $chain] - 1} {incr k} {
  set here [lindex $chain $k]
  set next [lindex $chain [expr {$k + 1}]]
  expect $here 1 [expr {$here eq "Mstack_off" ? "pd_hv" : "pcas"}]
  if {[lindex [nodes $here] 2] ne [lindex [nodes $next] 0]} {error "$here and $next are not in series"}
}

load cascode_bias -force
snap internal
drc off

# Mirror units on end as in the output array (pitch 604, pads 2006 to 2052 from the centre, gate
# strip 141 to 187 to the right), a dummy with every terminal at vdd at each end
set pitch 604
set count [expr {[llength $mirror] + 2}]
set vdd_top 2558
set pbias_level -2558
set fold_level -2758
set left_end -1200
for {set k 0} {$k < $count} {incr k} {
  set x [expr {$k * $pitch}]
  set dummy [expr {$k == 0 || $k == $count - 1}]
  set name [expr {$dummy ? "dummy_$k" : [lindex $mirror [expr {$k - 1}]]}]
  place $name sky130_fd_pr__pfet_g5v0d10v5 $x 0 1 \
    w 1 l 20 nf 1 m 1 guard 1 full_metal 1 viagb [expr {$k == 0 ? 100 : 0}]
  rect metal1 [expr {$x - 40}] 2006 [expr {$x + 40}] $vdd_top
  via1 $x $vdd_top
  if {$dummy} {
    via1 $x -2029
    via1 [expr {$x + 164}] -1900
    rect metal2 [expr {$x - 34}] -2029 [expr {$x + 34}] $vdd_top
    rect metal2 [expr {$x + 130}] -1900 [expr {$x + 198}] $vdd_top
  } else {
    rect metal1 [expr {$x + 141}] -1996 [expr {$x + 187}] $pbias_level
    via1 [expr {$x + 164}] $pbias_level
    rect metal1 [expr {$x - 40}] -2006 [expr {$x + 40}] $fold_level
    via1 $x $fold_level
  }
}
# the units' guard ring to vdd through the first unit's left stripe
set rail_x [expr {-$pitch - 200}]
rect metal1 $rail_x -100 -285 100
via1 $rail_x 0
rect metal2 [expr {$rail_x - 28}] 0 [expr {$rail_x + 28}] $vdd_top
set units_end [expr {($count - 1) * $pitch}]

# NMOS row: the fold mirror side by side, then Mpcas_off
set nmos {Mfold Msink Mpcas_off}
set n_x [row_x $nmos 2180 150]
set n_y [expr {$fold_level - 300 - [tcl::mathfunc::max {*}[lmap name $nmos {outer $name}]]}]
set pd_level [expr {$fold_level - 200}]
set vss_level [expr {$n_y - [tcl::mathfunc::max {*}[lmap name $nmos {outer $name}]] - 300}]
set pcas_level [expr {$vss_level - 200}]
dict for {name x} $n_x {
  device $name $x $n_y
  pad_down $name $x $n_y 0 $vss_level
  pad_down $name $x $n_y -1 $vss_level
}
gate_up Mfold [dict get $n_x Mfold] $n_y $fold_level
gate_up Msink [dict get $n_x Msink] $n_y $fold_level
pad_link Mfold [dict get $n_x Mfold] $n_y 1 $fold_level
pad_down Msink [dict get $n_x Msink] $n_y 1 $pcas_level
pad_down Mpcas_off [dict get $n_x Mpcas_off] $n_y 1 $pcas_level
set pd_x [dict get $n_x Mpcas_off]
gate_up Mpcas_off $pd_x $n_y $pd_level
set n_end [expr {[dict get $n_x Mpcas_off] + [half_l Mpcas_off] + 300}]

# PMOS stack, guard stripes shared, bodies and Mstack_off's source on vdd below the row
set p_x [row_x $chain 1180 0]
set p_y [expr {$pcas_level - 300 - [outer [lindex $chain 0]]}]
set vdd_bottom [expr {$p_y - [outer [lindex $chain 0]] - 300}]
for {set k 0} {$k < [llength $chain]} {incr k} {
  set name [lindex $chain $k]
  set x [dict get $p_x $name]
  device $name $x $p_y
  pad_down $name $x $p_y 0 $vdd_bottom
  if {$name eq "Mstack_off"} {
    gate_up $name $x $p_y $pd_level
    pad_down $name $x $p_y 1 $vdd_bottom
    set p_end [expr {$x + [half_l $name] + 400}]
  } else {
    gate_up $name $x $p_y $pcas_level
    set after [lindex $chain [expr {$k + 1}]]
    pad_jog $name $x $after [dict get $p_x $after] $p_y
  }
}
set first [lindex $chain 0]
pad_link $first [dict get $p_x $first] $p_y -1 $pcas_level
set last_gate [dict get $p_x [lindex $chain end-1]]

# straps, the two vdd straps joined on metal3 past the right-hand end, and the ports
strap $vdd_top $left_end [expr {$p_end + 100}]
strap $pbias_level $left_end [expr {$units_end - $pitch + 300}]
strap $fold_level 0 [expr {max($units_end, [dict get $n_x Msink] + 100)}]
strap $pd_level [expr {$pd_x - 40}] [expr {[dict get $p_x Mstack_off] + 40}]
strap $vss_level $left_end $n_end
strap $pcas_level $left_end [expr {$last_gate + 100}]
strap $vdd_bottom 0 [expr {$p_end + 100}]
link $p_end $vdd_bottom $vdd_top
foreach {net level x} [list vdd $vdd_top $left_end vss $vss_level $left_end pbias $pbias_level $left_end \
                           pcas $pcas_level $left_end pd_hv $pd_level [expr {$pd_x - 40}]] {
  strap_label $net $level $x [port_index $netlist $net]
}

select top cell
drc on
gds write $gds
quit -noprompt
