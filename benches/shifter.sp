indwidref level shifter: one shifter flipped both ways by a logic driver, loaded by its next stage

vsupply vdd 0 {vdd}
vlogic vccd 0 {vccd}

* a standard cell's output resistance and the wire to the macro
vdrive drive 0 pulse(0 {vccd} 1u 1n 1n 2u 10u)
rdrive drive in 2k
cdrive in 0 10f

xshift vdd vccd 0 in 0 0 out out_b level_shifter

* next stage on each output: one NAND input of the leg switch drive, and its wire
xload_p load_top out vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_n load_top out 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_b_p load_bottom out_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_b_n load_bottom out_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire out 0 20f
cwire_b out_b 0 20f

.control
set num_threads=1
option numdgt=8
save v(vdd) v(vccd) v(in) v(out) v(out_b) i(vsupply)
tran 0.2n 5u 0 1n

* both edges, input at half vccd to output at half vdd
let supply = v(vdd)[0]
let input_half = v(vccd)[0]/2
let output_half = supply/2
meas tran rise_input when v(in)=$&input_half rise=1
meas tran rise_output when v(out)=$&output_half rise=1
meas tran fall_input when v(in)=$&input_half fall=1
meas tran fall_output when v(out)=$&output_half fall=1
meas tran high_out avg v(out) from=2.5u to=2.9u
meas tran high_out_b avg v(out_b) from=2.5u to=2.9u
meas tran low_out avg v(out) from=4.5u to=4.9u
meas tran low_out_b avg v(out_b) from=4.5u to=4.9u
meas tran idle_high avg i(vsupply) from=2.5u to=2.9u
meas tran idle_low avg i(vsupply) from=4.5u to=4.9u

let rise_delay_ns = 1e9*(rise_output - rise_input)
let fall_delay_ns = 1e9*(fall_output - fall_input)
let high_drop_mv = 1e3*max(abs(supply - high_out), abs(high_out_b))
let low_drop_mv = 1e3*max(abs(low_out), abs(supply - low_out_b))
let idle_na = 1e9*max(abs(idle_high), abs(idle_low))
print rise_delay_ns fall_delay_ns high_drop_mv low_drop_mv idle_na
.endc
.end
