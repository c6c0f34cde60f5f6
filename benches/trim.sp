indwidref trim: output at every code, 27 C, 5.0 V
.include benches/dc_fixture.inc

* The ramp serves only a transient that settles a point the DC solver got wrong.
vsupply vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vout iout 0 1.2

.control
set num_threads=1
option numdgt=8
.include benches/code_sweep.inc

let trimmed_error_pct = 100*(currents[best] - 5e-6)/5e-6
let untrimmed_ua = 1e6*currents[16]
let span_ratio = currents[31]/currents[0]
let step_pct = 100*(currents[31] - currents[0])/31/currents[0]
let code0_ua = 1e6*currents[0]
let code31_ua = 1e6*currents[31]
print best trimmed_error_pct untrimmed_ua span_ratio step_pct code0_ua code31_ua settled_codes uneven_steps
print currents > code_curve.txt
.endc
.end
