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
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -40 70 -40 90 {}
T {x} -47 65 3 1 0.2 0.2 {}
B 5 -42.5 87.5 -37.5 92.5 {name=x dir=inout}
L 4 -100 -50 -80 -50 {}
T {vcm} -75 -57 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vcm dir=in}
L 4 80 -50 100 -50 {}
T {out} 75 -57 0 1 0.2 0.2 {}
B 5 97.5 -52.5 102.5 -47.5 {name=out dir=out}
L 4 -100 -30 -80 -30 {}
T {phi2} -75 -37 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=phi2 dir=in}
L 4 0 70 0 90 {}
T {vdd} -7 65 3 1 0.2 0.2 {}
B 5 -2.5 87.5 2.5 92.5 {name=vdd dir=inout}
L 4 40 70 40 90 {}
T {vss} 33 65 3 1 0.2 0.2 {}
B 5 37.5 87.5 42.5 92.5 {name=vss dir=inout}
T {@symname} -75 -100 0 0 0.3 0.3 {}
T {@name} 50 -90 0 0 0.2 0.2 {}
