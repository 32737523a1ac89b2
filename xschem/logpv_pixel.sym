v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -90 -80 90 80 {}
L 4 -110 -60 -90 -60 {}
B 5 -112.5 -62.5 -107.5 -57.5 {name=pd dir=inout}
T {pd} -85 -66 0 0 0.2 0.2 {}
L 4 -110 -40 -90 -40 {}
B 5 -112.5 -42.5 -107.5 -37.5 {name=col dir=inout}
T {col} -85 -46 0 0 0.2 0.2 {}
L 4 -110 -20 -90 -20 {}
B 5 -112.5 -22.5 -107.5 -17.5 {name=sel dir=in}
T {sel} -85 -26 0 0 0.2 0.2 {}
L 4 -110 0 -90 0 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=sel_n dir=in}
T {sel_n} -85 -6 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
B 5 -112.5 17.5 -107.5 22.5 {name=rst dir=in}
T {rst} -85 14 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
B 5 -112.5 37.5 -107.5 42.5 {name=vdd dir=inout}
T {vdd} -85 34 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
B 5 -112.5 57.5 -107.5 62.5 {name=vss dir=inout}
T {vss} -85 54 0 0 0.2 0.2 {}
T {@symname} -90 -105 0 0 0.3 0.3 {}
T {@name} -90 85 0 0 0.2 0.2 {}
