indwidref core supply term: vdd stepped from 4.5 to 5.5 V, the core's own current and the output at code 16
.include $ROOT/build/xschem/startup.spice
.include $ROOT/build/xschem/cascode_bias.spice
.include $ROOT/build/xschem/output_array.spice
* Power-up to the corner's supply, down to 4.5 V, then 0.1 V steps every 8 us, as the supply bench.
vsupply vdd 0 pwl(0 0 10u {vdd} 14u {vdd} 15u 4.5 25u 4.5
+ 25.1u 4.6 33u 4.6 33.1u 4.7 41u 4.7 41.1u 4.8 49u 4.8 49.1u 4.9 57u 4.9
+ 57.1u 5.0 65u 5.0 65.1u 5.1 73u 5.1 73.1u 5.2 81u 5.2 81.1u 5.3 89u 5.3
+ 89.1u 5.4 97u 5.4 97.1u 5.5 105u 5.5)

* the core draws its current through the ammeter
vmeas vdd core_vdd 0
* power-down off: pd_hv at vss, pd_hv_b at vdd
xcore core_vdd 0 pbias a b pcas 0 vdd core
xstartup vdd 0 pbias a pcas 0 vdd startup
xbias vdd 0 pbias pcas 0 cascode_bias
xarray vdd 0 pbias pcas vdd 0 0 0 0 0 vdd vdd vdd vdd drain output_array
vdrain drain 0 pwl(0 0 10u 1.2)

.control
set num_threads=1
option numdgt=8
save i(vmeas) i(vdrain)
* from zero, since a false operating point at t = 0 would persist through the ramp
tran 20n 105u 0 200n uic
set measured = "i(vmeas)"
.include benches/levels.inc
let core_ppm_per_v = 1e6*(vecmax(output) - vecmin(output))/mean(output)/1.0
let core_low_ua = 1e6*output[0]
let core_high_ua = 1e6*output[10]
* the output at code 16 and 5.0 V, the level from 63 to 65 us
meas tran output_5v avg i(vdrain) from=63u to=65u
let iout_ua = 1e6*abs(output_5v)
print core_ppm_per_v core_low_ua core_high_ua iout_ua
.endc
.end
