v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -70 {}
L 4 -100 -50 -80 -50 {}
T {inp} -75 -57 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=inp dir=in}
L 4 -100 -30 -80 -30 {}
T {inn} -75 -37 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=inn dir=in}
L 4 80 -50 100 -50 {}
T {out} 75 -57 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=out dir=out}
L 4 -100 -10 -80 -10 {}
T {vbn} -75 -17 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vbn dir=in}
L 4 -100 10 -80 10 {}
T {vbp} -75 3 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vbp dir=in}
L 4 -100 30 -80 30 {}
T {vbpc} -75 23 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vbpc dir=in}
L 4 -100 50 -80 50 {}
T {vbnc} -75 43 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=vbnc dir=in}
L 4 -100 70 -80 70 {}
T {power_down} -75 63 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=power_down dir=in}
L 4 -40 90 -40 110 {}
T {vdd} -47 85 3 1 0.2 0.2 {}
B 5 -42.5 107.5 -37.5 112.5 {name=vdd dir=inout}
L 4 0 90 0 110 {}
T {vss} -7 85 3 1 0.2 0.2 {}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {@symname} -75 -100 0 0 0.3 0.3 {}
T {@name} 50 -90 0 0 0.2 0.2 {}
