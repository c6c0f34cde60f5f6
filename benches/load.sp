indwidref load regulation: output node from 0.5 to 3.0 V at code 16
.include benches/dc_fixture.inc

.control
set num_threads=1
option numdgt=8
dc vout 0.5 3.0 0.05
let output = i(vout)
.include benches/smooth.inc
let load_ppm_per_v = 1e6*(vecmax(output) - vecmin(output))/mean(output)/2.5
let low_ua = 1e6*output[0]
let high_ua = 1e6*output[50]
print load_ppm_per_v low_ua high_ua
.endc
.end
