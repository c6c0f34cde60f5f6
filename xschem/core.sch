v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased core: modified Wilson (M1, M2, R1) under a Widlar (M3, M4, R3)} -420 -560 0 0 0.4 0.4 {}
T {M4: 35 unit PMOS, W 1 L 20, in the L 8-20 um bin with the lowest gds;
sets the M4/M3 density ratio for the second-order condition} -420 -480 0 0 0.2 0.2 {}
T {M3 with R3: 16 unit PMOS, each with its own R3 unit, so M3 is made of
the same devices as the output units and tracks them over process} -20 -480 0 0 0.2 0.2 {}
T {R3 unit: res_xhigh_po 0.35 x 119 um, about 0.8 Mohm; sets I1 with the
M4/M3 density ratio (Widlar). Body over n-well at vdd} 320 -480 0 0 0.2 0.2 {}
T {M1: 8 x 100 um / 1.2 um, deep weak inversion so V_GS1 falls faster than R1} -420 -40 0 0 0.2 0.2 {}
T {M2: 4/4 um follower, size only sets node a} -20 -40 0 0 0.2 0.2 {}
T {R1: res_xhigh_po 0.35 x 12.8 um, about 88 kohm, first-order condition} 320 -40 0 0 0.2 0.2 {}
C {iopin.sym} -560 -560 0 0 {name=p1 lab=vdd}
C {iopin.sym} -560 -530 0 0 {name=p2 lab=vss}
C {iopin.sym} -560 -500 0 0 {name=p3 lab=pbias}
C {iopin.sym} -560 -470 0 0 {name=p4 lab=a}
C {iopin.sym} -560 -440 0 0 {name=p5 lab=b}
C {iopin.sym} -560 -410 0 0 {name=p6 lab=pcas}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -360 -320 0 0 {name=M4[34:0]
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
C {lab_pin.sym} -340 -290 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} -380 -320 0 0 {name=l4 lab=pbias}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 40 -320 0 0 {name=M3[15:0]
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
C {lab_pin.sym} 60 -350 0 0 {name=l5 lab=s3[15:0]}
C {lab_pin.sym} 60 -320 0 0 {name=l6 lab=vdd}
C {lab_pin.sym} 60 -290 0 0 {name=l7 lab=m3_drain}
C {lab_pin.sym} 20 -320 0 0 {name=l8 lab=pbias}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -320 0 0 {name=R3[15:0]
L=119
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -350 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 400 -290 0 0 {name=l10 lab=s3[15:0]}
C {lab_pin.sym} 380 -320 0 0 {name=l11 lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -360 120 0 0 {name=M1[7:0]
W=100
L=1.2
nf=1
mult=1
ad=29 as=29 pd=200.58 ps=200.58
nrd=0.0029 nrs=0.0029
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} -340 90 0 0 {name=l12 lab=a}
C {lab_pin.sym} -380 120 0 0 {name=l13 lab=b}
C {lab_pin.sym} -340 150 0 0 {name=l14 lab=vss}
C {lab_pin.sym} -340 120 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 40 120 0 0 {name=M2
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
C {lab_pin.sym} 60 90 0 0 {name=l16 lab=pbias}
C {lab_pin.sym} 20 120 0 0 {name=l17 lab=a}
C {lab_pin.sym} 60 150 0 0 {name=l18 lab=b}
C {lab_pin.sym} 60 120 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 120 0 0 {name=R1
L=12.8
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
T {Wire estimates: pbias runs to 59 output units and the start-up, a to the start-up} 560 -320 0 0 0.2 0.2 {}
C {capa.sym} 600 -200 0 0 {name=Cwire_pbias value=200f}
C {lab_pin.sym} 600 -230 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 600 -170 0 0 {name=l24 lab=vss}
C {capa.sym} 720 -200 0 0 {name=Cwire_a value=30f}
C {lab_pin.sym} 720 -230 0 0 {name=l25 lab=a}
C {lab_pin.sym} 720 -170 0 0 {name=l26 lab=vss}
