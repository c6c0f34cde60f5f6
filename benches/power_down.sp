indwidref power-down: vdd raised with enable low, vccd off and back, then enable raised
.include spice/indwidref_analog.spice

* The logic supply comes up first and holds enable low, vdd follows. vccd then falls for 10 us
* and returns while the macro stays disabled, and enable rises at 90 us.
vlogic logic 0 pwl(0 0 1u {vccd} 60u {vccd} 62u 0 72u 0 74u {vccd})
rlogic logic vccd 10
vsupply supply 0 pwl(0 0 2u 0 12u {vdd})
rsupply supply vdd 10

* code 16 and enable from logic drivers on vccd
rcode4 vccd pin4 2k
rcode3 0 pin3 2k
rcode2 0 pin2 2k
rcode1 0 pin1 2k
rcode0 0 pin0 2k
rtest 0 pin_test 2k
venable enable_drv 0 pwl(0 0 90u 0 90.02u {vccd})
renable enable_drv pin_enable 2k

xdut vdd vccd 0 iout pad pin4 pin3 pin2 pin1 pin0 pin_test pin_enable indwidref_analog

* Load as in the start-up bench: ammeter, diode-connected NMOS and 2 pF of MIM. An output held by
* a source rang by 0.1% from one time step to the next. The pad is held at 1.2 V, raised with vdd,
* because a pad held up before vdd forward-biases the steering's PMOS junctions.
vout iout load 0
xload load load 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap load 0 sky130_fd_pr__cap_mim_m3_1 w=31 l=31
vpad pad 0 pwl(0 0 2u 0 12u 1.2)

.control
set num_threads=1
option numdgt=8
save i(vsupply) i(vout) i(vpad) v(pin_enable) v(xdut.pbias) v(xdut.pcas) v(xdut.a) v(xdut.pd_hv)
+ v(xdut.xstartup.pull_top) v(xdut.xstartup.kick)
* from zero (uic), since the poly resistor's false operating points would persist through the ramp
* Gear integration: with the trapezoidal rule the output current rang by 0.2% from one time step
* to the next for as long as the run lasted, and no wake-up ever settled
option method=gear
tran 20n 150u 0 50n uic

* Disabled: settled after the ramp, with vccd off, and after vccd has returned. The ramp charges
* the output cascode's source, which then discharges into iout through the cascode below its
* threshold, falling as 1/t (about 1 nA 20 us after the ramp), so the first window opens 40 us after it.
meas tran idd_settled avg i(vsupply) from=52u to=60u
meas tran idd_vccd_off avg i(vsupply) from=67u to=71u
meas tran idd_vccd_back avg i(vsupply) from=82u to=90u
meas tran iout_settled avg i(vout) from=52u to=60u
meas tran iout_vccd_off avg i(vout) from=67u to=71u
meas tran iout_vccd_back avg i(vout) from=82u to=90u
meas tran pad_settled avg i(vpad) from=52u to=60u
meas tran pad_vccd_off avg i(vpad) from=67u to=71u
meas tran pad_vccd_back avg i(vpad) from=82u to=90u
meas tran pbias_off avg v(xdut.pbias) from=52u to=60u
meas tran pcas_off avg v(xdut.pcas) from=52u to=60u
meas tran a_off avg v(xdut.a) from=52u to=60u
meas tran pd_vccd_off min v(xdut.pd_hv) from=60u to=90u
* the start-up's pull-up resistor, about 8 Mohm, 10 mV for about 1 nA
meas tran top_settled avg v(xdut.xstartup.pull_top) from=52u to=60u
meas tran top_vccd_off avg v(xdut.xstartup.pull_top) from=67u to=71u
meas tran top_vccd_back avg v(xdut.xstartup.pull_top) from=82u to=90u
meas tran kick_settled avg v(xdut.xstartup.kick) from=52u to=60u
meas tran kick_vccd_off avg v(xdut.xstartup.kick) from=67u to=71u
meas tran kick_vccd_back avg v(xdut.xstartup.kick) from=82u to=90u
* the pin's edge, through the lowest vccd's half
meas tran enable_edge when v(pin_enable)=0.81 rise=1

let idd_settled_na = -1e9*idd_settled
let idd_vccd_off_na = -1e9*idd_vccd_off
let idd_vccd_back_na = -1e9*idd_vccd_back
let idd_off_na = max(idd_settled_na, max(idd_vccd_off_na, idd_vccd_back_na))
let iout_off_na = 1e9*max(abs(iout_settled), max(abs(iout_vccd_off), abs(iout_vccd_back)))
let pad_off_na = 1e9*max(abs(pad_settled), max(abs(pad_vccd_off), abs(pad_vccd_back)))
let pbias_off_v = pbias_off
let pcas_off_v = pcas_off
let a_off_v = a_off
let pd_vccd_off_v = pd_vccd_off
let enable_edge_us = 1e6*enable_edge
let rpull_settled = top_settled - kick_settled
let rpull_vccd_off = top_vccd_off - kick_vccd_off
let rpull_vccd_back = top_vccd_back - kick_vccd_back
let rpull_mv = 1e3*max(abs(rpull_settled), max(abs(rpull_vccd_off), abs(rpull_vccd_back)))
let startup_resistor_mv = rpull_mv
print idd_off_na idd_settled_na idd_vccd_off_na idd_vccd_back_na iout_off_na pad_off_na
print pbias_off_v pcas_off_v a_off_v pd_vccd_off_v enable_edge_us
print startup_resistor_mv
* the core's nodes beside the output through the wake-up: pcas, pbias and the start-up's kick gate
* the last time the kick gate stood above 0.5 V, after the enable edge
let wake_kick_release_us = 1e6*vecmax(time*(v(xdut.xstartup.kick) gt 0.5)) - enable_edge_us
let wake_pcas_v = v(xdut.pcas)[length(v(xdut.pcas)) - 1]
let wake_pbias_v = v(xdut.pbias)[length(v(xdut.pbias)) - 1]
let wake_kick_v = v(xdut.xstartup.kick)[length(v(xdut.xstartup.kick)) - 1]
print wake_kick_release_us wake_pcas_v wake_pbias_v wake_kick_v
wrdata wake_iout.txt i(vout)
wrdata wake_nodes.txt v(xdut.pcas) v(xdut.pbias) v(xdut.xstartup.kick)
.endc
.end
