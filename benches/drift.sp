indwidref drift: trim search at 27 C, then the trimmed code from -40 to 125 C
.include benches/dc_fixture.inc

.control
set num_threads=1
option numdgt=8
option temp=27
.include benches/code_sweep.inc
print best

dc temp -40 125 5
let output = i(vout)
let drift_pct = 100*(vecmax(output) - vecmin(output))/mean(output)
let middle = output[8,28]
let drift_0_100_pct = 100*(vecmax(middle) - vecmin(middle))/mean(middle)
let cold_ua = 1e6*output[0]
let hot_ua = 1e6*output[33]
print drift_pct drift_0_100_pct cold_ua hot_ua
.endc
.end
