v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode bias: a mirror of pbias folded into a stack of unit PMOS diodes from vdd} -420 -560 0 0 0.4 0.4 {}
T {Mmirror: eight units as in the output array, eight times one M4 unit's current (0.9 to 1.5 uA
over the corners), so pcas settles within a few us of a supply step; it exists only while the core runs} -420 -500 0 0 0.2 0.2 {}
T {Mfold: W 8 L 20, the unit's density at eight times its current. Msink: W 16 L 20, twice Mfold, so the stack
carries 1.8 to 3 uA and pcas follows its level within about 1.5 us; long to keep Msink's length modulation
and impact ionization small with pcas at 2.0 to 3.4 V} -420 -140 0 0 0.2 0.2 {}
T {Mdrop1 to Mdrop8: eight W 8 L 10 PMOS in series, gates at pcas, at the density of the former L 20 stack
at twice its current. Their V_SG tracks the cascodes' own over process and temperature. L 10 halves the
stack's gate capacitance on pcas against L 20 at twice the width; no hold capacitor: while the start-up's kick
is on its limited sink holds pcas about 1 V under its level, and a hold capacitor slowed the rise after the
kick lets go to 5 to 10 us at 125 C} 180 -660 0 0 0.2 0.2 {}
T {A drop across res_xhigh_po would follow the core's V_GS1 and spread 2.4 to 1 over the corners} 180 -440 0 0 0.2 0.2 {}
T {Headroom after a settled power-up (design/headroom.sp on the schematics, card's resistor, corner supply):
ss_cold, output at 3.0 V: array cascode 0.70 to 0.72 V above its V_DSsat (codes 31 and 1), units 0.18 to 0.27 V
ff_hot, output at 0.5 V: units 0.30 to 0.44 V above their V_DSsat (codes 31 and 1), 0.40 V at code 9,
the lowest code that the trim and drift benches pick at any corner
vdd - V(pcas) - V_SG(cascode): 0.44 to 0.53 V at ss_cold, 0.71 to 0.84 V at ff_hot, 0.61 V at tt,
below the planned 0.6 V at ss_cold, where the units still keep 0.18 V
M3 keeps 0.34 V across it at ss_cold and 0.52 V at ff_hot
With the L 10 stack, at 4.5 V, -40 C, output at 3.0 V, code 31 (design/centring.py --stage headroom):
units 0.184 V and M3 0.141 V above V_DSsat with ss, 0.175 and 0.133 V with sf, both with the high resistor} 180 -380 0 0 0.2 0.2 {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -530 0 0 {name=p2 lab=vss}
C {iopin.sym} -560 -500 0 0 {name=p3 lab=pbias}
C {iopin.sym} -560 -470 0 0 {name=p4 lab=pcas}
C {iopin.sym} -560 -440 0 0 {name=p5 lab=pd_hv}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -360 -320 0 0 {name=Mmirror[7:0]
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
C {lab_pin.sym} -340 -350 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -340 -290 0 0 {name=l2 lab=fold}
C {lab_pin.sym} -380 -320 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} -340 -320 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -360 0 0 0 {name=Mfold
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
C {lab_pin.sym} -340 -30 0 0 {name=l5 lab=fold}
C {lab_pin.sym} -340 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} -380 0 0 0 {name=l7 lab=fold}
C {lab_pin.sym} -340 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -40 0 0 0 {name=Msink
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
C {lab_pin.sym} -20 -30 0 0 {name=l9 lab=pcas}
C {lab_pin.sym} -20 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -60 0 0 0 {name=l11 lab=fold}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -200 0 0 {name=Mdrop1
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
C {lab_pin.sym} 260 -230 0 0 {name=l13 lab=stack_top}
C {lab_pin.sym} 260 -170 0 0 {name=l14 lab=drop1}
C {lab_pin.sym} 220 -200 0 0 {name=l15 lab=pcas}
C {lab_pin.sym} 260 -200 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -200 0 0 {name=Mdrop2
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
C {lab_pin.sym} 460 -230 0 0 {name=l17 lab=drop1}
C {lab_pin.sym} 460 -170 0 0 {name=l18 lab=drop2}
C {lab_pin.sym} 420 -200 0 0 {name=l19 lab=pcas}
C {lab_pin.sym} 460 -200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -200 0 0 {name=Mdrop3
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
C {lab_pin.sym} 660 -230 0 0 {name=l21 lab=drop2}
C {lab_pin.sym} 660 -170 0 0 {name=l22 lab=drop3}
C {lab_pin.sym} 620 -200 0 0 {name=l23 lab=pcas}
C {lab_pin.sym} 660 -200 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -200 0 0 {name=Mdrop4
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
C {lab_pin.sym} 860 -230 0 0 {name=l25 lab=drop3}
C {lab_pin.sym} 860 -170 0 0 {name=l26 lab=drop4}
C {lab_pin.sym} 820 -200 0 0 {name=l27 lab=pcas}
C {lab_pin.sym} 860 -200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -60 0 0 {name=Mdrop5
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
C {lab_pin.sym} 260 -90 0 0 {name=l29 lab=drop4}
C {lab_pin.sym} 260 -30 0 0 {name=l30 lab=drop5}
C {lab_pin.sym} 220 -60 0 0 {name=l31 lab=pcas}
C {lab_pin.sym} 260 -60 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 440 -60 0 0 {name=Mdrop6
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
C {lab_pin.sym} 460 -90 0 0 {name=l33 lab=drop5}
C {lab_pin.sym} 460 -30 0 0 {name=l34 lab=drop6}
C {lab_pin.sym} 420 -60 0 0 {name=l35 lab=pcas}
C {lab_pin.sym} 460 -60 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -60 0 0 {name=Mdrop7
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
C {lab_pin.sym} 660 -90 0 0 {name=l37 lab=drop6}
C {lab_pin.sym} 660 -30 0 0 {name=l38 lab=drop7}
C {lab_pin.sym} 620 -60 0 0 {name=l39 lab=pcas}
C {lab_pin.sym} 660 -60 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -60 0 0 {name=Mdrop8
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
C {lab_pin.sym} 860 -90 0 0 {name=l41 lab=drop7}
C {lab_pin.sym} 860 -30 0 0 {name=l42 lab=pcas}
C {lab_pin.sym} 820 -60 0 0 {name=l43 lab=pcas}
C {lab_pin.sym} 860 -60 0 0 {name=l44 lab=vdd}
T {Power-down: Mstack_off cuts the stack from vdd, W 8 L 1 so that its drop in operation stays near
3 mV at the stack's 2 uA; Mpcas_off, W 1 L 1, holds pcas at vss, so that a wake-up starts as a power-up does} 180 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 420 0 0 {name=Mstack_off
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
C {lab_pin.sym} 260 390 0 0 {name=l_stack_off1 lab=vdd}
C {lab_pin.sym} 220 420 0 0 {name=l_stack_off2 lab=pd_hv}
C {lab_pin.sym} 260 450 0 0 {name=l_stack_off3 lab=stack_top}
C {lab_pin.sym} 260 420 0 0 {name=l_stack_off4 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 420 0 0 {name=Mpcas_off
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
C {lab_pin.sym} 660 390 0 0 {name=l_pcas_off1 lab=pcas}
C {lab_pin.sym} 620 420 0 0 {name=l_pcas_off2 lab=pd_hv}
C {lab_pin.sym} 660 450 0 0 {name=l_pcas_off3 lab=vss}
C {lab_pin.sym} 660 420 0 0 {name=l_pcas_off4 lab=vss}
