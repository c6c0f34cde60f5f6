* Hand-written reference of the netlist comparison in tests/test_schematic_netlists.py: a PMOS mirror on a degenerated NMOS
.subckt mirror vdd vss bias out
*.PININFO vdd:B vss:B bias:I out:O
XMmirror_a mirror_gate mirror_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMmirror_b out mirror_gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ sa=0 sb=0 sd=0 mult=1 m=1
XMtail mirror_gate bias tail vss sky130_fd_pr__nfet_g5v0d10v5 L=4 W=2 nf=1 sa=0 sb=0 sd=0 mult=1 m=1
XRtail tail vss vss sky130_fd_pr__res_xhigh_po_0p35 L=10 mult=1 m=1
.ends
