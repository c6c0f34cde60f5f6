indwidref vccd detector: the vccd at which preset falls on a slow rise and rises on a slow fall
.include $ROOT/build/xschem/level_shifter.spice

vsupply vdd 0 {vdd}

* vccd from 0 to the top of its range in 100 us, held, and back to 0 in 100 us
vlogic logic 0 pwl(0 0 20u 0 120u 1.98 140u 1.98 240u 0 260u 0)
rlogic logic vccd 10

xdetect vdd vccd 0 preset vccd_detect

* next stage: the six shifters that preset takes, as in the macro (five preset low, one high),
* their inputs held low by their logic drivers, and the wire to them
xshift4 vdd vccd 0 0 0 preset out4 out4_b level_shifter
xshift3 vdd vccd 0 0 preset 0 out3 out3_b level_shifter
xshift2 vdd vccd 0 0 preset 0 out2 out2_b level_shifter
xshift1 vdd vccd 0 0 preset 0 out1 out1_b level_shifter
xshift0 vdd vccd 0 0 preset 0 out0 out0_b level_shifter
xshift_test vdd vccd 0 0 preset 0 out_test out_test_b level_shifter
cwire_preset preset 0 30f

.control
set num_threads=1
option numdgt=8
save v(vccd) v(preset) v(vdd)
* from zero, so that the detector starts from its power-up state
tran 50n 260u 0 200n uic
let half = v(vdd)[0]/2
meas tran preset_start avg v(preset) from=10u to=19u
meas tran release_v find v(vccd) when v(preset)=$&half fall=1 td=20u
meas tran return_v find v(vccd) when v(preset)=$&half rise=1 td=140u
if preset_start < half
  echo Error: preset is low before vccd rises
end
let hysteresis_mv = 1e3*(release_v - return_v)
print release_v return_v hysteresis_mv
.endc
.end
