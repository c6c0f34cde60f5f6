# Level shifter layout: the input inverter's PMOS in an n-well of its own at vccd, 3 um from the
# n-well at vdd of the cross-coupled PMOS pair; the NMOS row holds the input inverter's NMOS under
# it, the clamps, the input pair and the presets. Each pair stands side by side. The 1.8 V-driven
# gates (in, in_b) sit under the vccd well or in the NMOS row, away from the vdd well. Sizes and
# connections come from the block's netlist; the wiring is drawn by layout/rows.tcl.

source [file join [file dirname [info script]] rows.tcl]
start level_shifter

# n-wells at vccd and vdd 3 um apart (600), PMOS of one well abutted, NMOS rings 0.75 um
# apart (their HV implants); the middle channel has five levels
set p_edge 0
row pfet {Mp_in Mp_left Mp_right} 0 $p_edge {600 0}
set n_edge [expr {$p_edge - 940}]
row nfet {Mn_in Mn_clamp_low Mn_clamp_high Mn_left Mn_right Mn_preset_low Mn_preset_high} 30 $n_edge \
  {150 150 150 150 150 150}
lassign [ring_span] low high
set base [dict create top [expr {$high + 150}] middle [expr {$p_edge - 150}] bottom [expr {$low - 150}]]

# risers of the three nets that reach all channels, clear of each other and of the pins
set in_b_x [expr {[dict get $centre Mp_in] + 292}]
set out_x [expr {([dict get $centre Mp_left] + [dict get $centre Mp_right]) / 2}]
set out_b_x [expr {[dict get $centre Mn_left] + 174}]

# each net: its riser's x and its jogs {channel level}
net out $out_x {middle 0} {top 0} {bottom 1}
net out_b $out_b_x {middle 0} {top 1} {bottom 0}
net in_b $in_b_x {middle 4} {top 0} {bottom 0}
net in {} {middle 1}
net preset_low {} {middle 2}
net preset_high {} {middle 3}
net vccd {} {top 2}
net vdd {} {top 3}
net vss {} {bottom 2}
finish
