* A small core typed in for tests/test_loop.py, in the style of Magic's extraction: three M4
* units, two M1 units, drain and source in either order, one line continued, and a neighbour
* whose devices share the core's net names and must not count.
.subckt core vdd vss pbias a b pcas pd_hv pd_hv_b
X0 vdd pbias m4_drain vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X1 m4_drain pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X2 vdd pbias m4_drain vdd sky130_fd_pr__pfet_g5v0d10v5
+ ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=20
X3 net_1 pbias m3_drain vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20
X4 vdd net_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=93.5
X5 a pcas m3_drain vdd sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20
X6 pbias pcas m4_drain vdd sky130_fd_pr__pfet_g5v0d10v5 w=53 l=20
X7 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=32.85 l=5
X8 vss b a vss sky130_fd_pr__nfet_g5v0d10v5 w=32.85 l=5
X9 b a m2_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X10 pbias pbias m2_drain vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
X11 vss b vss sky130_fd_pr__res_xhigh_po_0p35 l=14.2
X12 a vss sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X13 pbias pd_hv_b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
X14 a pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
X15 b pd_hv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
C0 a b 1.2f
.ends

.subckt startup vdd vss pbias a pcas pd_hv
XMfollow vdd a b vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=1
XMunit m4_drain pbias vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=20 w=1
.ends startup
