* Headroom of the output cascode, the units, and the M3 and M4 cascodes after a settled power-up
.include @HEADER@
.include build/xschem/core.spice
.include build/xschem/startup.spice
.include build/xschem/cascode_bias.spice
.include build/xschem/output_array.spice
.include build/xschem/steering.spice
.include build/xschem/level_shifter.spice
.include build/xschem/vccd_detect.spice
.include build/xschem/power_on.spice
.include spice/indwidref_analog.spice

* Run from the project's root after replacing @HEADER@ with a signoff header, @OUTPUT@ with the
* output node's voltage and @CODE4@ to @CODE0@ with the trim pins' voltages. The unit figures are
* read on the leg-1 unit, so the code must have bit 0 set.
vlogic vccd 0 {vccd}
vcode4 pin4 0 @CODE4@
vcode3 pin3 0 @CODE3@
vcode2 pin2 0 @CODE2@
vcode1 pin1 0 @CODE1@
vcode0 pin0 0 @CODE0@
vtest pin_test 0 0
venable pin_enable 0 {vccd}
xdut vdd vccd 0 iout pad pin4 pin3 pin2 pin1 pin0 pin_test pin_enable indwidref_analog
vpad pad 0 @OUTPUT@
vout iout 0 @OUTPUT@
vsupply vdd 0 pwl(0 0 10u {vdd})

.control
set num_threads=1
save v(vdd) i(vout) v(xdut.pbias) v(xdut.pcas) v(xdut.a) v(xdut.drain)
+ "xdut.xarray.summed" "xdut.xarray.source_1" "xdut.xcore.m3_drain" "xdut.xcore.s3[0]" "xdut.xcore.m4_drain"
+ @m.xdut.xarray.xu1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
+ @m.xdut.xarray.xmcascode.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
+ @m.xdut.xcore.xmcascode3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
+ @m.xdut.xcore.xmcascode4.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
* Start from every node at 0 V, as the start-up bench does, to keep off the poly resistor's false
* solutions at 0 V of supply.
tran 50n 40u 0 500n uic

* last point of the power-up
let n = length(time) - 1
let iout_ua = abs(1e6*i(vout)[n])
let pbias = v(xdut.pbias)[n]
let pcas = v(xdut.pcas)[n]
let summed = "xdut.xarray.summed"[n]
let cascode_vsg = summed - pcas
let window = v(vdd)[n] - pcas - cascode_vsg
let unit_vsd = "xdut.xarray.source_1"[n] - summed
let unit_margin = unit_vsd - abs(@m.xdut.xarray.xu1.msky130_fd_pr__pfet_g5v0d10v5[vdsat][n])
let cascode_vsd = summed - v(xdut.drain)[n]
let cascode_margin = cascode_vsd - abs(@m.xdut.xarray.xmcascode.msky130_fd_pr__pfet_g5v0d10v5[vdsat][n])
let m3_vsd = "xdut.xcore.s3[0]"[n] - "xdut.xcore.m3_drain"[n]
let m3_cascode_margin = "xdut.xcore.m3_drain"[n] - v(xdut.a)[n] - abs(@m.xdut.xcore.xmcascode3.msky130_fd_pr__pfet_g5v0d10v5[vdsat][n])
* M4's cascode sits between M4's drains and pbias, so its V_SD is V_SG4 less M4's V_SD
let m4_vsd = v(vdd)[n] - "xdut.xcore.m4_drain"[n]
let m4_cascode_vsd = "xdut.xcore.m4_drain"[n] - pbias
let m4_cascode_margin = m4_cascode_vsd - abs(@m.xdut.xcore.xmcascode4.msky130_fd_pr__pfet_g5v0d10v5[vdsat][n])
print iout_ua pbias pcas window cascode_vsg unit_vsd unit_margin cascode_vsd cascode_margin m3_vsd m3_cascode_margin
print m4_vsd m4_cascode_vsd m4_cascode_margin
.endc
.end
