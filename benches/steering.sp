indwidref steering: drop of the selected path with the output current through it

vsupply vdd 0 {vdd}

* the output array: 5 uA into drain, with the capacitance of its cascodes' drains
idrain vdd drain 5u
cdrain drain 0 100f

* test_hv and test_hv_b from a level shifter's outputs (about 10 kohm, 20 fF, 20 ns edges):
* iout selected until 20 us, then the pad
vsel sel 0 pwl(0 0 20u 0 20.02u {vdd})
vsel_b sel_b 0 pwl(0 {vdd} 20u {vdd} 20.02u 0)
rsel sel test_hv 10k
rsel_b sel_b test_hv_b 10k
csel test_hv 0 20f
csel_b test_hv_b 0 20f

xsteer vdd 0 drain iout pad test_hv test_hv_b steering

* the load and the tester's pad, both held at the output voltage
vload iout 0 {vout}
vpad pad 0 {vout}

.control
set num_threads=1
option numdgt=8
save v(drain) v(iout) v(pad) i(vload) i(vpad)
tran 10n 40u 0 100n
let to_iout = v(drain) - v(iout)
let to_pad = v(drain) - v(pad)
meas tran drop_iout avg to_iout from=15u to=19u
meas tran drop_pad avg to_pad from=35u to=39u
meas tran current_iout avg i(vload) from=15u to=19u
meas tran current_pad avg i(vpad) from=35u to=39u
* the current must reach the selected output, or the drop measures something else
if abs(current_iout - 5u) > 5n or abs(current_pad - 5u) > 5n
  echo Error: the selected output does not carry the 5 uA
end
let ron_iout_kohm = 1e-3*drop_iout/5u
let ron_pad_kohm = 1e-3*drop_pad/5u
let ron_kohm = ron_iout_kohm
if ron_pad_kohm > ron_kohm
  let ron_kohm = ron_pad_kohm
end
print ron_kohm ron_iout_kohm ron_pad_kohm
.endc
.end
