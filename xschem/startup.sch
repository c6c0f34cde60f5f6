v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up: Rpull turns the kick on; a copy of the output path's current releases it} -1100 -1000 0 0 0.4 0.4 {}
T {Sense: eight output units (Rsense, Msense as the array's R4 unit and PMOS unit) under their own
cascode from pcas, so it conducts only when the output path can: about 0.9 uA at the final current.
Msense_cascode: W 8 L 20, the output cascode's density} -1050 -580 0 0 0.2 0.2 {}
T {Msense_diode W 1 L 1 and Mdisable W 16 L 1: the sense mirrored sixteen times onto kick. Mdisable
outpulls Rpull once the sense passes about 25 to 50 nA, 3 to 6% of its final current, and the kick lets go
within about 0.3 us (eight times gave start-up peaks of 1.48 at sf, -40 C, sixteen 1.41). At the final current
it could sink about 14 uA, so the code step's dip to a third of the sense still holds kick at vss, and
Cfilter covers a deeper one. L 1 keeps the sense node small (about 40 fF)} -1050 150 0 0 0.2 0.2 {}
T {Rpull: res_xhigh_po 0.35 x 1470 um, about 8.4 Mohm, 0.4 to 0.8 uA into kick at 4.5 V over the corners
and temperature; nothing else turns the kick on} 260 -310 0 0 0.2 0.2 {}
T {Power-down: Mpull_off cuts Rpull from vdd and Mkick_off holds the kick gate at vss, both W 1 L 1.
The sense needs no switch: the core holds pbias at vdd, so its units are off} 260 -520 0 0 0.2 0.2 {}
T {Cfilter: MIM 12 x 12 um, about 0.3 pF from kick to pd_hv_b. With Rpull a re-arm takes about 2.5 us, so a
code step, which cuts the sense for about 0.5 us, cannot turn the kick on again. Tied to pd_hv_b, not vss,
it lifts kick with vdd at power-up and with enable at wake-up instead of delaying it} 740 -70 0 0 0.2 0.2 {}
T {Mkick: W 1 L 20, a follower from vdd that lifts node a, M2's gate, while the core is off.
M1 sinks what it brings, so the core's current rises only with M1's V_GS; a kick that pulled
pbias down instead had no limit and gave 3 times the output. L 20 is the longest bin of the kit's model.
W 1 against Ccomp's 3.6 pF on a: W 0.42 left the output settling in 13.2 us at fs_cold, -40 C} 1520 -260 0 0 0.2 0.2 {}
T {Mkick_cascode: W 0.42 L 20, a limited sink on pcas while the kick is on: a few uA against the stack
of cascode_bias, so pcas sits about 1 V under its level and every cascode conducts while the core
starts, and rises only about 1 V when the kick lets go. A hard pull to vss made pcas rise 2.4 V on
release, and its Cgs current into the cascodes' sources nearly stopped the core at fs_cold} 1800 130 0 0 0.2 0.2 {}
N -1100 -700 2400 -700 {lab=vdd}
N -1100 420 2400 420 {lab=vss}
N 0 -590 0 -700 {lab=vdd}
N 20 -560 40 -560 {lab=vdd}
N 40 -560 40 -700 {lab=vdd}
N 0 -530 0 -470 {lab=sense_source[7:0]}
N -1100 -440 -40 -440 {lab=pbias}
N 0 -440 60 -440 {lab=vdd}
N 60 -440 60 -700 {lab=vdd}
N 0 -410 0 -330 {lab=sense_sum}
N 0 -300 60 -300 {lab=vdd}
N 60 -300 60 -440 {lab=vdd}
N -1100 -300 -100 -300 {lab=pcas}
N -100 -300 -40 -300 {lab=pcas}
N -100 -300 -100 -620 {lab=pcas}
N -100 -620 1800 -620 {lab=pcas}
N 1800 -620 1800 100 {lab=pcas}
N 1800 100 1720 100 {lab=pcas}
N 1720 100 1720 170 {lab=pcas}
N 0 -270 0 0 {lab=sense}
N 0 0 0 120 {lab=sense}
N 0 120 0 170 {lab=sense}
N 40 200 100 200 {lab=sense}
N 100 200 180 200 {lab=sense}
N 100 200 100 120 {lab=sense}
N 100 120 0 120 {lab=sense}
N 0 230 0 420 {lab=vss}
N 0 200 -20 200 {lab=vss}
N -20 200 -20 420 {lab=vss}
N 220 230 220 420 {lab=vss}
N 220 200 240 200 {lab=vss}
N 240 200 240 420 {lab=vss}
N 220 -480 220 -700 {lab=vdd}
N 220 -450 240 -450 {lab=vdd}
N 240 -450 240 -700 {lab=vdd}
N 220 -420 220 -280 {lab=pull_top}
N 200 -250 160 -250 {lab=vss}
N 160 -250 160 420 {lab=vss}
N -1100 -650 120 -650 {lab=pd_hv}
N 120 -650 120 -450 {lab=pd_hv}
N 120 -450 180 -450 {lab=pd_hv}
N 120 -450 120 340 {lab=pd_hv}
N 120 340 340 340 {lab=pd_hv}
N 340 340 340 200 {lab=pd_hv}
N 340 200 380 200 {lab=pd_hv}
N 420 230 420 420 {lab=vss}
N 420 200 440 200 {lab=vss}
N 440 200 440 420 {lab=vss}
N 220 170 220 0 {lab=kick}
N 220 0 220 -220 {lab=kick}
N 220 0 420 0 {lab=kick}
N 420 0 700 0 {lab=kick}
N 700 0 1340 0 {lab=kick}
N 1340 0 1640 0 {lab=kick}
N 420 170 420 0 {lab=kick}
N 700 0 700 90 {lab=kick}
N 700 150 700 300 {lab=pd_hv_b}
N 700 300 2400 300 {lab=pd_hv_b}
N 1420 -180 1420 -700 {lab=vdd}
N 1340 0 1340 -150 {lab=kick}
N 1340 -150 1380 -150 {lab=kick}
N 1420 -120 1420 -60 {lab=a}
N 1420 -60 2400 -60 {lab=a}
N 1420 -150 1460 -150 {lab=vss}
N 1460 -150 1460 420 {lab=vss}
N 1640 0 1640 200 {lab=kick}
N 1640 200 1680 200 {lab=kick}
N 1720 230 1720 420 {lab=vss}
N 1720 200 1740 200 {lab=vss}
N 1740 200 1740 420 {lab=vss}
C {devices/iopin.sym} -1100 -700 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -1100 420 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -1100 -440 0 1 {name=p3 lab=pbias}
C {devices/iopin.sym} 2400 -60 0 0 {name=p4 lab=a}
C {devices/iopin.sym} -1100 -300 0 1 {name=p5 lab=pcas}
C {devices/iopin.sym} -1100 -650 0 1 {name=p6 lab=pd_hv}
C {devices/iopin.sym} 2400 300 0 0 {name=p7 lab=pd_hv_b}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 220 -250 0 0 {name=Rpull
L=1470
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 120 0 0 {name=Cfilter model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -150 0 0 {name=Mkick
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1700 200 0 0 {name=Mkick_cascode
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -560 2 0 {name=Rsense[7:0]
L=1
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -440 0 0 {name=Msense[7:0]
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -300 0 0 {name=Msense_cascode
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 20 200 0 1 {name=Msense_diode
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 200 0 0 {name=Mdisable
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -450 0 0 {name=Mpull_off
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 200 0 0 {name=Mkick_off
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
C {devices/lab_wire.sym} 0 -500 0 0 {name=l1 lab=sense_source[7:0]}
C {devices/lab_wire.sym} 0 -370 0 0 {name=l2 lab=sense_sum}
C {devices/lab_wire.sym} 0 0 0 0 {name=l3 lab=sense}
C {devices/lab_wire.sym} 220 -350 0 0 {name=l4 lab=pull_top}
C {devices/lab_wire.sym} 560 0 0 0 {name=l5 lab=kick}
