v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -100 -60 100 -60 100 60 -100 60 -100 -60 {}
T {@symname} 0 -90 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 70 0 0 0.2 0.2 {hcenter=true}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vdd dir=inout}
L 7 -120 -40 -100 -40 {}
T {vdd} -95 -46 0 0 0.2 0.2 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vss dir=inout}
L 7 -120 -20 -100 -20 {}
T {vss} -95 -26 0 0 0.2 0.2 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=drain dir=inout}
L 7 -120 0 -100 0 {}
T {drain} -95 -6 0 0 0.2 0.2 {}
B 5 117.5 -42.5 122.5 -37.5 {name=iout dir=inout}
L 7 100 -40 120 -40 {}
T {iout} 95 -46 0 1 0.2 0.2 {}
B 5 117.5 -22.5 122.5 -17.5 {name=pad dir=inout}
L 7 100 -20 120 -20 {}
T {pad} 95 -26 0 1 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=test_hv dir=in}
L 7 -120 20 -100 20 {}
T {test_hv} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=test_hv_b dir=in}
L 7 -120 40 -100 40 {}
T {test_hv_b} -95 34 0 0 0.2 0.2 {}
