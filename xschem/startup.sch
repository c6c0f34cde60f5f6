v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: Rpull holds the kick gate high until the core lifts node a} -420 -360 0 0 0.4 0.4 {}
T {Rpull: res_xhigh_po 0.35 x 1470 um, about 10 Mohm, 0.5 uA while the core runs} -420 -300 0 0 0.2 0.2 {}
T {Mdisable: 2/1 um, pulls kick to vss once a_shifted passes its threshold} -20 -300 0 0 0.2 0.2 {}
T {Mkick: W 0.42 L 20, a follower from vdd that lifts node a, M2's gate, while the core is off.
M1 sinks what it brings, so the core's current rises only with M1's V_GS and the output cannot
jump; a kick that pulled pbias down instead had no limit and gave 3 times the output.
At 5.5 V, ss, -40 C it gives 18 uA with a at vss and 4.6 uA with a at 2 V (I2 about 5.6 uA);
L 20 is the longest bin of the kit's model} -20 40 0 0 0.2 0.2 {}
C {iopin.sym} -560 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -330 0 0 {name=p2 lab=vss}
C {iopin.sym} -560 -300 0 0 {name=p3 lab=pbias}
C {iopin.sym} -560 -270 0 0 {name=p4 lab=a}
C {iopin.sym} -560 -240 0 0 {name=p5 lab=pcas}
C {iopin.sym} -560 -210 0 0 {name=p6 lab=pd_hv}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -360 -160 0 0 {name=Rpull
L=1470
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -360 -190 0 0 {name=l1 lab=pull_top}
C {lab_pin.sym} -360 -130 0 0 {name=l2 lab=kick}
C {lab_pin.sym} -380 -160 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 -160 0 0 {name=Mdisable
W=2
L=1
nf=1
mult=1
ad=0.58 as=0.58 pd=4.58 ps=4.58
nrd=0.145 nrs=0.145
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 60 -190 0 0 {name=l4 lab=kick}
C {lab_pin.sym} 20 -160 0 0 {name=l5 lab=a_shifted}
C {lab_pin.sym} 60 -130 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 60 -160 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 160 0 0 {name=Mkick
W=0.42
L=20
nf=1
mult=1
ad=0.12 as=0.12 pd=1.42 ps=1.42
nrd=0.69 nrs=0.69
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 60 130 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l9 lab=kick}
C {lab_pin.sym} 60 190 0 0 {name=l10 lab=a}
C {lab_pin.sym} 60 160 0 0 {name=l11 lab=vss}
T {Mkick_cascode: 1/2 um, pulls pcas low with the kick, because from power-up the
cascode bias would bring pcas down from near vdd with one unit's current, tens of us} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 160 0 0 {name=Mkick_cascode
W=1
L=2
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 460 130 0 0 {name=l12 lab=pcas}
C {lab_pin.sym} 420 160 0 0 {name=l13 lab=kick}
C {lab_pin.sym} 460 190 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 460 160 0 0 {name=l15 lab=vss}
T {Mfollow and Rshift: a_shifted is node a one threshold lower. With the core off, leakage of the M3
units floats a up to about one threshold (0.9 V at ss_cold), which would already let the kick go;
in operation a sits at 1.5 to 2.3 V. Rshift: res_xhigh_po 0.35 x 1470 um, about 10 Mohm, 0.1 uA} -20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 360 0 0 {name=Mfollow
W=1
L=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 60 330 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 20 360 0 0 {name=l17 lab=a}
C {lab_pin.sym} 60 390 0 0 {name=l18 lab=a_shifted}
C {lab_pin.sym} 60 360 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 360 0 0 {name=Rshift
L=1470
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 330 0 0 {name=l20 lab=a_shifted}
C {lab_pin.sym} 400 390 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 380 360 0 0 {name=l22 lab=vss}
T {Power-down: Mpull_off cuts Rpull from vdd and Mkick_off holds the kick gate at vss, both W 1 L 1.
Rshift needs no switch: the core holds a at vss, so Mfollow is off} 800 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -240 0 0 {name=Mpull_off
W=1
L=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 -270 0 0 {name=l_pull_off1 lab=vdd}
C {lab_pin.sym} 820 -240 0 0 {name=l_pull_off2 lab=pd_hv}
C {lab_pin.sym} 860 -210 0 0 {name=l_pull_off3 lab=pull_top}
C {lab_pin.sym} 860 -240 0 0 {name=l_pull_off4 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 840 -60 0 0 {name=Mkick_off
W=1
L=1
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 860 -90 0 0 {name=l_kick_off1 lab=kick}
C {lab_pin.sym} 820 -60 0 0 {name=l_kick_off2 lab=pd_hv}
C {lab_pin.sym} 860 -30 0 0 {name=l_kick_off3 lab=vss}
C {lab_pin.sym} 860 -60 0 0 {name=l_kick_off4 lab=vss}
