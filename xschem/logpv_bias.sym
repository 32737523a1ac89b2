v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 80 -60 80 60 {}
L 4 80 60 -80 60 {}
L 4 -80 60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
T {iref} -75 -47 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=iref dir=in}
L 4 -100 -20 -80 -20 {}
T {fast_q} -75 -27 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=fast_q dir=in}
L 4 -100 0 -80 0 {}
T {power_down} -75 -7 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=power_down dir=in}
L 4 80 -40 100 -40 {}
T {vbp_load} 75 -47 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vbp_load dir=out}
L 4 80 -20 100 -20 {}
T {vbn} 75 -27 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vbn dir=out}
L 4 80 0 100 0 {}
T {vbp} 75 -7 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vbp dir=out}
L 4 80 20 100 20 {}
T {vbpc} 75 13 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vbpc dir=out}
L 4 80 40 100 40 {}
T {vbnc} 75 33 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vbnc dir=out}
L 4 -40 60 -40 80 {}
T {vdd} -47 55 3 1 0.2 0.2 {}
B 5 -42.5 77.5 -37.5 82.5 {name=vdd dir=inout}
L 4 0 60 0 80 {}
T {vss} -7 55 3 1 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} -75 -90 0 0 0.3 0.3 {}
T {@name} 50 -80 0 0 0.2 0.2 {}
