v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vdd power-on latch} -400 -500 0 0 0.4 0.4 {}
T {The vdd ramp sets the latch through Cup and Cdown, and the first rise of vccd clears it. Nothing sets it
again until vdd falls: a falling vccd leaves it clear, held by Mn_keep, and both states draw no static current.
Ramps of 1 and 10 ms with vccd off still set it and preset enable on, at ss -40 C 4.5 V and ff 125 C 5.5 V
(scratch deck of this cell and one level shifter on the kit's header)} -400 -460 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p2 lab=vccd}
C {devices/iopin.sym} -400 -280 0 0 {name=p3 lab=vss}
C {devices/opin.sym} -400 -250 0 0 {name=p4 lab=preset}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=Mn_sense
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
C {devices/lab_pin.sym} 20 120 0 1 {name=l_Mn_sense_1 lab=sense}
C {devices/lab_pin.sym} -20 150 0 0 {name=l_Mn_sense_0 lab=vccd}
C {devices/lab_pin.sym} 20 180 0 1 {name=l_Mn_sense_2 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l_Mn_sense_3 lab=vss}
T {clears the latch at 0.9 to 1.2 V of vccd against Mp_hold, as in vccd_detect} 70 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=Mp_hold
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
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_Mp_hold_1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_Mp_hold_0 lab=sense_b}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_Mp_hold_2 lab=sense}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_Mp_hold_3 lab=vdd}
T {long keeper of the set state, sets the clearing threshold} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=Mn_keep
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
C {devices/lab_pin.sym} 20 270 0 1 {name=l_Mn_keep_1 lab=sense}
C {devices/lab_pin.sym} -20 300 0 0 {name=l_Mn_keep_0 lab=sense_b}
C {devices/lab_pin.sym} 20 330 0 1 {name=l_Mn_keep_2 lab=vss}
C {devices/lab_pin.sym} 20 300 0 1 {name=l_Mn_keep_3 lab=vss}
T {long keeper of the clear state, so that sense cannot leak up while vccd is off} 70 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=Cup model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l_Cup_0 lab=sense}
C {devices/lab_pin.sym} 500 30 0 0 {name=l_Cup_1 lab=vdd}
T {MIM 10 x 10 um, about 0.2 pF, 20 times the other load of sense, so sense follows the vdd ramp; sense on the top plate, away from the substrate} 570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 150 0 0 {name=Cdown model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 120 0 0 {name=l_Cdown_0 lab=sense_b}
C {devices/lab_pin.sym} 500 180 0 0 {name=l_Cdown_1 lab=vss}
T {MIM 10 x 10 um, holds sense_b low on the ramp} 570 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=Mp_inv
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
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l_Mp_inv_1 lab=vdd}
C {devices/lab_pin.sym} 980 0 0 0 {name=l_Mp_inv_0 lab=sense}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l_Mp_inv_2 lab=sense_b}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_Mp_inv_3 lab=vdd}
T {small inverter, little crowbar current while vccd clears the latch} 1070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 150 0 0 {name=Mn_inv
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
C {devices/lab_pin.sym} 1020 120 0 1 {name=l_Mn_inv_1 lab=sense_b}
C {devices/lab_pin.sym} 980 150 0 0 {name=l_Mn_inv_0 lab=sense}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l_Mn_inv_2 lab=vss}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l_Mn_inv_3 lab=vss}
T {as Mp_inv} 1070 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=Mp_out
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
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l_Mp_out_1 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_Mp_out_0 lab=sense_b}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l_Mp_out_2 lab=preset}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l_Mp_out_3 lab=vdd}
T {drives the preset of enable's shifter, as vccd_detect's output} 1570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 150 0 0 {name=Mn_out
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
C {devices/lab_pin.sym} 1520 120 0 1 {name=l_Mn_out_1 lab=preset}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l_Mn_out_0 lab=sense_b}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l_Mn_out_2 lab=vss}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l_Mn_out_3 lab=vss}
T {output inverter} 1570 140 0 0 0.2 0.2 {}
