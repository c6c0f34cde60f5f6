indwidref line step: power-up to 4.5 V, then vdd 4.5 to 5.5 V and back with 1 us edges, at code 16
* Run by benches/line_step.py, which reads the waveform. The supply stays at 4.5 V whatever the
* corner's vdd, until pcas has settled: at 125 C pcas still rises through cascode_bias 30 us after
* the ramp, and an edge before that would read its drift as the step's settling.
.include spice/indwidref_analog.spice

* edges at 80 and 120 us, as the control section prints them
vsupply supply 0 pwl(0 0 10u 4.5 80u 4.5 81u 5.5 120u 5.5 121u 4.5)
rsupply supply vdd 10
vlogic logic 0 pwl(0 0 10u {vccd})
rlogic logic vccd 10

* code 16 from a logic driver on vccd
vcode4 code4 0 pwl(0 0 10u {vccd})
rcode4 code4 pin4 2k
rcode3 0 pin3 2k
rcode2 0 pin2 2k
rcode1 0 pin1 2k
rcode0 0 pin0 2k
rtest 0 pin_test 2k
venable enable_drv 0 pwl(0 0 10u {vccd})
renable enable_drv pin_enable 2k

xdut vdd vccd 0 iout pad pin4 pin3 pin2 pin1 pin0 pin_test pin_enable indwidref_analog

* output held at 1.2 V by a source that is also its ammeter, raised with vdd; pad at 0 V
vout iout 0 pwl(0 0 10u 1.2)
vpad pad 0 0

.control
set num_threads=1
option numdgt=8
save i(vout) v(vdd) v(xdut.pcas) v(xdut.pbias)
* from zero (uic), since the poly resistor's false operating points would persist through the ramp;
* Gear integration, as with the trapezoidal rule a current held by a source rings from step to step
option method=gear
tran 20n 160u 0 50n uic
wrdata line_step.txt i(vout) v(vdd) v(xdut.pcas) v(xdut.pbias)
let rise_at_us = 80
let fall_at_us = 120
print rise_at_us fall_at_us
.endc
.end
