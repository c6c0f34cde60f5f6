# vccd detector layout: the PMOS row (output and sense inverters, the latch's hold device and the
# L 20 leak path from vdd) over the NMOS row (output and sense inverters, the capacitor of sense_b
# and the vccd sense device), each NMOS near the PMOS that shares its gate, and Csense, the MIM
# capacitor from sense to vdd, past the rows' end. Sizes and connections come from the block's
# netlist; the wiring is drawn by layout/rows.tcl.

source [file join [file dirname [info script]] rows.tcl]
start vccd_detect
if {![string match *cap_mim_m3* [model_of Csense]]} {error "Csense is no MIM capacitor"}

# PMOS rings abutted in one n-well at vdd, NMOS rings 0.75 um apart (their HV implants); the
# middle channel has three levels
set p_edge 0
set p_end [row pfet {Mp_out Mp_inv Mp_hold Mp_leak Mp_drop1} 0 $p_edge {0 0 0 0}]
set n_edge [expr {$p_edge - 620}]
set n_end [row nfet {Mn_out Mn_inv Mn_cap Mn_sense} 0 $n_edge {150 150 150}]
lassign [ring_span] low high
set base [dict create top [expr {$high + 150}] middle [expr {$p_edge - 150}] bottom [expr {$low - 150}]]

# Csense past the rows' end, as Cup of the power-on latch: its top plate 3 um under the top
# channel and brought up through via3 to sense, its bottom plate's metal3 edge strip (146 outside
# the top plate) up to vdd
set half_w [expr {round([width_of Csense] * 100)}]
set half_l [expr {round([length_of Csense] * 100)}]
set c_x [expr {max($p_end, $n_end) + 600 + $half_w + 186}]
set c_y [expr {[level_y top 0] - 600 - $half_l}]
place Csense sky130_fd_pr__cap_mim_m3_1 $c_x $c_y 0 w [width_of Csense] l [length_of Csense] nx 1 ny 1
set strip_x [expr {$c_x - $half_w - 146}]

# risers of the nets that reach more than one channel, clear of each other and of the pins; sense
# rises where the PMOS rings of Mp_inv and Mp_hold meet
set preset_x [expr {[dict get $centre Mp_out] + 392}]
set sense_b_x [expr {[dict get $centre Mn_inv] + 466}]
set sense_x [expr {[dict get $centre Mp_hold] - [length_of Mp_hold] * 100 - 300}]
set drop1_x [dict get $centre Mp_drop1]

# each net: its riser's x and its jogs {channel level ?x the jog must reach?}; the top channel's
# sense and vdd jogs reach on to Csense
net sense $sense_x {middle 0} [list top 0 $c_x] {bottom 0}
net sense_b $sense_b_x {middle 1} {top 0} {bottom 0}
net preset $preset_x {top 0} {bottom 0}
net drop1 $drop1_x {middle 0} {top 1}
net vccd {} {middle 2}
net vdd {} [list top 2 $strip_x]
net vss {} {bottom 1}

# Csense's top plate up through via3 to sense, its bottom plate's edge strip up to vdd
set via [expr {$c_y + $half_l + 440}]
rect metal4 [expr {$c_x - 46}] [expr {$c_y + $half_l - 39}] [expr {$c_x + 46}] [expr {$via + 46}]
rect metal3 [expr {$c_x - 46}] [expr {$via - 38}] [expr {$c_x + 46}] [expr {$via + 38}]
rect via3 [expr {$c_x - 32}] [expr {$via - 32}] [expr {$c_x + 32}] [expr {$via + 32}]
set level [level_y top 0]
rect metal3 [expr {$c_x - 38}] $via [expr {$c_x + 38}] $level
via2 $c_x $level
set level [level_y top 2]
rect metal3 [expr {$strip_x - 40}] [expr {$c_y + $half_l + 40}] [expr {$strip_x + 40}] $level
via2 $strip_x $level
finish
