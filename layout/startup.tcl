# Start-up layout: the sense units on end under their Rsense units as in the output array, the
# PMOS row (sense cascode, Mpull_off) and the NMOS row (sense mirror, disable, kick) below them,
# Rpull folded into series segments joined in metal1 beside the PMOS row, and Cfilter. Shared
# nets run on metal2 straps between the rows; kick and pull_top are labelled for the benches'
# probes. Sizes and connections come from the block's netlist. Units are Magic's internal 5 nm grid.

source [file join [file dirname [info script]] strap_rows.tcl]

set sense {}
foreach name [read_netlist $netlist] {
  if {[string match Msense\\\[* $name]} {
    lappend sense $name
  } elseif {[string match Rsense* $name]} {
    dict set resistor_on [lindex [nodes $name] 1] $name
  } elseif {$name ni {Rpull Cfilter Mkick Mkick_cascode Msense_cascode Msense_diode Mdisable Mpull_off Mkick_off}} {
    error "start-up: no place for $name ([model_of $name])"
  }
}
foreach name $sense {expect $name 0 sense_sum; expect $name 1 pbias}
expect Msense_cascode 2 sense_sum; expect Msense_cascode 1 pcas; expect Msense_cascode 0 sense
expect Mpull_off 1 pd_hv; expect Mpull_off 2 vdd; expect Mpull_off 0 pull_top
expect Mkick 1 kick; expect Mkick 0 vdd; expect Mkick 2 a; expect Mkick_cascode 1 kick; expect Mkick_cascode 0 pcas
expect Msense_diode 0 sense; expect Msense_diode 1 sense; expect Mdisable 1 sense; expect Mdisable 0 kick
expect Mkick_off 1 pd_hv; expect Mkick_off 0 kick
if {[lrange [nodes Rpull] 0 2] ne {kick pull_top vss}} {error "Rpull is not kick to pull_top over vss"}
if {[lrange [nodes Cfilter] 0 1] ne {kick pd_hv_b}} {error "Cfilter is not kick over pd_hv_b"}
# the sense mirror first, under the sense cascode's drain, then the devices on kick
set n_row {Msense_diode Mdisable Mkick_off Mkick_cascode Mkick}
foreach name $n_row {expect $name 2 [expr {$name eq "Mkick" ? "a" : "vss"}]}

load startup -force
snap internal
drc off

# Sense units on end, 604 apart, each under its Rsense unit over an n-well at vdd (the output
# array's geometry: pads 2006 to 2052 from the centre, gate strip 141 to 187 to the right), a
# dummy resistor at each end
set pitch 604
set count [llength $sense]
set r_length [length_of [dict get $resistor_on [lindex [nodes [lindex $sense 0]] 2]]]
set well_bottom [expr {2258 - 10}]
set head_bottom [expr {$well_bottom + 645 - 200}]
set vdd_top [expr {$well_bottom + 2 * ($r_length * 100 + 645) + 300}]
set pbias_level -2558
set sum_level -2758
set pcas_level -2958
set pd_level -3158
set left_end -1400
for {set k -1} {$k <= $count} {incr k} {
  set x [expr {$k * $pitch}]
  if {$k < 0 || $k == $count} {
    set name "dummy_$k"
  } else {
    set unit [lindex $sense $k]
    place $unit sky130_fd_pr__pfet_g5v0d10v5 $x 0 1 \
      w 1 l 20 nf 1 m 1 guard 1 full_metal 1 viagb [expr {$k == 0 ? 100 : 0}]
    rect metal1 [expr {$x + 141}] -1996 [expr {$x + 187}] $pbias_level
    via1 [expr {$x + 164}] $pbias_level
    rect metal1 [expr {$x - 40}] -2006 [expr {$x + 40}] $sum_level
    via1 $x $sum_level
    set name [dict get $resistor_on [lindex [nodes $unit] 2]]
    if {[length_of $name] != $r_length} {error "$name differs from the other Rsense units"}
  }
  unit_resistor $name $r_length $x $well_bottom $vdd_top [string match dummy* $name]
  if {![string match dummy* $name]} {
    # the unit's source node inside its tile, named as in the schematic
    rect metal1 [expr {$x - 40}] 2006 [expr {$x + 40}] $head_bottom
    box [expr {$x - 40}] 2200 [expr {$x + 40}] 2280
    label [lindex [nodes $unit] 2] FreeSans 0.1 0 0 0 c metal1
  }
}
set rail_x [expr {-$pitch - 200}]
rect metal1 $rail_x -100 -285 100
via1 $rail_x 0
rect metal2 [expr {$rail_x - 28}] 0 [expr {$rail_x + 28}] $vdd_top

# PMOS row: the sense cascode and Mpull_off, guard stripes and Mpull_off's source on vdd below
set p_row {Msense_cascode Mpull_off}
set p_x [row_x $p_row 2180 0]
set p_y [expr {$pd_level - 300 - [outer Msense_cascode]}]
set vdd_level [expr {$p_y - [outer Msense_cascode] - 300}]
set top_level [expr {$vdd_level - 200}]
set sense_level [expr {$vdd_level - 400}]
set kick_level [expr {$vdd_level - 600}]
set pdb_level [expr {$vdd_level - 800}]
dict for {name x} $p_x {
  device $name $x $p_y
  pad_down $name $x $p_y 0 $vdd_level
}
set x [dict get $p_x Msense_cascode]
pad_link Msense_cascode $x $p_y -1 $sum_level
gate_up Msense_cascode $x $p_y $pcas_level
pad_down Msense_cascode $x $p_y 1 $sense_level
set pull_x [dict get $p_x Mpull_off]
gate_up Mpull_off $pull_x $p_y $pd_level
pad_down Mpull_off $pull_x $p_y -1 $vdd_level
pad_down Mpull_off $pull_x $p_y 1 $top_level

# NMOS row, tops aligned so that the gates on kick and sense climb little: the sense mirror onto
# kick, Mkick_off, the kick's cascode sink and the kick follower
set sense_drain [pad_x Msense_cascode [dict get $p_x Msense_cascode] 1]
set n_x [row_x $n_row [expr {$sense_drain - 300}] 150]
set n_top [expr {$kick_level - 300}]
set n_y {}
foreach name $n_row {dict set n_y $name [expr {$n_top - [outer $name]}]}
set vss_level [expr {$n_top - 2 * [tcl::mathfunc::max {*}[lmap name $n_row {outer $name}]] - 300}]
set a_level [expr {$vss_level - 200}]
foreach {name gate_level} [list Msense_diode $sense_level Mdisable $sense_level Mkick_off $pd_level \
                               Mkick_cascode $kick_level Mkick $kick_level] {
  set x [dict get $n_x $name]
  set y [dict get $n_y $name]
  # the long devices on kick get a short gate contact (a tenth of the gate), which keeps kick small
  device $name $x $y {*}[expr {[length_of $name] > 10 ? {polycov 10} : {}}]
  pad_down $name $x $y 0 $vss_level
  gate_up $name $x $y $gate_level
  if {$name eq "Mkick"} {
    pad_down $name $x $y -1 $a_level
    pad_link $name $x $y 1 $vdd_level
    set a_end [expr {[pad_x $name $x -1] + 100}]
    set vdd_end [expr {[pad_x $name $x 1] + 100}]
  } else {
    pad_down $name $x $y -1 $vss_level
  }
}
foreach {name level} [list Msense_diode $sense_level Mdisable $kick_level Mkick_off $kick_level \
                          Mkick_cascode $pcas_level] {
  pad_link $name [dict get $n_x $name] [dict get $n_y $name] 1 $level
}
set pcas_end [expr {[pad_x Mkick_cascode [dict get $n_x Mkick_cascode] 1] + 100}]
set n_end [expr {[dict get $n_x Mkick] + [half_l Mkick] + 227}]
set pd_end [expr {[dict get $n_x Mkick_off] + 40}]

# Rpull right of the PMOS row, over the straps, and Cfilter beside it, so that kick and pull_top
# stay short. Rpull's segments stand 166 apart, its guard ring 201 beyond the outer ones and 582
# beyond the segments' ends.
set segments 30
set r_wide [expr {($segments - 1) * 83 + 201}]
set r_left [expr {[dict get $n_x Mkick_off] + 40 + 500}]

# Cfilter: the top plate (metal4, kick) brought down past the plate through via3, the bottom
# plate (metal3, pd_hv_b) down its left edge, as in the core
set half_c [expr {[width_of Cfilter] * 100}]
set c_x [expr {$r_left + 2 * $r_wide + 600 + $half_c + 186}]
set c_y [expr {$kick_level + 600 + $half_c + 40 + 400}]
place Cfilter sky130_fd_pr__cap_mim_m3_1 $c_x $c_y 0 w [width_of Cfilter] l [length_of Cfilter] nx 1 ny 1
mim_plates $c_x $c_y $half_c $half_c $pdb_level $kick_level
set c_left [expr {$c_x - $half_c - 186}]

# Rpull: series segments of equal length side by side in one guard ring over p-substrate (vss),
# joined end to end in metal1, alternately at the top and the bottom; kick and pull_top leave
# from the bottom ends of the first and the last segment
set segment_l [expr {[length_of Rpull] / $segments}]
if {$segment_l * $segments != [length_of Rpull]} {error "Rpull does not divide into $segments segments"}
set r_half [expr {round($segment_l * 100)}]
set r_x [expr {$r_left + $r_wide}]
set r_y [expr {$vdd_level + 200 + $r_half + 582}]
place Rpull sky130_fd_pr__res_xhigh_po_0p35 $r_x $r_y 0 \
  w 0.35 l $segment_l m 1 nx $segments guard 1 viagr 100
set first_x [expr {$r_x - ($segments - 1) * 83}]
for {set k 0} {$k < $segments - 1} {incr k} {
  set x [expr {$first_x + $k * 166}]
  set y [expr {$k % 2 ? $r_y - $r_half - 340 : $r_y + $r_half + 340}]
  rect metal1 [expr {$x - 25}] [expr {$y - 40}] [expr {$x + 191}] [expr {$y + 40}]
}
set last_x [expr {$first_x + ($segments - 1) * 166}]
if {$segments % 2} {error "Rpull needs an even number of segments to end at the bottom"}
rect metal1 [expr {$first_x - 25}] $kick_level [expr {$first_x + 25}] [expr {$r_y - $r_half - 300}]
via1 $first_x $kick_level
rect metal1 [expr {$last_x - 25}] $top_level [expr {$last_x + 25}] [expr {$r_y - $r_half - 300}]
via1 $last_x $top_level
# the guard ring to vss on metal3 past the NMOS row
set guard_x [expr {$last_x + 148}]
set guard_y [expr {$r_y - $r_half - 450}]
via1 $guard_x $guard_y
link $guard_x $guard_y $vss_level

# straps, the two vdd straps joined on metal3 at the left, ports and the probed nets
strap $vdd_top $left_end [expr {$count * $pitch + 300}]
strap $pbias_level $left_end [expr {($count - 1) * $pitch + 300}]
strap $sum_level 0 [expr {($count - 1) * $pitch + 100}]
strap $pcas_level $left_end $pcas_end
strap $pd_level [expr {$pull_x - 40}] $pd_end
strap $vdd_level $left_end $vdd_end
strap $top_level [expr {[pad_x Mpull_off $pull_x 1] - 40}] [expr {$last_x + 40}]
strap $sense_level [expr {[dict get $n_x Msense_diode] - 40}] [expr {[dict get $n_x Mdisable] + 40}]
strap $kick_level [pad_x Mdisable [dict get $n_x Mdisable] 1] [expr {max($c_x, [dict get $n_x Mkick]) + 40}]
strap $pdb_level [expr {$c_left - 200}] [expr {$c_left + 200}]
strap $vss_level $left_end $n_end
strap $a_level $left_end $a_end
link [expr {$left_end + 400}] $vdd_level $vdd_top
foreach {net level x} [list vdd $vdd_top $left_end vss $vss_level $left_end pbias $pbias_level $left_end \
                           a $a_level $left_end pcas $pcas_level $left_end pd_hv $pd_level [expr {$pull_x - 40}] \
                           pd_hv_b $pdb_level [expr {$c_left - 200}]] {
  strap_label $net $level $x [port_index $netlist $net]
}
strap_label kick $kick_level [expr {$first_x + 100}] ""
strap_label pull_top $top_level [expr {$r_x - 200}] ""

select top cell
drc on
gds write $gds
quit -noprompt
