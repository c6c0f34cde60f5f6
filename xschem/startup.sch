v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: Rpull turns the kick on; a copy of the output path's current releases it} -420 -560 0 0 0.4 0.4 {}
T {Rpull: res_xhigh_po 0.35 x 1470 um, about 8.4 Mohm, 0.4 to 0.8 uA into kick at 4.5 V over the corners
and temperature; nothing else turns the kick on} -420 -500 0 0 0.2 0.2 {}
T {Cfilter: MIM 12 x 12 um, about 0.3 pF from kick to pd_hv_b. With Rpull a re-arm takes about 2.5 us, so a
code step, which cuts the sense for about 0.5 us, cannot turn the kick on again. Tied to pd_hv_b, not vss,
it lifts kick with vdd at power-up and with enable at wake-up instead of delaying it} -420 -440 0 0 0.2 0.2 {}
C {iopin.sym} -560 -360 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -330 0 0 {name=p2 lab=vss}
C {iopin.sym} -560 -300 0 0 {name=p3 lab=pbias}
C {iopin.sym} -560 -270 0 0 {name=p4 lab=a}
C {iopin.sym} -560 -240 0 0 {name=p5 lab=pcas}
C {iopin.sym} -560 -210 0 0 {name=p6 lab=pd_hv}
C {iopin.sym} -560 -180 0 0 {name=p7 lab=pd_hv_b}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -360 -160 0 0 {name=Rpull
L=1470
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -360 -190 0 0 {name=l1 lab=pull_top}
C {lab_pin.sym} -360 -130 0 0 {name=l2 lab=kick}
C {lab_pin.sym} -380 -160 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -360 40 0 0 {name=Cfilter model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {lab_pin.sym} -360 10 0 0 {name=l4 lab=kick}
C {lab_pin.sym} -360 70 0 0 {name=l5 lab=pd_hv_b}
T {Mkick: W 1 L 20, a follower from vdd that lifts node a, M2's gate, while the core is off.
M1 sinks what it brings, so the core's current rises only with M1's V_GS; a kick that pulled
pbias down instead had no limit and gave 3 times the output. L 20 is the longest bin of the kit's model.
W 1 against Ccomp's 3.6 pF on a: W 0.42 left the output settling in 13.2 us at fs_cold, -40 C} -20 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 160 0 0 {name=Mkick
W=1
L=20
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 60 130 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 160 0 0 {name=l9 lab=kick}
C {lab_pin.sym} 60 190 0 0 {name=l10 lab=a}
C {lab_pin.sym} 60 160 0 0 {name=l11 lab=vss}
T {Mkick_cascode: W 0.42 L 20, a limited sink on pcas while the kick is on: a few uA against the stack
of cascode_bias, so pcas sits about 1 V under its level and every cascode conducts while the core
starts, and rises only about 1 V when the kick lets go. A hard pull to vss made pcas rise 2.4 V on
release, and its Cgs current into the cascodes' sources nearly stopped the core at fs_cold} 360 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 440 160 0 0 {name=Mkick_cascode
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
C {lab_pin.sym} 460 130 0 0 {name=l12 lab=pcas}
C {lab_pin.sym} 420 160 0 0 {name=l13 lab=kick}
C {lab_pin.sym} 460 190 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 460 160 0 0 {name=l15 lab=vss}
T {Sense: eight output units (Rsense, Msense as the array's R4 unit and PMOS unit) under their own
cascode from pcas, so it conducts only when the output path can: about 0.9 uA at the final current.
Msense_cascode: W 8 L 20, the output cascode's density} -20 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 40 360 0 0 {name=Rsense[7:0]
L=1
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 40 330 0 0 {name=l16 lab=sense_source[7:0]}
C {lab_pin.sym} 40 390 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 20 360 0 0 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 360 0 0 {name=Msense[7:0]
W=1
L=20
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 260 330 0 0 {name=l19 lab=sense_source[7:0]}
C {lab_pin.sym} 220 360 0 0 {name=l20 lab=pbias}
C {lab_pin.sym} 260 390 0 0 {name=l21 lab=sense_sum}
C {lab_pin.sym} 260 360 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 360 0 0 {name=Msense_cascode
W=8
L=20
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 460 330 0 0 {name=l23 lab=sense_sum}
C {lab_pin.sym} 420 360 0 0 {name=l24 lab=pcas}
C {lab_pin.sym} 460 390 0 0 {name=l25 lab=sense}
C {lab_pin.sym} 460 360 0 0 {name=l26 lab=vdd}
T {Msense_diode W 1 L 1 and Mdisable W 16 L 1: the sense mirrored sixteen times onto kick. Mdisable
outpulls Rpull once the sense passes about 25 to 50 nA, 3 to 6% of its final current, and the kick lets go
within about 0.3 us (eight times gave start-up peaks of 1.48 at sf, -40 C, sixteen 1.41). At the final current
it could sink about 14 uA, so the code step's dip to a third of the sense still holds kick at vss, and
Cfilter covers a deeper one. L 1 keeps the sense node small (about 40 fF)} -20 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 600 0 0 {name=Msense_diode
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
C {lab_pin.sym} 60 570 0 0 {name=l27 lab=sense}
C {lab_pin.sym} 20 600 0 0 {name=l28 lab=sense}
C {lab_pin.sym} 60 630 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 60 600 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 600 0 0 {name=Mdisable
W=16
L=1
nf=1
mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 260 570 0 0 {name=l31 lab=kick}
C {lab_pin.sym} 220 600 0 0 {name=l32 lab=sense}
C {lab_pin.sym} 260 630 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 260 600 0 0 {name=l34 lab=vss}
T {Power-down: Mpull_off cuts Rpull from vdd and Mkick_off holds the kick gate at vss, both W 1 L 1.
The sense needs no switch: the core holds pbias at vdd, so its units are off} 800 -360 0 0 0.2 0.2 {}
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
