# vccd detector layout: the PMOS row (output and sense inverters, the sense node's capacitor, the
# latch's hold device and the L 20 leak path from vdd) over the NMOS row (output and sense
# inverters, capacitor, and the vccd sense device), each NMOS near the PMOS that shares its gate.
# Sizes and connections come from the block's netlist; the wiring is drawn by layout/rows.tcl.

source [file join [file dirname [info script]] rows.tcl]
start vccd_detect

# PMOS rings abutted in one n-well at vdd, NMOS rings 0.75 um apart (their HV implants); the
# middle channel has three levels
set p_edge 0
row pfet {Mp_out Mp_inv Mp_cap Mp_hold Mp_leak Mp_drop1} 0 $p_edge {0 0 0 0 0}
set n_edge [expr {$p_edge - 620}]
row nfet {Mn_out Mn_inv Mn_cap Mn_sense} 0 $n_edge {150 150 150}
lassign [ring_span] low high
set base [dict create top [expr {$high + 150}] middle [expr {$p_edge - 150}] bottom [expr {$low - 150}]]

# risers of the nets that reach more than one channel, clear of each other and of the pins
set preset_x [expr {[dict get $centre Mp_out] + 392}]
set sense_b_x [expr {[dict get $centre Mn_inv] + 466}]
set sense_x [expr {[dict get $centre Mp_cap] + 210}]
set drop1_x [dict get $centre Mp_drop1]

# each net: its riser's x and its jogs {channel level}
net sense $sense_x {middle 0} {top 0} {bottom 0}
net sense_b $sense_b_x {middle 1} {top 0} {bottom 0}
net preset $preset_x {top 0} {bottom 0}
net drop1 $drop1_x {middle 0} {top 1}
net vccd {} {middle 2}
net vdd {} {top 2}
net vss {} {bottom 1}
finish
