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
save i(vout) v(vdd) @m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[isub]
* from zero, since a false operating point at t = 0 would persist through the ramp
tran 20n 105u 0 200n uic

* M2's channel current is I2 through R1, and its drain current with the impact ionization to the substrate is I(M4)
let core_i2 = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]
let core_substrate = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[isub]
let core_m4 = core_i2 + core_substrate
setplot const
let output = vector(11)
let m4 = vector(11)
let i2 = vector(11)
let substrate = vector(11)
let level = 0
let start = 0
let stop = 0
setplot tran1
while level < 11
  let stop = 25e-6 + 8e-6*level
  let start = stop - 2e-6
  meas tran settled avg i(vout) from=$&start to=$&stop
  let output[level] = settled
  meas tran settled_m4 avg core_m4 from=$&start to=$&stop
  let m4[level] = settled_m4
  meas tran settled_i2 avg core_i2 from=$&start to=$&stop
  let i2[level] = settled_i2
  meas tran settled_substrate avg core_substrate from=$&start to=$&stop
  let substrate[level] = settled_substrate
  let level = level + 1
end
.include benches/smooth.inc
let line_ppm_per_v = 1e6*(vecmax(output) - vecmin(output))/mean(output)/1.0
let low_ua = 1e6*output[0]
let high_ua = 1e6*output[10]
let m4_ppm_per_v = 1e6*(m4[10] - m4[0])/mean(m4)/1.0
let i2_ppm_per_v = 1e6*(i2[10] - i2[0])/mean(i2)/1.0
let substrate_low_na = 1e9*substrate[0]
let substrate_high_na = 1e9*substrate[10]
print line_ppm_per_v low_ua high_ua m4_ppm_per_v i2_ppm_per_v substrate_low_na substrate_high_na
.endc
.end
