v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vccd presence detector} -400 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p2 lab=vccd}
C {devices/iopin.sym} -400 -280 0 0 {name=p3 lab=vss}
C {devices/opin.sym} -400 -250 0 0 {name=p4 lab=preset}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=Mn_sense
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -20 150 0 0 {name=l_Mn_sense_0 sig_type=std_logic lab=vccd}
C {devices/lab_pin.sym} 20 120 0 1 {name=l_Mn_sense_1 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 180 0 1 {name=l_Mn_sense_2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l_Mn_sense_3 sig_type=std_logic lab=vss}
T {trips at 0.9 to 1.2 V of vccd against Mp_hold, and at 0.6 to 1.0 V against Mp_leak} 70 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=Mp_hold
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l_Mp_hold_0 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_Mp_hold_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_Mp_hold_2 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_Mp_hold_3 sig_type=std_logic lab=vdd}
T {long keeper that sets the rising threshold} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -330 0 0 {name=Mp_drop1
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -330 0 0 {name=l_Mp_drop1_0 sig_type=std_logic lab=drop1}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l_Mp_drop1_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l_Mp_drop1_2 sig_type=std_logic lab=drop1}
C {devices/lab_pin.sym} 520 -330 0 1 {name=l_Mp_drop1_3 sig_type=std_logic lab=vdd}
T {one diode drop, so Mp_leak takes over below about 0.6 to 1.0 V of vccd whatever vdd is} 570 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -90 0 0 {name=Mp_leak
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -90 0 0 {name=l_Mp_leak_0 sig_type=std_logic lab=vccd}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l_Mp_leak_1 sig_type=std_logic lab=drop1}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l_Mp_leak_2 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l_Mp_leak_3 sig_type=std_logic lab=vdd}
T {pulls sense up when vccd falls; L 20 limits the current while vccd is up to 255 nA at ff 125 C} 570 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 150 0 0 {name=Mp_cap
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 480 150 0 0 {name=l_Mp_cap_0 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 520 120 0 1 {name=l_Mp_cap_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 180 0 1 {name=l_Mp_cap_2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 150 0 1 {name=l_Mp_cap_3 sig_type=std_logic lab=vdd}
T {gate capacitor so that sense follows the vdd ramp} 570 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=Mp_inv
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 0 0 0 {name=l_Mp_inv_0 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l_Mp_inv_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l_Mp_inv_2 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l_Mp_inv_3 sig_type=std_logic lab=vdd}
T {L 8: sense moves slowly, so each inverter conducts from vdd to vss for microseconds as vccd
passes the threshold. Only the device that is idle during the vdd ramp is long, Mp_inv here and
Mn_out below, so the presets still follow vdd from about 1 V. Both edges of vccd drew 9.2 pC at
ff 125 C 5.5 V with every device short, 3.0 pC now} 1070 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 150 0 0 {name=Mn_inv
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 150 0 0 {name=l_Mn_inv_0 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1020 120 0 1 {name=l_Mn_inv_1 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1020 180 0 1 {name=l_Mn_inv_2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 150 0 1 {name=l_Mn_inv_3 sig_type=std_logic lab=vss}
T {short, since it holds sense_b low while vdd ramps} 1070 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 330 0 0 {name=Mn_cap
W=2
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 980 330 0 0 {name=l_Mn_cap_0 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1020 300 0 1 {name=l_Mn_cap_1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 360 0 1 {name=l_Mn_cap_2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 330 0 1 {name=l_Mn_cap_3 sig_type=std_logic lab=vss}
T {gate capacitor so that sense_b stays low on the ramp} 1070 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1500 0 0 0 {name=Mp_out
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l_Mp_out_0 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l_Mp_out_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l_Mp_out_2 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l_Mp_out_3 sig_type=std_logic lab=vdd}
T {drives the presets of six shifters, short so that the presets follow the vdd ramp} 1570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 150 0 0 {name=Mn_out
W=0.5
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l_Mn_out_0 sig_type=std_logic lab=sense_b}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l_Mn_out_1 sig_type=std_logic lab=preset}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l_Mn_out_2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l_Mn_out_3 sig_type=std_logic lab=vss}
T {output inverter, L 4 to limit the crowbar current, as Mp_inv} 1570 140 0 0 0.2 0.2 {}
