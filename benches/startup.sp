indwidref start-up: vdd from 0 to {vdd} in {ramp}, output into a diode-connected NMOS and 2 pF
.include spice/indwidref_analog.spice

* supplies ramp together from a source with some resistance, in 10 us unless --at ramp=1u
.param ramp = 10u
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 10
vlogic logic 0 pwl(0 0 {ramp} {vccd})
rlogic logic vccd 10

* code 16 from a logic driver on vccd
vcode4 code4 0 pwl(0 0 {ramp} {vccd})
rcode4 code4 pin4 2k
rcode3 0 pin3 2k
rcode2 0 pin2 2k
rcode1 0 pin1 2k
rcode0 0 pin0 2k
rtest 0 pin_test 2k
venable enable_drv 0 pwl(0 0 10u {vccd})
renable enable_drv pin_enable 2k

xdut vdd vccd 0 iout pad pin4 pin3 pin2 pin1 pin0 pin_test pin_enable indwidref_analog

* load: ammeter, diode-connected NMOS and 2 pF of MIM
vmeas iout load 0
xload load load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap load 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vpad pad 0 0

.control
set num_threads=1
option numdgt=8
* Start from every node at 0 V (uic). The operating point at 0 V of supply can otherwise land on
* a false solution of the poly resistor model, with unit sources near -2535 V, and those units never conduct.
* Gear integration, as in the core's start-up bench, where the trapezoidal rule let the current creep
option method=gear
tran 20n 60u 0 50n uic
wrdata startup_iout.txt i(vmeas)
* the core's nodes beside the output: pcas, pbias and the start-up's kick gate
wrdata startup_nodes.txt v(xdut.pcas) v(xdut.pbias) v(xdut.xstartup.kick)
let final_na = 1e9*i(vmeas)[length(i(vmeas))-1]
* the last time the kick gate stood above 0.5 V: the end of the run if it was never released
let kick_release_us = 1e6*vecmax(time*(v(xdut.xstartup.kick) gt 0.5))
let pcas_v = v(xdut.pcas)[length(v(xdut.pcas))-1]
let pbias_v = v(xdut.pbias)[length(v(xdut.pbias))-1]
let kick_v = v(xdut.xstartup.kick)[length(v(xdut.xstartup.kick))-1]
print final_na kick_release_us pcas_v pbias_v kick_v
.endc
.end
