v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode bias: a mirror of pbias folded into a stack of unit PMOS diodes from vdd} -700 -1400 0 0 0.4 0.4 {}
T {Mmirror: eight units as in the output array, eight times one M4 unit's current (0.9 to 1.5 uA
over the corners), so pcas settles within a few us of a supply step; it exists only while the core runs} -650 -420 0 0 0.2 0.2 {}
T {Mfold: W 8 L 20, the unit's density at eight times its current. Msink: W 16 L 20, twice Mfold, so the stack
carries 1.8 to 3 uA and pcas follows its level within about 1.5 us; long to keep Msink's length modulation
and impact ionization small with pcas at 2.0 to 3.4 V} -650 230 0 0 0.2 0.2 {}
T {Power-down: Mstack_off cuts the stack from vdd, W 8 L 1 so that its drop in operation stays near
3 mV at the stack's 2 uA; Mpcas_off, W 1 L 1, holds pcas at vss, so that a wake-up starts as a power-up does} 700 -1160 0 0 0.2 0.2 {}
T {Mdrop1 to Mdrop8: eight W 8 L 10 PMOS in series, gates at pcas, at the density of the former L 20 stack
at twice its current. Their V_SG tracks the cascodes' own over process and temperature. L 10 halves the
stack's gate capacitance on pcas against L 20 at twice the width; no hold capacitor: while the start-up's kick
is on its limited sink holds pcas about 1 V under its level, and a hold capacitor slowed the rise after the
kick lets go to 5 to 10 us at 125 C} 700 -930 0 0 0.2 0.2 {}
T {A drop across res_xhigh_po would follow the core's V_GS1 and spread 2.4 to 1 over the corners} 700 -850 0 0 0.2 0.2 {}
T {Headroom after a settled power-up (design/headroom.sp on the schematics, card's resistor, corner supply):
ss_cold, output at 3.0 V: array cascode 0.70 to 0.72 V above its V_DSsat (codes 31 and 1), units 0.18 to 0.27 V
ff_hot, output at 0.5 V: units 0.30 to 0.44 V above their V_DSsat (codes 31 and 1), 0.40 V at code 9,
the lowest code that the trim and drift benches pick at any corner
vdd - V(pcas) - V_SG(cascode): 0.44 to 0.53 V at ss_cold, 0.71 to 0.84 V at ff_hot, 0.61 V at tt,
below the planned 0.6 V at ss_cold, where the units still keep 0.18 V
M3 keeps 0.34 V across it at ss_cold and 0.52 V at ff_hot
With the L 10 stack, at 4.5 V, -40 C, output at 3.0 V, code 31 (design/centring.py --stage headroom):
units 0.184 V and M3 0.141 V above V_DSsat with ss, 0.175 and 0.133 V with sf, both with the high resistor} 700 -800 0 0 0.2 0.2 {}
N -700 -1250 1500 -1250 {lab=vdd}
N -700 350 1500 350 {lab=vss}
N 200 -330 200 -1250 {lab=vdd}
N 200 -300 220 -300 {lab=vdd}
N 220 -300 220 -1250 {lab=vdd}
N -700 -300 160 -300 {lab=pbias}
N 200 -270 200 60 {lab=fold}
N 200 60 200 120 {lab=fold}
N 240 150 300 150 {lab=fold}
N 300 150 560 150 {lab=fold}
N 300 150 300 60 {lab=fold}
N 300 60 200 60 {lab=fold}
N 200 180 200 350 {lab=vss}
N 200 150 180 150 {lab=vss}
N 180 150 180 350 {lab=vss}
N 600 180 600 350 {lab=vss}
N 600 150 620 150 {lab=vss}
N 620 150 620 350 {lab=vss}
N 600 -1130 600 -1250 {lab=vdd}
N -700 -1100 460 -1100 {lab=pd_hv}
N 460 -1100 560 -1100 {lab=pd_hv}
N 600 -1070 600 -1010 {lab=stack_top}
N 560 -980 520 -980 {lab=pcas}
N 600 -980 620 -980 {lab=vdd}
N 600 -950 600 -890 {lab=drop1}
N 560 -860 520 -860 {lab=pcas}
N 600 -860 620 -860 {lab=vdd}
N 600 -830 600 -770 {lab=drop2}
N 560 -740 520 -740 {lab=pcas}
N 600 -740 620 -740 {lab=vdd}
N 600 -710 600 -650 {lab=drop3}
N 560 -620 520 -620 {lab=pcas}
N 600 -620 620 -620 {lab=vdd}
N 600 -590 600 -530 {lab=drop4}
N 560 -500 520 -500 {lab=pcas}
N 600 -500 620 -500 {lab=vdd}
N 600 -470 600 -410 {lab=drop5}
N 560 -380 520 -380 {lab=pcas}
N 600 -380 620 -380 {lab=vdd}
N 600 -350 600 -290 {lab=drop6}
N 560 -260 520 -260 {lab=pcas}
N 600 -260 620 -260 {lab=vdd}
N 600 -230 600 -170 {lab=drop7}
N 560 -140 520 -140 {lab=pcas}
N 600 -140 620 -140 {lab=vdd}
N 600 -1100 620 -1100 {lab=vdd}
N 620 -140 620 -260 {lab=vdd}
N 620 -260 620 -380 {lab=vdd}
N 620 -380 620 -500 {lab=vdd}
N 620 -500 620 -620 {lab=vdd}
N 620 -620 620 -740 {lab=vdd}
N 620 -740 620 -860 {lab=vdd}
N 620 -860 620 -980 {lab=vdd}
N 620 -980 620 -1100 {lab=vdd}
N 620 -1100 620 -1250 {lab=vdd}
N 520 -980 520 -860 {lab=pcas}
N 520 -860 520 -740 {lab=pcas}
N 520 -740 520 -620 {lab=pcas}
N 520 -620 520 -500 {lab=pcas}
N 520 -500 520 -380 {lab=pcas}
N 520 -380 520 -260 {lab=pcas}
N 520 -260 520 -140 {lab=pcas}
N 520 -140 520 0 {lab=pcas}
N 600 -110 600 0 {lab=pcas}
N 600 0 600 120 {lab=pcas}
N 520 0 600 0 {lab=pcas}
N 600 0 800 0 {lab=pcas}
N 800 0 1500 0 {lab=pcas}
N 800 0 800 120 {lab=pcas}
N 800 180 800 350 {lab=vss}
N 800 150 820 150 {lab=vss}
N 820 150 820 350 {lab=vss}
N 460 -1100 460 250 {lab=pd_hv}
N 460 250 740 250 {lab=pd_hv}
N 740 250 740 150 {lab=pd_hv}
N 740 150 760 150 {lab=pd_hv}
C {devices/iopin.sym} -700 -1250 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 350 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -700 -300 0 1 {name=p3 lab=pbias}
C {devices/iopin.sym} 1500 0 0 0 {name=p4 lab=pcas}
C {devices/iopin.sym} -700 -1100 0 1 {name=p5 lab=pd_hv}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 180 -300 0 0 {name=Mmirror[7:0]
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 220 150 0 1 {name=Mfold
W=8
L=20
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 150 0 0 {name=Msink
W=16
L=20
nf=1
mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -980 0 0 {name=Mdrop1
W=8
L=10
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -860 0 0 {name=Mdrop2
W=8
L=10
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -740 0 0 {name=Mdrop3
W=8
L=10
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -620 0 0 {name=Mdrop4
W=8
L=10
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -500 0 0 {name=Mdrop5
W=8
L=10
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -380 0 0 {name=Mdrop6
W=8
L=10
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -260 0 0 {name=Mdrop7
W=8
L=10
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -140 0 0 {name=Mdrop8
W=8
L=10
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 580 -1100 0 0 {name=Mstack_off
W=8
L=1
nf=1
mult=1
ad=2.32 as=2.32 pd=16.58 ps=16.58
nrd=0.0363 nrs=0.0363
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 780 150 0 0 {name=Mpcas_off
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
C {devices/lab_wire.sym} 200 -100 0 0 {name=l1 lab=fold}
C {devices/lab_wire.sym} 600 -1040 0 0 {name=l2 lab=stack_top}
C {devices/lab_wire.sym} 600 -920 0 0 {name=l3 lab=drop1}
C {devices/lab_wire.sym} 600 -800 0 0 {name=l4 lab=drop2}
C {devices/lab_wire.sym} 600 -680 0 0 {name=l5 lab=drop3}
C {devices/lab_wire.sym} 600 -560 0 0 {name=l6 lab=drop4}
C {devices/lab_wire.sym} 600 -440 0 0 {name=l7 lab=drop5}
C {devices/lab_wire.sym} 600 -320 0 0 {name=l8 lab=drop6}
C {devices/lab_wire.sym} 600 -200 0 0 {name=l9 lab=drop7}
