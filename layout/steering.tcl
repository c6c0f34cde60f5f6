# Steering layout: the two transmission gates from drain to iout and to pad. The PMOS halves
# stand side by side over the NMOS halves, each PMOS over the NMOS that shares its gate net, so
# that test_hv and test_hv_b each join straight down the middle channel. Sizes and connections
# come from the block's netlist; the wiring is drawn by layout/rows.tcl.

source [file join [file dirname [info script]] rows.tcl]
start steering

# PMOS rings abutted (one n-well), NMOS rings 0.75 um apart (their HV implants), so the columns
# differ by 90; the NMOS row is shifted by half of that, so that the via pads of each gate net
# overlap in the middle channel
set p_edge 0
set p_end [row pfet {MIOUT_P MPAD_P} 0 $p_edge {0}]
set n_edge [expr {$p_edge - 500}]
set n_end [row nfet {MPAD_N MIOUT_N} -15 $n_edge {150}]
lassign [ring_span] low high
set base [dict create top [expr {$high + 150}] middle [expr {$p_edge - 150}] bottom [expr {$low - 150}]]

set left [dict get $centre MIOUT_P]
set right [dict get $centre MPAD_P]
set iout_x [expr {$left + 240}]
set drain_x [expr {$left + 440}]
set pad_x [expr {$right + 129}]

# each net: its riser's x and its jogs {channel level}
net test_hv {} {middle 0}
net test_hv_b {} {middle 0}
net iout $iout_x {top 0} {bottom 0}
net drain $drain_x {top 1} {bottom 1}
net pad $pad_x {top 2} {bottom 2}
net vdd {} {top 3}
net vss {} {bottom 3}
finish
