v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased core: modified Wilson (M1, M2, R1) under a Widlar (M3, M4, R3)} -420 -560 0 0 0.4 0.4 {}
T {M4: 58 unit PMOS, W 1 L 20, the output unit's device and bin (phv_model.36); 58 units at
I2 put each near the output unit's 114 nA, so R4 can stay short} -420 -480 0 0 0.2 0.2 {}
T {M3 with R3: 39 unit PMOS, each with its own R3 unit, at 1.45 times
lower density than M4, which sets I1 = I2/2.1 with little degeneration} -20 -480 0 0 0.2 0.2 {}
T {R3 unit: res_xhigh_po 0.35 x 93.5 um, about 0.69 Mohm, 53 mV at 77 nA;
longer units trade drift tilt for bow and do not lower the corner swing. Body over p-substrate beside R1} 320 -480 0 0 0.2 0.2 {}
T {M1: 16 x 32.85 / 5 um, moderate inversion at I1, V_GS1 about 0.7 V with the TC of R1; the width
gives ss_cold and ff_hot equal drift. A longer channel lowers the corner swing of the drift, but loads b
with gate capacitance that Ccomp must outweigh: at 16 x 65 / 10 um with Ccomp 60 x 60 um the kick stayed on} -420 -40 0 0 0.2 0.2 {}
T {M2: W 16 L 4 follower. Its g_m with R1 sets the M1-M2 loop's second pole at b, M1's gates: at W 4 the
loop bench read 32 to 35 deg of phase margin at -40 C, at W 16 with Ccomp doubled 53 to 54 deg} -20 -80 0 0 0.2 0.2 {}
T {R1: res_xhigh_po 0.35 x 14.2 um, about 104 kohm, sets I2 = V_GS1/R1 for 5 uA out at code 16} 320 -40 0 0 0.2 0.2 {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -530 0 0 {name=p2 lab=vss}
C {iopin.sym} -560 -500 0 0 {name=p3 lab=pbias}
C {iopin.sym} -560 -470 0 0 {name=p4 lab=a}
C {iopin.sym} -560 -440 0 0 {name=p5 lab=b}
C {iopin.sym} -560 -410 0 0 {name=p6 lab=pcas}
C {iopin.sym} -560 -380 0 0 {name=p7 lab=pd_hv}
C {iopin.sym} -560 -350 0 0 {name=p8 lab=pd_hv_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -360 -320 0 0 {name=M4[57:0]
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
C {lab_pin.sym} -340 -320 0 0 {name=l2 lab=vdd}
C {lab_pin.sym} -340 -290 0 0 {name=l3 lab=m4_drain}
C {lab_pin.sym} -380 -320 0 0 {name=l4 lab=pbias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -320 0 0 {name=M3[38:0]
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
C {lab_pin.sym} 60 -350 0 0 {name=l5 lab=s3[38:0]}
C {lab_pin.sym} 60 -320 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 60 -290 0 0 {name=l7 lab=m3_drain}
C {lab_pin.sym} 20 -320 0 0 {name=l8 lab=pbias}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -320 0 0 {name=R3[38:0]
L=93.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -350 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 400 -290 0 0 {name=l10 lab=s3[38:0]}
C {lab_pin.sym} 380 -320 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -360 120 0 0 {name=M1[15:0]
W=32.85
L=5
nf=1
mult=1
ad=9.527 as=9.527 pd=66.28 ps=66.28
nrd=0.00883 nrs=0.00883
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -340 90 0 0 {name=l12 lab=a}
C {lab_pin.sym} -380 120 0 0 {name=l13 lab=b}
C {lab_pin.sym} -340 150 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -340 120 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 120 0 0 {name=M2
W=16
L=4
nf=1
mult=1
ad=4.64 as=4.64 pd=32.58 ps=32.58
nrd=0.0181 nrs=0.0181
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 60 90 0 0 {name=l16 lab=m2_drain}
C {lab_pin.sym} 20 120 0 0 {name=l17 lab=a}
C {lab_pin.sym} 60 150 0 0 {name=l18 lab=b}
C {lab_pin.sym} 60 120 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 120 0 0 {name=R1
L=14.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 90 0 0 {name=l20 lab=b}
C {lab_pin.sym} 400 150 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 380 120 0 0 {name=l22 lab=vss}
T {M3 cascode: holds M3's drain at V(pcas) plus its V_SG, so M3's V_SD no longer follows vdd.
W 12 L 20 at 1.2 to 1.6 uA, the array cascode's density. L 20 keeps impact ionization low} -20 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -120 0 0 {name=MCASCODE3
W=12
L=20
nf=1
mult=1
ad=3.48 as=3.48 pd=24.58 ps=24.58
nrd=0.0242 nrs=0.0242
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 60 -150 0 0 {name=l27 lab=m3_drain}
C {lab_pin.sym} 60 -120 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 60 -90 0 0 {name=l29 lab=a}
C {lab_pin.sym} 20 -120 0 0 {name=l30 lab=pcas}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 -20 0 0 {name=MDIODE2
W=4
L=4
nf=1
mult=1
ad=1.16 as=1.16 pd=8.58 ps=8.58
nrd=0.0725 nrs=0.0725
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 60 -50 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 20 -20 0 0 {name=l32 lab=pbias}
C {lab_pin.sym} 60 10 0 0 {name=l33 lab=m2_drain}
C {lab_pin.sym} 60 -20 0 0 {name=l34 lab=vss}
T {Ccomp[1:0]: two MIM 30 x 30 um, about 3.6 pF, make a the dominant pole of the M1-M2 loop;
M1's gate on b puts that loop's second pole near its unity gain, and without Ccomp
the core rang into the start-up's kick and oscillated at ss_cold. One of them (1.8 pF) left
32 to 35 deg of phase margin at -40 C, crossing at 1.3 to 2.0 MHz} 840 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -200 0 0 {name=Ccomp[1:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 840 -230 0 0 {name=l27 lab=a}
C {lab_pin.sym} 840 -170 0 0 {name=l28 lab=vss}
T {MDIODE2: 4/4 um, M2's size, holds M2's drain one threshold below pbias, because with 3 to 4 V
across it M2's impact ionization reached the output through M4 (13400 ppm/V of supply at ff_hot)} -20 40 0 0 0.2 0.2 {}
T {MCASCODE4: low-voltage cascode from pcas, so that M4 and the output units share their V_SD at every
corner and temperature; pbias, the gate of M4 and of the units, is its drain. W 53 L 20: the output
cascode's density (W 40 for the 44 units of code 16) at M4's 58 units. At ff_hot it sits 16 mV into
triode (design/headroom.sp); M4's V_SD there stays 26 to 37 mV below the units' at code 10} -420 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -360 -120 0 0 {name=MCASCODE4
W=53
L=20
nf=1
mult=1
ad=15.37 as=15.37 pd=106.58 ps=106.58
nrd=0.00547 nrs=0.00547
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -340 -150 0 0 {name=l35 lab=m4_drain}
C {lab_pin.sym} -340 -120 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} -340 -90 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} -380 -120 0 0 {name=l38 lab=pcas}
T {Power-down switches, off in operation and outside the current path. Moff_pbias: W 1 L 1 from vdd;
at ff 125 C 5.5 V it leaks 2.5 pA into pbias and Mkick 32 pA out of it, 0.0006% of I2 (5.66 uA)
against 0.1% (design/switch_leakage.sp on the schematics, kit header). Moff_a, Moff_b: W 1 L 1,
hold a and b at vss so that M1, M2 and the start-up's follower stay off} 1200 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1240 -160 0 0 {name=Moff_pbias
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
C {lab_pin.sym} 1260 -190 0 0 {name=l_off1 lab=vdd}
C {lab_pin.sym} 1260 -160 0 0 {name=l_off2 lab=vdd}
C {lab_pin.sym} 1260 -130 0 0 {name=l_off3 lab=pbias}
C {lab_pin.sym} 1220 -160 0 0 {name=l_off4 lab=pd_hv_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 0 0 0 {name=Moff_a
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
C {lab_pin.sym} 1260 -30 0 0 {name=l_off5 lab=a}
C {lab_pin.sym} 1220 0 0 0 {name=l_off6 lab=pd_hv}
C {lab_pin.sym} 1260 30 0 0 {name=l_off7 lab=vss}
C {lab_pin.sym} 1260 0 0 0 {name=l_off8 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 120 0 0 {name=Moff_b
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
C {lab_pin.sym} 1260 90 0 0 {name=l_off9 lab=b}
C {lab_pin.sym} 1220 120 0 0 {name=l_off10 lab=pd_hv}
C {lab_pin.sym} 1260 150 0 0 {name=l_off11 lab=vss}
C {lab_pin.sym} 1260 120 0 0 {name=l_off12 lab=vss}
