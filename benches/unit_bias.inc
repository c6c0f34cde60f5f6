* pbias from one diode-connected unit with its own R4 unit at the macro's unit current, which
* rises once the supply can carry it, as the core's does: a current drawn from pbias while the
* unit cannot conduct drives pbias negative and the poly resistor to a false state thousands of
* volts away. Needs unit_current and r4_length.
xunit pbias pbias unit_source vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xunit_r unit_source vdd vdd sky130_fd_pr__res_xhigh_po_0p35 l={r4_length}
ibias pbias 0 pwl(0 0 5u 0 10u {unit_current})
