indwidref loop gain: two probes in the core, each run twice (Middlebrook's general method)
* Run by benches/loop.py, which adds the probes to the core's netlist: vloop_m2 (a to M2's gate) and
* vloop_m4 (pbias to M4's gates) each inject a voltage in series, iloop_m2 and iloop_m4 a current into
* the probe's node, and vload_m2 and vload_m4 measure the current into the load side. vloop_i1,
* vloop_i2 and vloop_i3 measure the currents of M1, M2 and MCASCODE3, and cloop_hold on node a is
* raised to 1 F only for the return-ratio run.
.include benches/dc_fixture.inc

vsupply vdd 0 dc {vdd}
vout iout 0 dc 1.2

.control
set num_threads=1
option numdgt=9
* No gmin stepping: the drawn start-up's pull-up, 30 series segments of the kit's poly resistor,
* adds false operating points that gmin stepping landed on (the kick gate at -0.64 V at ss_cold,
* -40 C). A point that direct Newton iteration does not solve goes to source stepping, which ramps
* the supplies as a slow power-up does and which the start-up carries to the running core.
option gminsteps=0
op
* the operating point, which benches/loop.py checks before it reads the AC runs
let op_b_v = v(xdut.b)
let op_pbias_v = v(xdut.pbias)
let op_kick_v = v(xdut.xstartup.kick)
let op_i2_ua = 1e6*i(v.xdut.xcore.vloop_i2)
let op_iout_ua = 1e6*i(vout)
print op_b_v op_pbias_v op_kick_v op_i2_ua op_iout_ua

* M2's gate: voltage injection, then current injection
alter @v.xdut.xcore.vloop_m2[acmag] = 1
ac dec 40 1 10g
wrdata loop_m2_voltage.txt v(xdut.a) v(xdut.xcore.loop_m2_node)
alter @v.xdut.xcore.vloop_m2[acmag] = 0
alter @i.xdut.xcore.iloop_m2[acmag] = 1
ac dec 40 1 10g
wrdata loop_m2_current.txt i(v.xdut.xcore.vloop_m2) i(v.xdut.xcore.vload_m2)
alter @i.xdut.xcore.iloop_m2[acmag] = 0

* M4's gates: the same
alter @v.xdut.xcore.vloop_m4[acmag] = 1
ac dec 40 1 10g
wrdata loop_m4_voltage.txt v(xdut.pbias) v(xdut.xcore.loop_m4_node)
alter @v.xdut.xcore.vloop_m4[acmag] = 0
alter @i.xdut.xcore.iloop_m4[acmag] = 1
ac dec 40 1 10g
wrdata loop_m4_current.txt i(v.xdut.xcore.vloop_m4) i(v.xdut.xcore.vload_m4)
alter @i.xdut.xcore.iloop_m4[acmag] = 0

* Self-bias loop: a voltage at M2's gate with node a held by 1 F, at 1 Hz. The current that
* MCASCODE3 returns into node a, over the current that M1 takes from it, is the loop's return ratio.
alter @c.xdut.xcore.cloop_hold[capacitance] = 1
alter @v.xdut.xcore.vloop_m2[acmag] = 1
ac lin 1 1 1
wrdata loop_return.txt i(v.xdut.xcore.vloop_i3) i(v.xdut.xcore.vloop_i1)
.endc
.end
