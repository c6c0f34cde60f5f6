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
save i(vout) v(iout) @m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[isub]
+ @m.xdut.xarray.xmcascode.msky130_fd_pr__pfet_g5v0d10v5[isub]
* from zero, since a false operating point at t = 0 would persist through the ramp
tran 20n 105u 0 200n uic

* I(M4) is M2's drain current. The cascode's impact ionization adds to the output at a low output voltage.
let core_m4 = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[isub]
let cascode_substrate = @m.xdut.xarray.xmcascode.msky130_fd_pr__pfet_g5v0d10v5[isub]
setplot const
let output = vector(11)
let m4 = vector(11)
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
  meas tran settled_substrate avg cascode_substrate from=$&start to=$&stop
  let substrate[level] = settled_substrate
  let level = level + 1
end
.include benches/smooth.inc
let load_ppm_per_v = 1e6*(vecmax(output) - vecmin(output))/mean(output)/2.5
let low_ua = 1e6*output[0]
let high_ua = 1e6*output[10]
let m4_ppm_per_v = 1e6*(vecmax(m4) - vecmin(m4))/mean(m4)/2.5
let substrate_low_na = 1e9*abs(substrate[0])
let substrate_high_na = 1e9*abs(substrate[10])
print load_ppm_per_v low_ua high_ua m4_ppm_per_v substrate_low_na substrate_high_na
.endc
.end
