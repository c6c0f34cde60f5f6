indwidref power-on latch: preset on a vdd ramp with vccd at 0, and its release when vccd rises

* vdd from 0 in 10 us through the supply's wiring, vccd held at 0 by the unpowered logic supply
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vlogic logic 0 pwl(0 0 40u 0 42u {vccd})
rlogic logic vccd 10

xpower_on vdd vccd 0 preset power_on

* next stage: the enable shifter's preset input, its own input held low by its logic driver,
* and the wire to it
.include $ROOT/build/xschem/level_shifter.spice
xshift_enable vdd vccd 0 0 0 preset enable_hv pd_hv level_shifter
cwire_preset preset 0 30f

.control
set num_threads=1
option numdgt=8
save v(vdd) v(preset)
* from zero, so that the latch starts from the supply's ramp
tran 20n 60u 0 100n uic
let ratio = v(preset)/v(vdd)
* from the ramp's half (2.5 V at 5 V) to the rise of vccd
meas tran ramp_ratio min ratio from=5u to=10u
meas tran held_ratio min ratio from=10u to=40u
meas tran released avg v(preset) from=55u to=60u
let preset_ratio = min(ramp_ratio, held_ratio)
let released_mv = 1e3*released
print preset_ratio ramp_ratio held_ratio released_mv
.endc
.end
