v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased core: modified Wilson (M1, M2, R1) under a Widlar (M3, M4, R3)} -600 -1100 0 0 0.4 0.4 {}
T {M4: 58 unit PMOS, W 1 L 20, the output unit's device and bin (phv_model.36); 58 units at
I2 put each near the output unit's 114 nA, so R4 can stay short} 140 -650 0 0 0.2 0.2 {}
T {MCASCODE4: low-voltage cascode from pcas, so that M4 and the output units share their V_SD at every
corner and temperature; pbias, the gate of M4 and of the units, is its drain. W 53 L 20: the output
cascode's density (W 40 for the 44 units of code 16) at M4's 58 units. At ff_hot it sits 16 mV into
triode (design/headroom.sp); M4's V_SD there stays 26 to 37 mV below the units' at code 10} 140 -540 0 0 0.2 0.2 {}
T {MDIODE2: 4/4 um, M2's size, holds M2's drain one threshold below pbias, because with 3 to 4 V
across it M2's impact ionization reached the output through M4 (13400 ppm/V of supply at ff_hot)} 140 -275 0 0 0.2 0.2 {}
T {M2: W 16 L 4 follower. Its g_m with R1 sets the M1-M2 loop's second pole at b, M1's gates: at W 4 the
loop bench read 32 to 35 deg of phase margin at -40 C, at W 16 with Ccomp doubled 53 to 54 deg} 140 -95 0 0 0.2 0.2 {}
T {R1: res_xhigh_po 0.35 x 14.2 um, about 104 kohm, sets I2 = V_GS1/R1 for 5 uA out at code 16} 140 125 0 0 0.2 0.2 {}
T {R3 unit: res_xhigh_po 0.35 x 93.5 um, about 0.69 Mohm, 53 mV at 77 nA;
longer units trade drift tilt for bow and do not lower the corner swing. Body over p-substrate beside R1} 1200 -810 0 0 0.2 0.2 {}
T {M3 with R3: 39 unit PMOS, each with its own R3 unit, at 1.45 times
lower density than M4, which sets I1 = I2/2.1 with little degeneration} 1200 -650 0 0 0.2 0.2 {}
T {M3 cascode: holds M3's drain at V(pcas) plus its V_SG, so M3's V_SD no longer follows vdd.
W 12 L 20 at 1.2 to 1.6 uA, the array cascode's density. L 20 keeps impact ionization low} 1200 -520 0 0 0.2 0.2 {}
T {M1: 16 x 32.85 / 5 um, moderate inversion at I1, V_GS1 about 0.7 V with the TC of R1; the width
gives ss_cold and ff_hot equal drift. A longer channel lowers the corner swing of the drift, but loads b
with gate capacitance that Ccomp must outweigh: at 16 x 65 / 10 um with Ccomp 60 x 60 um the kick stayed on} 1200 60 0 0 0.2 0.2 {}
T {Ccomp[1:0]: two MIM 30 x 30 um, about 3.6 pF, make a the dominant pole of the M1-M2 loop;
M1's gate on b puts that loop's second pole near its unity gain, and without Ccomp
the core rang into the start-up's kick and oscillated at ss_cold. One of them (1.8 pF) left
32 to 35 deg of phase margin at -40 C, crossing at 1.3 to 2.0 MHz} 1330 -250 0 0 0.2 0.2 {}
T {Power-down switches, off in operation and outside the current path. Moff_pbias: W 1 L 1 from vdd;
at ff 125 C 5.5 V it leaks 2.5 pA into pbias and Mkick 32 pA out of it, 0.0006% of I2 (5.66 uA)
against 0.1% (design/switch_leakage.sp on the schematics, kit header). Moff_a, Moff_b: W 1 L 1,
hold a and b at vss so that M1, M2 and the start-up's follower stay off} 2000 -200 0 0 0.2 0.2 {}
N -600 -900 2700 -900 {lab=vdd}
N -600 380 2700 380 {lab=vss}
N 20 -650 20 -900 {lab=vdd}
N 20 -620 40 -620 {lab=vdd}
N 40 -620 40 -900 {lab=vdd}
N 20 -590 20 -510 {lab=m4_drain}
N 20 -480 40 -480 {lab=vdd}
N 40 -480 40 -620 {lab=vdd}
N 20 -450 20 -400 {lab=pbias}
N 20 -400 20 -280 {lab=pbias}
N -600 -400 -200 -400 {lab=pbias}
N -200 -400 -60 -400 {lab=pbias}
N -60 -400 20 -400 {lab=pbias}
N 20 -400 820 -400 {lab=pbias}
N 820 -400 820 -620 {lab=pbias}
N 820 -620 980 -620 {lab=pbias}
N -20 -620 -60 -620 {lab=pbias}
N -60 -620 -60 -400 {lab=pbias}
N -60 -400 -60 -250 {lab=pbias}
N -60 -250 -20 -250 {lab=pbias}
N 20 -220 20 -80 {lab=m2_drain}
N 20 -250 40 -250 {lab=vss}
N 40 -250 40 380 {lab=vss}
N 20 -50 40 -50 {lab=vss}
N 20 -20 20 50 {lab=b}
N 20 50 20 120 {lab=b}
N 20 180 20 380 {lab=vss}
N 0 150 -20 150 {lab=vss}
N -20 150 -20 380 {lab=vss}
N -200 -730 -200 -900 {lab=vdd}
N -200 -700 -180 -700 {lab=vdd}
N -180 -700 -180 -900 {lab=vdd}
N -600 -700 -240 -700 {lab=pd_hv_b}
N -200 -670 -200 -400 {lab=pbias}
N -600 -480 -100 -480 {lab=pcas}
N -100 -480 -20 -480 {lab=pcas}
N -100 -480 -100 -860 {lab=pcas}
N -100 -860 780 -860 {lab=pcas}
N 780 -860 780 -480 {lab=pcas}
N 780 -480 980 -480 {lab=pcas}
N 1120 -810 1120 -900 {lab=vdd}
N 1140 -780 1160 -780 {lab=vss}
N 1160 -780 1160 380 {lab=vss}
N 1120 -750 1120 -700 {lab=s3[38:0]}
N 1120 -700 1020 -700 {lab=s3[38:0]}
N 1020 -700 1020 -650 {lab=s3[38:0]}
N 1020 -620 1040 -620 {lab=vdd}
N 1040 -620 1040 -900 {lab=vdd}
N 1020 -590 1020 -510 {lab=m3_drain}
N 1020 -480 1040 -480 {lab=vdd}
N 1040 -480 1040 -620 {lab=vdd}
N 1020 -450 1020 -300 {lab=a}
N 1020 -300 1020 -150 {lab=a}
N 1020 -150 1020 70 {lab=a}
N 1020 130 1020 380 {lab=vss}
N 1020 100 1040 100 {lab=vss}
N 1040 100 1040 380 {lab=vss}
N 1020 -150 -60 -150 {lab=a}
N -60 -150 -60 -50 {lab=a}
N -60 -50 -20 -50 {lab=a}
N 1020 -300 1200 -300 {lab=a}
N 1200 -300 1920 -300 {lab=a}
N 1920 -300 2700 -300 {lab=a}
N 1200 -300 1200 -260 {lab=a}
N 1200 -200 1200 380 {lab=vss}
N 20 50 700 50 {lab=b}
N 700 50 940 50 {lab=b}
N 940 50 940 100 {lab=b}
N 940 100 980 100 {lab=b}
N 940 50 940 -20 {lab=b}
N 940 -20 2300 -20 {lab=b}
N 2300 -20 2300 50 {lab=b}
N 2300 50 2700 50 {lab=b}
N 1920 -300 1920 -130 {lab=a}
N 1920 -70 1920 380 {lab=vss}
N 1920 -100 1940 -100 {lab=vss}
N 1940 -100 1940 380 {lab=vss}
N 700 50 700 170 {lab=b}
N 700 230 700 380 {lab=vss}
N 700 200 720 200 {lab=vss}
N 720 200 720 380 {lab=vss}
N -600 300 640 300 {lab=pd_hv}
N 640 300 640 200 {lab=pd_hv}
N 640 200 660 200 {lab=pd_hv}
N 640 300 1860 300 {lab=pd_hv}
N 1860 300 1860 -100 {lab=pd_hv}
N 1860 -100 1880 -100 {lab=pd_hv}
C {devices/iopin.sym} -600 -900 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 380 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -400 0 1 {name=p3 lab=pbias}
C {devices/iopin.sym} 2700 -300 0 0 {name=p4 lab=a}
C {devices/iopin.sym} 2700 50 0 0 {name=p5 lab=b}
C {devices/iopin.sym} -600 -480 0 1 {name=p6 lab=pcas}
C {devices/iopin.sym} -600 300 0 1 {name=p7 lab=pd_hv}
C {devices/iopin.sym} -600 -700 0 1 {name=p8 lab=pd_hv_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -620 0 0 {name=M4[57:0]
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -620 0 0 {name=M3[38:0]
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1120 -780 0 1 {name=R3[38:0]
L=93.5
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 100 0 0 {name=M1[15:0]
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -50 0 0 {name=M2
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
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 20 150 0 0 {name=R1
L=14.2
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -480 0 0 {name=MCASCODE3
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -250 0 0 {name=MDIODE2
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -230 0 0 {name=Ccomp[1:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -480 0 0 {name=MCASCODE4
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -220 -700 0 0 {name=Moff_pbias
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -100 0 0 {name=Moff_a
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 200 0 0 {name=Moff_b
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
C {devices/lab_wire.sym} 20 -550 0 0 {name=l1 lab=m4_drain}
C {devices/lab_wire.sym} 20 -110 0 0 {name=l2 lab=m2_drain}
C {devices/lab_wire.sym} 1070 -700 0 0 {name=l3 lab=s3[38:0]}
C {devices/lab_wire.sym} 1020 -550 0 0 {name=l4 lab=m3_drain}
