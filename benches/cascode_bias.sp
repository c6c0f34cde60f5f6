indwidref cascode bias: headroom that pcas leaves a unit and the output cascode at code 31, output at 3.0 V
.param unit_current = {5u/44}
* code 31: 28 units always on and 31 of the trim legs
.param units31 = 59
* the array's R4 unit length and its cascode, so the bench branch and the load run at the array's density
.param r4_length = 1

vsupply vdd 0 pwl(0 0 10u {vdd})

.include benches/unit_bias.inc

* enable high: the level shifter holds pd_hv at vss through its output resistance
vpd pd_drv 0 0
rpd pd_drv pd_hv 10k

xdut vdd 0 pbias pcas pd_hv cascode_bias

* next stage: the array's cascode (W 40 L 20) at code 31, one real unit and its R4 unit on its
* source beside the other 58 units' current, drain at the top of the output range; the current
* and the output node come up with the supply, as they do in the macro
xcopy summed pbias copy_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_r copy_source vdd vdd sky130_fd_pr__res_xhigh_po_0p35 l={r4_length}
iothers vdd summed pwl(0 0 5u 0 10u {(units31 - 1)*unit_current})
xcascode out pcas summed vdd sky130_fd_pr__pfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
vout out 0 pwl(0 0 10u 3.0)

.control
set num_threads=1
option numdgt=8
save v(vdd) v(pcas) v(summed) v(copy_source) v(out) v(pbias)
save @m.xcopy.msky130_fd_pr__pfet_g5v0d10v5[vdsat] @m.xcascode.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
* from zero, since a false operating point of the poly resistor at t = 0 would persist
tran 50n 80u 0 200n uic
meas tran supply_v avg v(vdd) from=75u to=80u
meas tran pcas_v avg v(pcas) from=75u to=80u
meas tran pcas_earlier_v avg v(pcas) from=65u to=70u
meas tran summed_v avg v(summed) from=75u to=80u
meas tran copy_source_v avg v(copy_source) from=75u to=80u
meas tran unit_vdsat avg @m.xcopy.msky130_fd_pr__pfet_g5v0d10v5[vdsat] from=75u to=80u
meas tran cascode_vdsat avg @m.xcascode.msky130_fd_pr__pfet_g5v0d10v5[vdsat] from=75u to=80u
if abs(pcas_v - pcas_earlier_v) > 1e-3
  echo Error: pcas has not settled by 80 us
end
if supply_v - pcas_v < 0.5 or supply_v - pcas_v > 4.0
  echo Error: pcas at a false operating point
end
if copy_source_v > supply_v or supply_v - copy_source_v > 0.1
  echo Error: the unit's R4 at a false operating point
end
let drop_v = supply_v - pcas_v
let unit_margin_v = copy_source_v - summed_v - abs(unit_vdsat)
let cascode_margin_v = summed_v - 3.0 - abs(cascode_vdsat)
let margin_v = unit_margin_v
if cascode_margin_v < unit_margin_v
  let margin_v = cascode_margin_v
end
print drop_v unit_margin_v cascode_margin_v margin_v
.endc
.end
