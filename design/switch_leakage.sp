* Leakage of the off switches on pbias into it, against I2, after a settled power-up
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

* Run from the project's root with ngspice -b after replacing @HEADER@ with the header.spice that a
* signoff sim run of power_down writes at ff_hot, 125 C. A device's drain current leaves out its
* junctions, so each switch is copied beside the macro with its drain held at the macro's pbias and
* its gate, source and body as in operation, and the copy's terminal current is read.
vlogic vccd 0 pwl(0 0 10u {vccd})
vcode4 pin4 0 pwl(0 0 10u {vccd})
vcode3 pin3 0 0
vcode2 pin2 0 0
vcode1 pin1 0 0
vcode0 pin0 0 0
vtest pin_test 0 0
venable pin_enable 0 pwl(0 0 10u {vccd})
xdut vdd vccd 0 iout pad pin4 pin3 pin2 pin1 pin0 pin_test pin_enable indwidref_analog
vpad pad 0 pwl(0 0 10u 1.2)
vout iout 0 pwl(0 0 10u 1.2)
vsupply vdd 0 pwl(0 0 10u {vdd})

* copies: Moff_pbias (gate at pd_hv_b, high) and Mkick (gate held at vss by Mdisable)
bcopy copy 0 v=v(xdut.pbias)
vmeter_off copy drain_off 0
xcopy_off drain_off vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
vmeter_kick copy drain_kick 0
xcopy_kick drain_kick 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0

.control
set num_threads=1
option numdgt=8
save v(xdut.pbias) v(xdut.xstartup.kick) i(vmeter_off) i(vmeter_kick) @m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[id]
* from zero (uic), as the start-up bench does
tran 50n 40u 0 200n uic
let n = length(time) - 1
let i2_na = 1e9*@m.xdut.xcore.xm2.msky130_fd_pr__nfet_g5v0d10v5[id][n]
let pbias_v = v(xdut.pbias)[n]
let kick_v = v(xdut.xstartup.kick)[n]
* current out of the copies' drains, that is into pbias
let off_pa = -1e12*i(vmeter_off)[n]
let kick_pa = -1e12*i(vmeter_kick)[n]
let leak_pct = 100*(abs(off_pa) + abs(kick_pa))*1e-3/i2_na
print i2_na pbias_v kick_v off_pa kick_pa leak_pct
.endc
.end
