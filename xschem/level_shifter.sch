v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.8 V to 5 V level shifter with power-up presets} -400 -520 0 0 0.4 0.4 {}
T {input inverter on vccd, drives only Mn_right} 120 -165 0 0 0.2 0.2 {}
T {input inverter} 120 135 0 0 0.2 0.2 {}
T {weak long load so that (W/L)n/(W/L)p is 19 (flips at ss -40 C with vccd 1.62 V and vdd 5.5 V)} 1020 -165 0 0 0.2 0.2 {}
T {gate swings only to vccd, so it is wide and short} 1020 135 0 0 0.2 0.2 {}
T {matches Mp_left} 1770 -165 0 0 0.2 0.2 {}
T {matches Mn_left} 1770 135 0 0 0.2 0.2 {}
T {With vccd off the input inverter floats, and out's rise couples in_b up through Mn_right by 0.5 V, so Mn_right fights the preset. The clamps hold in_b at vss while either preset is high.} 190 640 0 0 0.2 0.2 {}
T {same as Mn_clamp_low} 620 435 0 0 0.2 0.2 {}
T {same as Mn_preset_low} 1470 435 0 0 0.2 0.2 {}
T {5 V gate with 4.8 times the load W/L, wins with vccd at 0} 2220 435 0 0 0.2 0.2 {}
N -400 -400 2600 -400 {lab=vdd}
N -400 600 2600 600 {lab=vss}
N -400 -300 20 -300 {lab=vccd}
N 20 -300 40 -300 {lab=vccd}
N 20 -180 20 -300 {lab=vccd}
N 20 -150 40 -150 {lab=vccd}
N 40 -150 40 -300 {lab=vccd}
N 20 180 20 600 {lab=vss}
N 20 150 40 150 {lab=vss}
N 40 150 40 600 {lab=vss}
N -400 0 -60 0 {lab=in}
N -20 -150 -60 -150 {lab=in}
N -60 -150 -60 0 {lab=in}
N -60 0 -60 150 {lab=in}
N -60 150 -20 150 {lab=in}
N -60 150 -60 260 {lab=in}
N -60 260 840 260 {lab=in}
N 840 260 840 150 {lab=in}
N 840 150 880 150 {lab=in}
N 20 -120 20 0 {lab=in_b}
N 20 0 20 120 {lab=in_b}
N 20 0 100 0 {lab=in_b}
N 100 0 100 220 {lab=in_b}
N 100 220 270 220 {lab=in_b}
N 270 220 520 220 {lab=in_b}
N 520 220 1590 220 {lab=in_b}
N 1590 220 1590 150 {lab=in_b}
N 1590 150 1630 150 {lab=in_b}
N 920 -180 920 -400 {lab=vdd}
N 920 -150 940 -150 {lab=vdd}
N 940 -150 940 -400 {lab=vdd}
N 920 180 920 600 {lab=vss}
N 920 150 940 150 {lab=vss}
N 940 150 940 600 {lab=vss}
N 1670 -180 1670 -400 {lab=vdd}
N 1670 -150 1690 -150 {lab=vdd}
N 1690 -150 1690 -400 {lab=vdd}
N 1670 180 1670 600 {lab=vss}
N 1670 150 1690 150 {lab=vss}
N 1690 150 1690 600 {lab=vss}
N 920 -120 920 0 {lab=out_b}
N 920 0 920 120 {lab=out_b}
N 920 0 980 0 {lab=out_b}
N 980 0 1370 0 {lab=out_b}
N 1370 0 1590 0 {lab=out_b}
N 1590 0 1590 -150 {lab=out_b}
N 1590 -150 1630 -150 {lab=out_b}
N 980 0 980 -330 {lab=out_b}
N 980 -330 2600 -330 {lab=out_b}
N 1670 -120 1670 0 {lab=out}
N 1670 0 1670 120 {lab=out}
N 1670 0 1730 0 {lab=out}
N 1730 0 2120 0 {lab=out}
N 2120 0 2600 0 {lab=out}
N 1730 0 1730 -260 {lab=out}
N 1730 -260 840 -260 {lab=out}
N 840 -260 840 -150 {lab=out}
N 840 -150 880 -150 {lab=out}
N 270 480 270 600 {lab=vss}
N 270 450 290 450 {lab=vss}
N 290 450 290 600 {lab=vss}
N 190 380 190 450 {lab=preset_low}
N 190 450 230 450 {lab=preset_low}
N 270 420 270 220 {lab=in_b}
N 520 480 520 600 {lab=vss}
N 520 450 540 450 {lab=vss}
N 540 450 540 600 {lab=vss}
N 440 520 440 450 {lab=preset_high}
N 440 450 480 450 {lab=preset_high}
N 520 420 520 220 {lab=in_b}
N 1370 480 1370 600 {lab=vss}
N 1370 450 1390 450 {lab=vss}
N 1390 450 1390 600 {lab=vss}
N 1290 520 1290 450 {lab=preset_high}
N 1290 450 1330 450 {lab=preset_high}
N 1370 420 1370 0 {lab=out_b}
N 2120 480 2120 600 {lab=vss}
N 2120 450 2140 450 {lab=vss}
N 2140 450 2140 600 {lab=vss}
N 2040 380 2040 450 {lab=preset_low}
N 2040 450 2080 450 {lab=preset_low}
N 2120 420 2120 0 {lab=out}
N -400 380 190 380 {lab=preset_low}
N 190 380 2040 380 {lab=preset_low}
N -400 520 440 520 {lab=preset_high}
N 440 520 1290 520 {lab=preset_high}
C {devices/iopin.sym} -400 -400 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -300 0 1 {name=p2 lab=vccd}
C {devices/iopin.sym} -400 600 0 1 {name=p3 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p4 lab=in}
C {devices/ipin.sym} -400 380 0 0 {name=p5 lab=preset_low}
C {devices/ipin.sym} -400 520 0 0 {name=p6 lab=preset_high}
C {devices/opin.sym} 2600 0 0 0 {name=p7 lab=out}
C {devices/opin.sym} 2600 -330 0 0 {name=p8 lab=out_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -150 0 0 {name=Mp_in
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=Mn_in
W=0.5
L=0.5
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -150 0 0 {name=Mp_left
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1650 -150 0 0 {name=Mp_right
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
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 150 0 0 {name=Mn_left
W=4
L=0.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1650 150 0 0 {name=Mn_right
W=4
L=0.5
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 450 0 0 {name=Mn_preset_low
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1350 450 0 0 {name=Mn_preset_high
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
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 250 450 0 0 {name=Mn_clamp_low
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 450 0 0 {name=Mn_clamp_high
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
C {devices/lab_wire.sym} 700 220 0 0 {name=l1 lab=in_b}
