v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
L 4 -20 -80 -20 -60 {}
T {vdd} -24 -56 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vccd dir=inout}
L 4 -120 0 -100 0 {}
T {vccd} -95 -4 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 0 60 0 80 {}
T {vss} -8 40 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=preset dir=out}
L 4 100 0 120 0 {}
T {preset} 95 -4 0 1 0.2 0.2 {}
T {@symname} -50 -30 0 0 0.25 0.25 {}
T {@name} 105 -80 0 0 0.2 0.2 {}
