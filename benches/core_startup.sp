indwidref core start-up: vdd from 0 to {vdd} in 10 us, pbias loaded by the output array at code 16
.include $ROOT/build/xschem/startup.spice
.include $ROOT/build/xschem/cascode_bias.spice
.include $ROOT/build/xschem/output_array.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* the core draws its current through the ammeter
vmeas vdd core_vdd 0
* power-down off: pd_hv at vss, pd_hv_b at vdd
xcore core_vdd 0 pbias a b pcas 0 vdd core
xstartup vdd 0 pbias a pcas 0 vdd startup
xbias vdd 0 pbias pcas 0 cascode_bias

* the cascode bias, and the output array at code 16 with its legs driven from the supplies
xarray vdd 0 pbias pcas vdd 0 0 0 0 0 vdd vdd vdd vdd drain output_array
vdrain drain 0 1.2

.control
set num_threads=1
option numdgt=8
save i(vmeas) i(vdrain)
* from zero, since a false operating point at t = 0 would persist through the ramp.
* Gear integration: with the trapezoidal rule the core's current crept by 0.13% over the last
* 10 us at ss_cold and 125 C while no node moved by more than 25 uV, and never settled
option method=gear
tran 20n 60u 0 50n uic
wrdata core_current.txt i(vmeas)
let core_ua = 1e6*i(vmeas)[length(i(vmeas)) - 1]
let output_ua = 1e6*i(vdrain)[length(i(vdrain)) - 1]
print core_ua output_ua
.endc
.end
