v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {normal output} -60 -240 0 0 0.4 0.4 {}
T {test pad} 640 -240 0 0 0.4 0.4 {}
T {Both gates are identical, so the array drain sits at the same voltage in either mode and only leakage separates pad from iout.} -400 360 0 0 0.22 0.22 {}
T {L 1 keeps leakage to iout far below 0.1 percent at ff 125 C} -380 -50 0 0 0.2 0.2 {}
T {carries the current near 3 V, where the NMOS drive is low} 190 20 0 0 0.2 0.2 {}
T {same as the normal path, so both see the same drop} 380 -50 0 0 0.2 0.2 {}
T {same as the normal path} 890 20 0 0 0.2 0.2 {}
N -400 -300 1100 -300 {lab=vdd}
N -400 300 1100 300 {lab=vss}
N -20 -80 -20 -30 {lab=drain}
N 120 -80 120 -30 {lab=drain}
N -20 30 -20 80 {lab=iout}
N -20 80 120 80 {lab=iout}
N 120 80 120 30 {lab=iout}
N -20 0 -60 0 {lab=vss}
N -60 0 -60 300 {lab=vss}
N 120 0 160 0 {lab=vdd}
N 160 0 160 -300 {lab=vdd}
N 680 -80 680 -30 {lab=drain}
N 820 -80 820 -30 {lab=drain}
N 680 30 680 80 {lab=pad}
N 680 80 820 80 {lab=pad}
N 820 80 820 30 {lab=pad}
N 680 0 640 0 {lab=vss}
N 640 0 640 300 {lab=vss}
N 820 0 860 0 {lab=vdd}
N 860 0 860 -300 {lab=vdd}
N -400 -80 -20 -80 {lab=drain}
N -20 -80 120 -80 {lab=drain}
N 120 -80 680 -80 {lab=drain}
N 680 -80 820 -80 {lab=drain}
N 120 80 200 80 {lab=iout}
N 200 80 200 200 {lab=iout}
N 200 200 1100 200 {lab=iout}
N 820 80 1100 80 {lab=pad}
N 20 0 40 0 {lab=test_hv_b}
N 40 0 40 250 {lab=test_hv_b}
N 80 0 60 0 {lab=test_hv}
N 60 0 60 150 {lab=test_hv}
N -400 150 60 150 {lab=test_hv}
N 60 150 740 150 {lab=test_hv}
N 740 150 740 0 {lab=test_hv}
N 740 0 720 0 {lab=test_hv}
N -400 250 40 250 {lab=test_hv_b}
N 40 250 760 250 {lab=test_hv_b}
N 760 250 760 0 {lab=test_hv_b}
N 760 0 780 0 {lab=test_hv_b}
C {devices/iopin.sym} -400 -300 0 1 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 300 0 1 {name=p1 lab=vss}
C {devices/iopin.sym} -400 -80 0 1 {name=p2 lab=drain}
C {devices/iopin.sym} 1100 200 0 0 {name=p3 lab=iout}
C {devices/iopin.sym} 1100 80 0 0 {name=p4 lab=pad}
C {devices/ipin.sym} -400 150 0 0 {name=p5 lab=test_hv}
C {devices/ipin.sym} -400 250 0 0 {name=p6 lab=test_hv_b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 1 {name=MIOUT_N W=2 L=1 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 100 0 0 0 {name=MIOUT_P W=2 L=1 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 0 0 1 {name=MPAD_N W=2 L=1 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MPAD_P W=2 L=1 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
