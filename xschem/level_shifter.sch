v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.8 V to 5 V level shifter with power-up presets} -400 -420 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -340 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -310 0 0 {name=p2 lab=vccd}
C {devices/iopin.sym} -400 -280 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -250 0 0 {name=p4 lab=in}
C {devices/ipin.sym} -400 -220 0 0 {name=p5 lab=preset_low}
C {devices/ipin.sym} -400 -190 0 0 {name=p6 lab=preset_high}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=out}
C {devices/opin.sym} -400 -130 0 0 {name=p8 lab=out_b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=Mp_in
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
C {devices/lab_pin.sym} -20 -300 0 0 {name=l_Mp_in_0 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l_Mp_in_1 sig_type=std_logic lab=vccd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l_Mp_in_2 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l_Mp_in_3 sig_type=std_logic lab=vccd}
T {input inverter on vccd, drives only Mn_right} 70 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 -180 0 0 {name=Mn_in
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
C {devices/lab_pin.sym} -20 -180 0 0 {name=l_Mn_in_0 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 -210 0 1 {name=l_Mn_in_1 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l_Mn_in_2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l_Mn_in_3 sig_type=std_logic lab=vss}
T {input inverter} 70 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=Mp_left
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
C {devices/lab_pin.sym} -20 0 0 0 {name=l_Mp_left_0 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l_Mp_left_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l_Mp_left_2 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l_Mp_left_3 sig_type=std_logic lab=vdd}
T {weak long load so that (W/L)n/(W/L)p is 19 (flips at ss -40 C with vccd 1.62 V and vdd 5.5 V)} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 0 0 0 {name=Mp_right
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
C {devices/lab_pin.sym} 480 0 0 0 {name=l_Mp_right_0 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l_Mp_right_1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 30 0 1 {name=l_Mp_right_2 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 520 0 0 1 {name=l_Mp_right_3 sig_type=std_logic lab=vdd}
T {matches Mp_left} 570 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 150 0 0 {name=Mn_left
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
C {devices/lab_pin.sym} -20 150 0 0 {name=l_Mn_left_0 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 120 0 1 {name=l_Mn_left_1 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 20 180 0 1 {name=l_Mn_left_2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l_Mn_left_3 sig_type=std_logic lab=vss}
T {gate swings only to vccd, so it is wide and short} 70 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 150 0 0 {name=Mn_right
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
C {devices/lab_pin.sym} 480 150 0 0 {name=l_Mn_right_0 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 520 120 0 1 {name=l_Mn_right_1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 520 180 0 1 {name=l_Mn_right_2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 150 0 1 {name=l_Mn_right_3 sig_type=std_logic lab=vss}
T {matches Mn_left} 570 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 330 0 0 {name=Mn_preset_low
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
C {devices/lab_pin.sym} -20 330 0 0 {name=l_Mn_preset_low_0 sig_type=std_logic lab=preset_low}
C {devices/lab_pin.sym} 20 300 0 1 {name=l_Mn_preset_low_1 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 360 0 1 {name=l_Mn_preset_low_2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 330 0 1 {name=l_Mn_preset_low_3 sig_type=std_logic lab=vss}
T {5 V gate with 4.8 times the load W/L, wins with vccd at 0} 70 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 330 0 0 {name=Mn_preset_high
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
C {devices/lab_pin.sym} 480 330 0 0 {name=l_Mn_preset_high_0 sig_type=std_logic lab=preset_high}
C {devices/lab_pin.sym} 520 300 0 1 {name=l_Mn_preset_high_1 sig_type=std_logic lab=out_b}
C {devices/lab_pin.sym} 520 360 0 1 {name=l_Mn_preset_high_2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 330 0 1 {name=l_Mn_preset_high_3 sig_type=std_logic lab=vss}
T {same as Mn_preset_low} 570 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 480 0 0 {name=Mn_clamp_low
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
C {devices/lab_pin.sym} -20 480 0 0 {name=l_Mn_clamp_low_0 sig_type=std_logic lab=preset_low}
C {devices/lab_pin.sym} 20 450 0 1 {name=l_Mn_clamp_low_1 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 20 510 0 1 {name=l_Mn_clamp_low_2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l_Mn_clamp_low_3 sig_type=std_logic lab=vss}
T {With vccd off the input inverter floats, and out's rise couples in_b up through Mn_right by 0.5 V, so Mn_right fights the preset. The clamps hold in_b at vss while either preset is high.} 70 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 480 0 0 {name=Mn_clamp_high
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
C {devices/lab_pin.sym} 480 480 0 0 {name=l_Mn_clamp_high_0 sig_type=std_logic lab=preset_high}
C {devices/lab_pin.sym} 520 450 0 1 {name=l_Mn_clamp_high_1 sig_type=std_logic lab=in_b}
C {devices/lab_pin.sym} 520 510 0 1 {name=l_Mn_clamp_high_2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 480 0 1 {name=l_Mn_clamp_high_3 sig_type=std_logic lab=vss}
T {same as Mn_clamp_low} 570 470 0 0 0.2 0.2 {}
