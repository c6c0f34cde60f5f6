v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vccd presence detector} -400 -620 0 0 0.4 0.4 {}
T {one diode drop, so Mp_leak takes over below about 0.6 to 1.0 V of vccd whatever vdd is} 120 -395 0 0 0.2 0.2 {}
T {pulls sense up when vccd falls; L 20 limits the current while vccd is up to 255 nA at ff 125 C} 120 -215 0 0 0.2 0.2 {}
T {long keeper that sets the rising threshold} 800 -215 0 0 0.2 0.2 {}
T {trips at 0.9 to 1.2 V of vccd against Mp_hold, and at 0.6 to 1.0 V against Mp_leak} 800 185 0 0 0.2 0.2 {}
T {MIM 5 x 5 um, about 55 fF, so that sense follows the vdd ramp against the drawn block's 6 fF
from sense to vss; sense on the top plate, away from the substrate. A PMOS gate of W 4 let the
presets rise only at 1.4 V of vdd once drawn, and one of W 16, in inversion while sense rises
as vccd falls, drew more current from vdd on each edge of vccd} 1400 -215 0 0 0.2 0.2 {}
T {L 8: sense moves slowly, so each inverter conducts from vdd to vss for microseconds as vccd
passes the threshold. Only the device that is idle during the vdd ramp is long, Mp_inv here and
Mn_out below, so the presets still follow vdd from about 1 V. Both edges of vccd drew 9.2 pC at
ff 125 C 5.5 V with every device short, 3.0 pC now} 1850 -215 0 0 0.2 0.2 {}
T {short, since it holds sense_b low while vdd ramps} 1850 185 0 0 0.2 0.2 {}
T {gate capacitor so that sense_b stays low on the ramp} 2500 185 0 0 0.2 0.2 {}
T {drives the presets of six shifters, short so that the presets follow the vdd ramp} 3000 -215 0 0 0.2 0.2 {}
T {output inverter, L 4 to limit the crowbar current, as Mp_inv} 3000 185 0 0 0.2 0.2 {}
N -400 -500 3480 -500 {lab=vdd}
N -400 400 3480 400 {lab=vss}
N 20 -410 20 -500 {lab=vdd}
N 20 -380 40 -380 {lab=vdd}
N 40 -380 40 -500 {lab=vdd}
N -20 -380 -40 -380 {lab=drop1}
N -40 -380 -40 -320 {lab=drop1}
N -40 -320 20 -320 {lab=drop1}
N 20 -350 20 -320 {lab=drop1}
N 20 -320 20 -230 {lab=drop1}
N 20 -200 60 -200 {lab=vdd}
N 60 -200 60 -500 {lab=vdd}
N -400 -200 -80 -200 {lab=vccd}
N -80 -200 -20 -200 {lab=vccd}
N -80 -200 -80 200 {lab=vccd}
N -80 200 660 200 {lab=vccd}
N 20 -170 20 0 {lab=sense}
N 20 0 700 0 {lab=sense}
N 700 -230 700 -500 {lab=vdd}
N 700 -200 720 -200 {lab=vdd}
N 720 -200 720 -500 {lab=vdd}
N 700 230 700 400 {lab=vss}
N 700 200 720 200 {lab=vss}
N 720 200 720 400 {lab=vss}
N 700 -170 700 0 {lab=sense}
N 700 0 700 170 {lab=sense}
N 700 0 1300 0 {lab=sense}
N 1300 0 1670 0 {lab=sense}
N 1300 -170 1300 0 {lab=sense}
N 1300 -230 1300 -500 {lab=vdd}
N 1750 -230 1750 -500 {lab=vdd}
N 1750 -200 1770 -200 {lab=vdd}
N 1770 -200 1770 -500 {lab=vdd}
N 1750 230 1750 400 {lab=vss}
N 1750 200 1770 200 {lab=vss}
N 1770 200 1770 400 {lab=vss}
N 1710 -200 1670 -200 {lab=sense}
N 1670 -200 1670 0 {lab=sense}
N 1670 0 1670 200 {lab=sense}
N 1670 200 1710 200 {lab=sense}
N 1750 -170 1750 0 {lab=sense_b}
N 1750 0 1750 170 {lab=sense_b}
N 2400 230 2400 400 {lab=vss}
N 2400 200 2420 200 {lab=vss}
N 2420 200 2420 400 {lab=vss}
N 2400 170 2420 170 {lab=vss}
N 2420 170 2420 200 {lab=vss}
N 2360 200 2320 200 {lab=sense_b}
N 2320 200 2320 0 {lab=sense_b}
N 1750 0 2320 0 {lab=sense_b}
N 2320 0 2800 0 {lab=sense_b}
N 2800 0 2820 0 {lab=sense_b}
N 2900 -230 2900 -500 {lab=vdd}
N 2900 -200 2920 -200 {lab=vdd}
N 2920 -200 2920 -500 {lab=vdd}
N 2900 230 2900 400 {lab=vss}
N 2900 200 2920 200 {lab=vss}
N 2920 200 2920 400 {lab=vss}
N 2860 -200 2820 -200 {lab=sense_b}
N 2820 -200 2820 0 {lab=sense_b}
N 2820 0 2820 200 {lab=sense_b}
N 2820 200 2860 200 {lab=sense_b}
N 2900 -170 2900 0 {lab=preset}
N 2900 0 2900 170 {lab=preset}
N 2900 0 3480 0 {lab=preset}
N 2800 0 2800 -440 {lab=sense_b}
N 2800 -440 620 -440 {lab=sense_b}
N 620 -440 620 -200 {lab=sense_b}
N 620 -200 660 -200 {lab=sense_b}
C {devices/iopin.sym} -400 -500 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -200 0 1 {name=p2 lab=vccd}
C {devices/iopin.sym} -400 400 0 1 {name=p3 lab=vss}
C {devices/opin.sym} 3480 0 0 0 {name=p4 lab=preset}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 680 200 0 0 {name=Mn_sense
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 680 -200 0 0 {name=Mp_hold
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -380 0 0 {name=Mp_drop1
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -200 0 0 {name=Mp_leak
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -200 2 0 {name=Csense model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1730 -200 0 0 {name=Mp_inv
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1730 200 0 0 {name=Mn_inv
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 200 0 0 {name=Mn_cap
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2880 -200 0 0 {name=Mp_out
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2880 200 0 0 {name=Mn_out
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
C {devices/lab_wire.sym} -40 -340 0 0 {name=l1 lab=drop1}
C {devices/lab_wire.sym} 930 0 0 0 {name=l2 lab=sense}
C {devices/lab_wire.sym} 2530 0 0 0 {name=l3 lab=sense_b}
