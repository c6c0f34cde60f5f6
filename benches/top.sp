indwidref top: whole macro with its test-access logic, from power-up through normal output, key, pad, a fall of vccd and power-down
.include spice/indwidref_analog.spice

* vdd ramps first, vccd follows 25 us later, then falls to 0 for 20 us and returns with vdd held,
* once from test mode and once with the macro powered down
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10
vlogic logic 0 pwl(0 0 35u 0 37u {vccd} 178u {vccd} 183u 0 203u 0 205u {vccd} 361u {vccd} 366u 0 386u 0 388u {vccd})
rlogic logic vccd 10

* tester: clock from 41 us at 1 MHz, data, reset and trim pins from a pattern file, and the chip's
* own enable
vclock clock_src 0 pulse(0 {vccd} 41u 5n 5n 495n 1u)
rclock clock_src test_clock 1k
.model tester d_source(input_file="$ROOT/benches/top_tester.txt")
atester [d_data d_reset d_t4 d_t3 d_t2 d_t1 d_t0 d_enable] tester
.model tester_driver dac_bridge(out_low=0 out_high={vccd} out_undef={vccd/2} t_rise=5n t_fall=5n)
adrive [d_data d_reset d_t4 d_t3 d_t2 d_t1 d_t0] [data_src reset_src t4_src t3_src t2_src t1_src t0_src] tester_driver
rdata data_src test_data 1k
rreset reset_src reset_n 1k
rt4 t4_src trim4 1k
rt3 t3_src trim3 1k
rt2 t2_src trim2 1k
rt1 t1_src trim1 1k
rt0 t0_src trim0 1k

* test-access controller in Icarus Verilog; both bridge thresholds at vccd/2, so an edge clocks once
.model to_logic adc_bridge(in_low={vccd/2} in_high={vccd/2})
.model to_analog dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
.model access_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/test_access_cosim.vvp"]
ain [trim4 trim3 trim2 trim1 trim0 test_data reset_n test_clock] [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_test_data d_reset_n d_test_clock] to_logic
aaccess [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_test_data d_reset_n d_test_clock] [d_test_mode d_code4 d_code3 d_code2 d_code1 d_code0] access_model
aout [d_test_mode d_code4 d_code3 d_code2 d_code1 d_code0] [mode_bit code4_bit code3_bit code2_bit code1_bit code0_bit] to_analog

* The controller's outputs swing to its own supply, so they fall with vccd. The co-simulation
* keeps its state while vccd is off, and the tester resets it once vccd is down.
bmode mode_drv 0 v=v(mode_bit)*v(vccd)
bcode4 code4_drv 0 v=v(code4_bit)*v(vccd)
bcode3 code3_drv 0 v=v(code3_bit)*v(vccd)
bcode2 code2_drv 0 v=v(code2_bit)*v(vccd)
bcode1 code1_drv 0 v=v(code1_bit)*v(vccd)
bcode0 code0_drv 0 v=v(code0_bit)*v(vccd)
aenable [d_enable] [enable_bit] to_analog
benable enable_drv 0 v=v(enable_bit)*v(vccd)

* a standard cell's output resistance and the wire to the macro
rmode mode_drv test_mode 2k
rcode4 code4_drv code4 2k
rcode3 code3_drv code3 2k
rcode2 code2_drv code2 2k
rcode1 code1_drv code1 2k
rcode0 code0_drv code0 2k
renable enable_drv enable 2k
cmode test_mode 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cenable enable 0 10f

xdut vdd vccd 0 iout pad code4 code3 code2 code1 code0 test_mode enable indwidref_analog

* output node and tester pad both held at 1.2 V
vout iout 0 1.2
vpad pad 0 1.2

.control
set num_threads=1
option numdgt=8
save i(vout) i(vpad) i(vsupply) v(test_mode) v(code4) v(code0) v(vdd) v(vccd) v(enable) v(xdut.pbias) v(xdut.preset)
* from zero, since a false operating point at t = 0 would persist through the ramp
tran 20n 430u 0 100n uic

* vccd still off: preset to normal mode at code 16
meas tran preset_iout avg i(vout) from=25u to=30u
meas tran preset_pad avg i(vpad) from=25u to=30u
* pins at code 13 once vccd is up
meas tran code13 avg i(vout) from=45u to=49u
* normal mode at code 16
meas tran normal avg i(vout) from=62u to=67u
meas tran supply avg i(vsupply) from=62u to=67u
meas tran leak_pad avg i(vpad) from=62u to=67u
* test mode, override codes on the pad
meas tran mode_high avg v(test_mode) from=100u to=101u
meas tran code15 avg i(vpad) from=106u to=110u
meas tran code16 avg i(vpad) from=122u to=126u
meas tran code0 avg i(vpad) from=138u to=142u
meas tran code31 avg i(vpad) from=154u to=158u
meas tran pad_final avg i(vpad) from=164u to=167u
meas tran leak_out avg i(vout) from=164u to=167u

let iout_ua = 1e6*normal
let idd_ua = -1e6*supply
let pad_error_pct = 100*(pad_final - normal)/normal
let preset_iout_ua = 1e6*preset_iout
let preset_error_pct = 100*(preset_iout - normal)/normal
let preset_pad_na = 1e9*abs(preset_pad)
let test_mode_v = mode_high
let units16 = 44
let steps = vector(6)
let steps[0] = abs(code13/(normal*41/units16) - 1)
let steps[1] = abs(code15/(normal*43/units16) - 1)
let steps[2] = abs(code16/normal - 1)
let steps[3] = abs(code0/(normal*28/units16) - 1)
let steps[4] = abs(code31/(normal*59/units16) - 1)
let steps[5] = abs(pad_final/normal - 1)
let code_step_error_pct = 100*vecmax(steps)
let idle_pad_na = 1e9*abs(leak_pad)
let idle_out_na = 1e9*abs(leak_out)

* dip and settling after the pin step to code 16 and each override load
let step_signal = i(vout) + i(vpad)
let step_bias = v(xdut.pbias)
let step_times = vector(6)
let step_times[0] = 50u
let step_times[1] = 95u
let step_times[2] = 111u
let step_times[3] = 127u
let step_times[4] = 143u
let step_times[5] = 159u
.include benches/code_steps.inc

* vccd falls from test mode at code 15; the presets must give normal mode at code 16
meas tran off_iout avg i(vout) from=195u to=202u
meas tran off_pad avg i(vpad) from=195u to=202u
meas tran back_iout avg i(vout) from=212u to=217u
meas tran back_pad avg i(vpad) from=212u to=217u
let falling_vccd_error_pct = 100*max(abs(off_iout/normal - 1), abs(back_iout/normal - 1))
let falling_vccd_pad_na = 1e9*max(abs(off_pad), abs(back_pad))

* vccd at which the presets return while it falls, and leave while it rises
let preset_high = v(xdut.preset) gt 0.5*v(vdd)
let falling = (time ge 178u) and (time le 184u)
let rising = (time ge 30u) and (time le 40u)
let detect_falling_v = vecmax(v(vccd)*preset_high*falling)
let detect_rising_v = vecmax(v(vccd)*preset_high*rising)

* enable low and high again in test mode at code 21
meas tran code21 avg i(vpad) from=246u to=250u
meas tran off_test_pad avg i(vpad) from=281u to=286u
meas tran off_test_out avg i(vout) from=281u to=286u
meas tran off_test_mode avg v(test_mode) from=281u to=286u
meas tran woken_pad avg i(vpad) from=307u to=312u
let enable_test_error_pct = 100*abs(woken_pad/code21 - 1)
let enable_off_na = 1e9*max(abs(off_test_pad), abs(off_test_out))
let enable_off_mode_v = off_test_mode

* Enable low, vccd off for 20 us and back with enable still low on the pin. The supply current
* and the output are averaged over 5 us windows, so the charge of an edge is spread over its window.
* The windows start 30 us after enable falls: the output cascode's source node discharges into
* the load as a 1/t tail, about 1 nA after 20 us. The same wait applies in test mode.
let sleep_windows = 9
let sleep_supply = vector(sleep_windows)
let sleep_out = vector(sleep_windows)
let window = 0
while window < sleep_windows
  let window_start = 356e-6 + 5e-6*window
  let window_stop = window_start + 5e-6
  meas tran window_supply avg i(vsupply) from=$&window_start to=$&window_stop
  meas tran window_out avg i(vout) from=$&window_start to=$&window_stop
  let sleep_supply[window] = abs(window_supply)
  let sleep_out[window] = abs(window_out)
  let window = window + 1
end
let sleep_supply_ua = 1e6*vecmax(sleep_supply)
let sleep_iout_na = 1e9*vecmax(sleep_out)
meas tran woken_out avg i(vout) from=424u to=429u
let sleep_error_pct = 100*abs(woken_out/normal - 1)
let enable_cycle_error_pct = max(enable_test_error_pct, sleep_error_pct)

print iout_ua idd_ua pad_error_pct preset_iout_ua preset_error_pct preset_pad_na test_mode_v code_step_error_pct idle_pad_na idle_out_na
print enable_test_error_pct enable_off_na enable_off_mode_v sleep_supply_ua sleep_iout_na sleep_error_pct enable_cycle_error_pct
print code_step_dip_pct code_step_settle_us code_step_bias_mv falling_vccd_error_pct falling_vccd_pad_na detect_falling_v detect_rising_v
wrdata top_waves.txt i(vout) i(vpad) v(test_mode) v(vccd) v(enable) i(vsupply)
.endc
.end
