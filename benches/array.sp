indwidref output array: code 31 over code 0, biased by a bench branch at the unit's current
.include $ROOT/build/xschem/cascode_bias.spice
.param unit_current = {5u/44}
* the array's own R4 unit length, so the bench branch sits at the unit's density
.param r4_length = 1

vsupply vdd 0 pwl(0 0 10u {vdd})

* bias branch: one diode-connected unit with its own R4 unit, and the cascode bias it feeds
xunit pbias pbias unit_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_r unit_source vdd vdd sky130_fd_pr__res_xhigh_po_0p35 l={r4_length}
ibias pbias 0 {unit_current}
xbias vdd 0 pbias pcas 0 cascode_bias

* one array at code 0 and one at code 31, legs driven from the supplies, outputs at 1.2 V
xcode0 vdd 0 pbias pcas 0 0 0 0 0 vdd vdd vdd vdd vdd drain0 output_array
xcode31 vdd 0 pbias pcas vdd vdd vdd vdd vdd 0 0 0 0 0 drain31 output_array
vout0 drain0 0 1.2
vout31 drain31 0 1.2

.control
set num_threads=1
option numdgt=8
save i(vout0) i(vout31)
* from zero, since a false operating point at t = 0 would persist
tran 100n 200u 0 1u uic
meas tran code0 avg i(vout0) from=190u to=200u
meas tran code31 avg i(vout31) from=190u to=200u
meas tran code31_earlier avg i(vout31) from=170u to=180u
if abs(code31/code31_earlier - 1) > 5e-4
  echo Error: the array has not settled by 200 us
end
let span_ratio = code31/code0
let code0_ua = 1e6*code0
let code31_ua = 1e6*code31
print span_ratio code0_ua code31_ua
.endc
.end
