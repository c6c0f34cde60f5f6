indwidref supply regulation: vdd stepped from 4.5 to 5.5 V at code 16
.include benches/dc_fixture.inc

* Power-up to the corner's supply, down to 4.5 V, then 0.1 V steps every 8 us. A settled
* transient is used because the poly resistor's model gives false DC solutions on some supply sweeps.
vsupply vdd 0 pwl(0 0 10u {vdd} 14u {vdd} 15u 4.5 25u 4.5
+ 25.1u 4.6 33u 4.6 33.1u 4.7 41u 4.7 41.1u 4.8 49u 4.8 49.1u 4.9 57u 4.9
+ 57.1u 5.0 65u 5.0 65.1u 5.1 73u 5.1 73.1u 5.2 81u 5.2 81.1u 5.3 89u 5.3
+ 89.1u 5.4 97u 5.4 97.1u 5.5 105u 5.5)
vout iout 0 pwl(0 0 10u 1.2)

.control
set num_threads=1
option numdgt=8
save i(vout) v(vdd)
* from zero, since a false operating point at t = 0 would persist through the ramp
tran 20n 105u 0 200n uic
set measured = "i(vout)"
.include benches/levels.inc
let line_ppm_per_v = 1e6*(vecmax(output) - vecmin(output))/mean(output)/1.0
let low_ua = 1e6*output[0]
let high_ua = 1e6*output[10]
print line_ppm_per_v low_ua high_ua
print output > supply_curve.txt
.endc
.end
