v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -90 100 90 {}
L 4 -120 -70 -100 -70 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=col dir=inout}
T {col} -95 -76 0 0 0.2 0.2 {}
L 4 -120 -50 -100 -50 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=x dir=inout}
T {x} -95 -56 0 0 0.2 0.2 {}
L 4 -120 -30 -100 -30 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=phi1 dir=in}
T {phi1} -95 -36 0 0 0.2 0.2 {}
L 4 -120 -10 -100 -10 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=phi2 dir=in}
T {phi2} -95 -16 0 0 0.2 0.2 {}
L 4 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=phi3 dir=in}
T {phi3} -95 4 0 0 0.2 0.2 {}
L 4 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vbp_load dir=in}
T {vbp_load} -95 24 0 0 0.2 0.2 {}
L 4 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=vdd dir=inout}
T {vdd} -95 44 0 0 0.2 0.2 {}
L 4 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=vss dir=inout}
T {vss} -95 64 0 0 0.2 0.2 {}
T {@symname} -100 -115 0 0 0.3 0.3 {}
T {@name} -100 95 0 0 0.2 0.2 {}
