v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -200 0 1 {name=p0 lab=vdd}
C {iopin.sym} -700 -160 0 1 {name=p1 lab=vss}
C {iopin.sym} -700 -120 0 1 {name=p2 lab=drain}
C {iopin.sym} -700 -80 0 1 {name=p3 lab=iout}
C {iopin.sym} -700 -40 0 1 {name=p4 lab=pad}
C {ipin.sym} -700 0 0 1 {name=p5 lab=test_hv}
C {ipin.sym} -700 40 0 1 {name=p6 lab=test_hv_b}
T {normal output} -400 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -380 -120 0 0 {name=MIOUT_N W=2 L=1 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -360 -150 0 1 {name=l7 lab=drain}
C {lab_pin.sym} -400 -120 0 0 {name=l8 lab=test_hv_b}
C {lab_pin.sym} -360 -90 0 1 {name=l9 lab=iout}
C {lab_pin.sym} -360 -120 0 1 {name=l10 lab=vss}
T {L 1 keeps leakage to iout far below 0.1 percent at ff 125 C} -310 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -380 40 0 0 {name=MIOUT_P W=2 L=1 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} -360 10 0 1 {name=l11 lab=drain}
C {lab_pin.sym} -400 40 0 0 {name=l12 lab=test_hv}
C {lab_pin.sym} -360 70 0 1 {name=l13 lab=iout}
C {lab_pin.sym} -360 40 0 1 {name=l14 lab=vdd}
T {carries the current near 3 V, where the NMOS drive is low} -310 60 0 0 0.2 0.2 {}
T {test pad} 100 -260 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 120 -120 0 0 {name=MPAD_N W=2 L=1 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 -150 0 1 {name=l15 lab=drain}
C {lab_pin.sym} 100 -120 0 0 {name=l16 lab=test_hv}
C {lab_pin.sym} 140 -90 0 1 {name=l17 lab=pad}
C {lab_pin.sym} 140 -120 0 1 {name=l18 lab=vss}
T {same as the normal path, so both see the same drop} 190 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 120 40 0 0 {name=MPAD_P W=2 L=1 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 140 10 0 1 {name=l19 lab=drain}
C {lab_pin.sym} 100 40 0 0 {name=l20 lab=test_hv_b}
C {lab_pin.sym} 140 70 0 1 {name=l21 lab=pad}
C {lab_pin.sym} 140 40 0 1 {name=l22 lab=vdd}
T {same as the normal path} 190 60 0 0 0.2 0.2 {}
T {Both gates are identical, so the array drain sits at the same voltage in either mode and only leakage separates pad from iout.} -400 160 0 0 0.22 0.22 {}
