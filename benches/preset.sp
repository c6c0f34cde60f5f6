indwidref preset: vdd ramps with vccd at 0, then vccd rises with code 16 on the pins
.include spice/indwidref_analog.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vlogic logic 0 pwl(0 0 35u 0 37u {vccd})
rlogic logic vccd 10

* code 16 from a logic driver, which has no supply until vccd rises
vcode4 code4 0 pwl(0 0 35u 0 37u {vccd})
rcode4 code4 pin4 2k
rcode3 0 pin3 2k
rcode2 0 pin2 2k
rcode1 0 pin1 2k
rcode0 0 pin0 2k
rtest 0 pin_test 2k
venable enable_drv 0 pwl(0 0 35u 0 37u {vccd})
renable enable_drv pin_enable 2k

xdut vdd vccd 0 iout pad pin4 pin3 pin2 pin1 pin0 pin_test pin_enable indwidref_analog

vout iout 0 1.2
vpad pad 0 1.2

.control
set num_threads=1
option numdgt=8
save i(vout) i(vpad)
* from zero, since a false operating point at t = 0 would persist through the ramp
tran 20n 60u 0 100n uic
meas tran preset_iout avg i(vout) from=25u to=30u
meas tran preset_pad avg i(vpad) from=25u to=30u
meas tran normal avg i(vout) from=55u to=60u
let preset_error_pct = 100*(preset_iout - normal)/normal
let preset_pad_na = 1e9*abs(preset_pad)
let normal_ua = 1e6*normal
print preset_error_pct preset_pad_na normal_ua
.endc
.end
