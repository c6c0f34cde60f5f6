indwidref load regulation: output node stepped from 0.5 to 3.0 V at code 16
.include benches/dc_fixture.inc

* Power-up, then the output node in 0.25 V steps every 8 us, as a settled transient for the
* same reason as the supply bench.
vsupply vdd 0 pwl(0 0 10u {vdd})
vout iout 0 pwl(0 0.5 25u 0.5
+ 25.1u 0.75 33u 0.75 33.1u 1.0 41u 1.0 41.1u 1.25 49u 1.25 49.1u 1.5 57u 1.5
+ 57.1u 1.75 65u 1.75 65.1u 2.0 73u 2.0 73.1u 2.25 81u 2.25 81.1u 2.5 89u 2.5
+ 89.1u 2.75 97u 2.75 97.1u 3.0 105u 3.0)

.control
set num_threads=1
option numdgt=8
save i(vout) v(iout)
* from zero, since a false operating point at t = 0 would persist through the ramp
tran 20n 105u 0 200n uic
set measured = "i(vout)"
.include benches/levels.inc
let load_ppm_per_v = 1e6*(vecmax(output) - vecmin(output))/mean(output)/2.5
let low_ua = 1e6*output[0]
let high_ua = 1e6*output[10]
print load_ppm_per_v low_ua high_ua
print output > load_curve.txt
.endc
.end
