indwidref supply regulation: vdd from 4.5 to 5.5 V at code 16
.include benches/dc_fixture.inc

.control
set num_threads=1
option numdgt=8
dc vsupply 4.5 5.5 0.05
let output = i(vout)
.include benches/smooth.inc
let line_ppm_per_v = 1e6*(vecmax(output) - vecmin(output))/mean(output)/1.0
let low_ua = 1e6*output[0]
let high_ua = 1e6*output[20]
print line_ppm_per_v low_ua high_ua
.endc
.end
