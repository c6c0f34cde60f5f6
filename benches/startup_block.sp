indwidref start-up: the kick released by the sense at the macro's unit current, supply ramped from 0
.include $ROOT/build/xschem/cascode_bias.spice
.param unit_current = {5u/44}
* the array's R4 unit length, so the bench branch sits at the sense units' density
.param r4_length = 1

vsupply vdd 0 pwl(0 0 10u {vdd})

* pbias from one unit, and pcas from the cascode bias on it
.include benches/unit_bias.inc
xbias vdd 0 pbias pcas pd_hv cascode_bias

* enable high: the level shifters hold pd_hv at vss and pd_hv_b at vdd through their output resistance
vpd pd_drv 0 0
rpd pd_drv pd_hv 10k
rpd_b vdd pd_hv_b 10k

xdut vdd 0 pbias a pcas pd_hv pd_hv_b startup

* next stage on a: the core's compensation capacitor (two MIM 30 x 30 um), and the core, which
* holds node a near 1 V once it runs, as 1 V through 1 Mohm
xcomp1 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcomp2 a 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
va a_hold 0 1.0
ra a_hold a 1meg

.control
set num_threads=1
option numdgt=8
save v(vdd) v(pcas) v(a) v(xdut.kick) v(xdut.pull_top)
* from zero, since a false operating point of the poly resistors at t = 0 would persist
tran 20n 60u 0 100n uic
meas tran kick_v avg v(xdut.kick) from=55u to=60u
meas tran kick_peak_v max v(xdut.kick) from=0 to=20u
meas tran pull_top_v avg v(xdut.pull_top) from=55u to=60u
meas tran supply_v avg v(vdd) from=55u to=60u
meas tran pcas_v avg v(pcas) from=55u to=60u
if supply_v - pcas_v < 0.5 or supply_v - pcas_v > 4.0
  echo Error: pcas at a false operating point
end
* a kick gate that never rose reads as released too
if kick_peak_v < 2.0
  echo Error: the kick never turned on
end
if abs(pull_top_v - supply_v) > 0.1
  echo Error: pull_top is not at vdd with enable high
end
print kick_v kick_peak_v pull_top_v pcas_v
.endc
.end
