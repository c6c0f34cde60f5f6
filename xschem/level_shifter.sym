v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vdd dir=inout}
L 4 -20 -100 -20 -80 {}
T {vdd} -24 -76 0 0 0.2 0.2 {}
B 5 17.5 -102.5 22.5 -97.5 {name=vccd dir=inout}
L 4 20 -100 20 -80 {}
T {vccd} 16 -76 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 80 0 100 {}
T {vss} -8 60 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=in dir=in}
L 4 -140 -40 -120 -40 {}
T {in} -115 -44 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=preset_low dir=in}
L 4 -140 0 -120 0 {}
T {preset_low} -115 -4 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=preset_high dir=in}
L 4 -140 40 -120 40 {}
T {preset_high} -115 36 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=out dir=out}
L 4 120 -20 140 -20 {}
T {out} 115 -24 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=out_b dir=out}
L 4 120 20 140 20 {}
T {out_b} 115 16 0 1 0.2 0.2 {}
T {@symname} -60 -40 0 0 0.25 0.25 {}
T {@name} 125 -100 0 0 0.2 0.2 {}
