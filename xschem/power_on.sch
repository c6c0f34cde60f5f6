v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdd power-on latch} -400 -640 0 0 0.4 0.4 {}
T {The vdd ramp sets the latch through Cup and Cdown, and the first rise of vccd clears it. Nothing sets it
again until vdd falls: a falling vccd leaves it clear, held by Mn_keep, and both states draw no static current.
Ramps of 1 and 10 ms with vccd off still set it and preset enable on, at ss -40 C 4.5 V and ff 125 C 5.5 V
(scratch deck of this cell and one level shifter on the kit's header)} -400 -590 0 0 0.2 0.2 {}
T {long keeper of the set state, sets the clearing threshold} 120 -215 0 0 0.2 0.2 {}
T {clears the latch at 0.9 to 1.2 V of vccd against Mp_hold, as in vccd_detect} 120 185 0 0 0.2 0.2 {}
T {MIM 10 x 10 um, about 0.2 pF, 20 times the other load of sense, so sense follows the vdd ramp; sense on the top plate, away from the substrate} 660 -215 0 0 0.2 0.2 {}
T {long keeper of the clear state, so that sense cannot leak up while vccd is off} 680 185 0 0 0.2 0.2 {}
T {small inverter, little crowbar current while vccd clears the latch} 1620 -215 0 0 0.2 0.2 {}
T {as Mp_inv} 1620 185 0 0 0.2 0.2 {}
T {MIM 10 x 10 um, holds sense_b low on the ramp} 2100 185 0 0 0.2 0.2 {}
T {drives the preset of enable's shifter, as vccd_detect's output} 2620 -215 0 0 0.2 0.2 {}
T {output inverter} 2620 185 0 0 0.2 0.2 {}
N -400 -400 3100 -400 {lab=vdd}
N -400 400 3100 400 {lab=vss}
N 20 -230 20 -400 {lab=vdd}
N 20 -200 40 -200 {lab=vdd}
N 40 -200 40 -400 {lab=vdd}
N 20 230 20 400 {lab=vss}
N 20 200 40 200 {lab=vss}
N 40 200 40 400 {lab=vss}
N -400 200 -20 200 {lab=vccd}
N 20 -170 20 0 {lab=sense}
N 20 0 20 170 {lab=sense}
N 580 -230 580 -400 {lab=vdd}
N 580 230 580 400 {lab=vss}
N 580 200 600 200 {lab=vss}
N 600 200 600 400 {lab=vss}
N 20 0 580 0 {lab=sense}
N 580 -170 580 0 {lab=sense}
N 580 0 580 170 {lab=sense}
N 1520 -230 1520 -400 {lab=vdd}
N 1520 -200 1540 -200 {lab=vdd}
N 1540 -200 1540 -400 {lab=vdd}
N 1520 230 1520 400 {lab=vss}
N 1520 200 1540 200 {lab=vss}
N 1540 200 1540 400 {lab=vss}
N 580 0 1440 0 {lab=sense}
N 1480 -200 1440 -200 {lab=sense}
N 1440 -200 1440 0 {lab=sense}
N 1440 0 1440 200 {lab=sense}
N 1440 200 1480 200 {lab=sense}
N 1520 -170 1520 0 {lab=sense_b}
N 1520 0 1520 170 {lab=sense_b}
N 2020 230 2020 400 {lab=vss}
N 1520 0 1970 0 {lab=sense_b}
N 1970 0 2020 0 {lab=sense_b}
N 2020 0 2440 0 {lab=sense_b}
N 2020 170 2020 0 {lab=sense_b}
N 2520 -230 2520 -400 {lab=vdd}
N 2520 -200 2540 -200 {lab=vdd}
N 2540 -200 2540 -400 {lab=vdd}
N 2520 230 2520 400 {lab=vss}
N 2520 200 2540 200 {lab=vss}
N 2540 200 2540 400 {lab=vss}
N 2480 -200 2440 -200 {lab=sense_b}
N 2440 -200 2440 0 {lab=sense_b}
N 2440 0 2440 200 {lab=sense_b}
N 2440 200 2480 200 {lab=sense_b}
N 2520 -170 2520 0 {lab=preset}
N 2520 0 2520 170 {lab=preset}
N 2520 0 3100 0 {lab=preset}
N 1970 0 1970 -300 {lab=sense_b}
N 1970 -300 -60 -300 {lab=sense_b}
N -60 -300 -60 -200 {lab=sense_b}
N -60 -200 -20 -200 {lab=sense_b}
N 1970 0 1970 300 {lab=sense_b}
N 1970 300 500 300 {lab=sense_b}
N 500 300 500 200 {lab=sense_b}
N 500 200 540 200 {lab=sense_b}
C {devices/iopin.sym} -400 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 200 0 1 {name=p2 lab=vccd}
C {devices/iopin.sym} -400 400 0 1 {name=p3 lab=vss}
C {devices/opin.sym} 3100 0 0 0 {name=p4 lab=preset}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 200 0 0 {name=Mn_sense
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=Mp_hold
W=0.42
L=20
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 560 200 0 0 {name=Mn_keep
W=0.42
L=20
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 -200 2 0 {name=Cup model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 200 0 0 {name=Cdown model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 -200 0 0 {name=Mp_inv
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 200 0 0 {name=Mn_inv
W=0.42
L=1
nf=1
mult=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
nrd=0.6905 nrs=0.6905
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2500 -200 0 0 {name=Mp_out
W=1
L=0.5
nf=1
mult=1
ad=0.29 as=0.29 pd=2.58 ps=2.58
nrd=0.29 nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2500 200 0 0 {name=Mn_out
W=0.5
L=0.5
nf=1
mult=1
ad=0.145 as=0.145 pd=1.58 ps=1.58
nrd=0.58 nrs=0.58
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_wire.sym} 760 0 0 0 {name=l1 lab=sense}
C {devices/lab_wire.sym} 2150 0 0 0 {name=l2 lab=sense_b}
