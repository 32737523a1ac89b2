v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=iref}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=fast_q}
C {ipin.sym} -300 -340 0 0 {name=p10 lab=power_down}
C {opin.sym} -300 -310 0 0 {name=p3 lab=vbp_load}
C {opin.sym} -300 -280 0 0 {name=p4 lab=vbn}
C {opin.sym} -300 -250 0 0 {name=p5 lab=vbp}
C {opin.sym} -300 -220 0 0 {name=p6 lab=vbpc}
C {opin.sym} -300 -190 0 0 {name=p7 lab=vbnc}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -130 0 0 {name=p9 lab=vss}
T {reference and master branch} -60 -510 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=Mreference[3:0]
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=iref}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {4 x W=1 L=2: 25 nA a unit} 110 -412 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=Mmaster
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 -400 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 740 -430 0 1 {name=l6 lab=vbp}
C {lab_pin.sym} 740 -370 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 740 -400 0 1 {name=l8 lab=vss}
T {W=1 L=2: one unit, 25 nA} 830 -412 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -400 0 0 {name=Mmaster_fast[6:0]
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -400 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 1460 -430 0 1 {name=l10 lab=master_fast}
C {lab_pin.sym} 1460 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1460 -400 0 1 {name=l12 lab=vss}
T {7 x W=1 L=2: 175 nA more when fast} 1550 -412 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -400 0 0 {name=Mmaster_switch
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2140 -400 0 0 {name=l13 lab=fast_q}
C {lab_pin.sym} 2180 -430 0 1 {name=l14 lab=vbp}
C {lab_pin.sym} 2180 -370 0 1 {name=l15 lab=master_fast}
C {lab_pin.sym} 2180 -400 0 1 {name=l16 lab=vss}
T {W=1 L=0.15: drain switch, its drop is small against Vds} 2270 -412 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=Mvbp
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 -250 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 20 -280 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 -220 0 1 {name=l19 lab=vbp}
C {lab_pin.sym} 20 -250 0 1 {name=l20 lab=vdd}
T {W=1 L=2: vbp diode, one unit of a fold source} 110 -262 0 0 0.18 0.18 {}
T {cascode and tail biases} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mfeed_vbn
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l21 lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vdd}
T {W=1 L=2: copy of Mvbp} 110 -12 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=Mvbn
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 0 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 740 -30 0 1 {name=l26 lab=vbn}
C {lab_pin.sym} 740 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 740 0 0 1 {name=l28 lab=vss}
T {W=1 L=2: vbn diode, one unit of the tail} 830 -12 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=Mfeed_vbnc
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 0 0 0 {name=l29 lab=vbp}
C {lab_pin.sym} 1460 -30 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 1460 30 0 1 {name=l31 lab=vbnc}
C {lab_pin.sym} 1460 0 0 1 {name=l32 lab=vdd}
T {W=1 L=2: copy of Mvbp} 1550 -12 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 0 0 0 {name=Mvbnc
W=0.42
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2140 0 0 0 {name=l33 lab=vbnc}
C {lab_pin.sym} 2180 -30 0 1 {name=l34 lab=vbnc}
C {lab_pin.sym} 2180 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 2180 0 0 1 {name=l36 lab=vss}
T {W=0.42 L=8: dense diode lifts vbnc above the cascode Vgs} 2270 -12 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mfeed_vbpc
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 150 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 20 120 0 1 {name=l38 lab=vbpc}
C {lab_pin.sym} 20 180 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l40 lab=vss}
T {W=1 L=2: copy of Mvbn} 110 138 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 150 0 0 {name=Mvbpc
W=0.42
L=16
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 150 0 0 {name=l41 lab=vbpc}
C {lab_pin.sym} 740 120 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 740 180 0 1 {name=l43 lab=vbpc}
C {lab_pin.sym} 740 150 0 1 {name=l44 lab=vdd}
T {W=0.42 L=16: dense diode drops vbpc below the cascode Vsg} 830 138 0 0 0.18 0.18 {}
T {load bias} -60 290 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mfeed_load[3:0]
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 400 0 0 {name=l45 lab=iref}
C {lab_pin.sym} 20 370 0 1 {name=l46 lab=vbp_load}
C {lab_pin.sym} 20 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l48 lab=vss}
T {4 x W=1 L=2: 100 nA} 110 388 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=Mfeed_load_fast[15:0]
W=1
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 400 0 0 {name=l49 lab=iref}
C {lab_pin.sym} 740 370 0 1 {name=l50 lab=load_fast}
C {lab_pin.sym} 740 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 740 400 0 1 {name=l52 lab=vss}
T {16 x W=1 L=2: 400 nA more when fast} 830 388 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=Mload_switch
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 400 0 0 {name=l53 lab=fast_q}
C {lab_pin.sym} 1460 370 0 1 {name=l54 lab=vbp_load}
C {lab_pin.sym} 1460 430 0 1 {name=l55 lab=load_fast}
C {lab_pin.sym} 1460 400 0 1 {name=l56 lab=vss}
T {W=1 L=0.15: drain switch, its drop is small against Vds} 1550 388 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 400 0 0 {name=Mvbp_load
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2140 400 0 0 {name=l57 lab=vbp_load}
C {lab_pin.sym} 2180 370 0 1 {name=l58 lab=vdd}
C {lab_pin.sym} 2180 430 0 1 {name=l59 lab=vbp_load}
C {lab_pin.sym} 2180 400 0 1 {name=l60 lab=vdd}
T {W=4 L=2: one unit of the follower load, wide for headroom} 2270 388 0 0 0.18 0.18 {}
T {power-down switches} -60 690 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mdown_iref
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 800 0 0 {name=l61 lab=power_down}
C {lab_pin.sym} 20 770 0 1 {name=l62 lab=iref}
C {lab_pin.sym} 20 830 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l64 lab=vss}
T {W=0.42 L=1: empties iref and the mirror gates} 110 788 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=Mdown_vbn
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 800 0 0 {name=l65 lab=power_down}
C {lab_pin.sym} 740 770 0 1 {name=l66 lab=vbn}
C {lab_pin.sym} 740 830 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 740 800 0 1 {name=l68 lab=vss}
T {W=0.42 L=1: vbn to vss} 830 788 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 800 0 0 {name=Mdown_vbnc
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 800 0 0 {name=l69 lab=power_down}
C {lab_pin.sym} 1460 770 0 1 {name=l70 lab=vbnc}
C {lab_pin.sym} 1460 830 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1460 800 0 1 {name=l72 lab=vss}
T {W=0.42 L=1: vbnc to vss} 1550 788 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=Mup_vbp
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -20 1100 0 0 {name=l73 lab=power_down_n}
C {lab_pin.sym} 20 1130 0 1 {name=l74 lab=vbp}
C {lab_pin.sym} 20 1070 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l76 lab=vdd}
T {W=0.42 L=1: vbp to vdd} 110 1088 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=Mup_vbpc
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 700 1100 0 0 {name=l77 lab=power_down_n}
C {lab_pin.sym} 740 1130 0 1 {name=l78 lab=vbpc}
C {lab_pin.sym} 740 1070 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 740 1100 0 1 {name=l80 lab=vdd}
T {W=0.42 L=1: vbpc to vdd} 830 1088 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1100 0 0 {name=Mup_vbp_load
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 1100 0 0 {name=l81 lab=power_down_n}
C {lab_pin.sym} 1460 1130 0 1 {name=l82 lab=vbp_load}
C {lab_pin.sym} 1460 1070 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 1460 1100 0 1 {name=l84 lab=vdd}
T {W=0.42 L=1: vbp_load to vdd} 1550 1088 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 1100 0 0 {name=Mpower_down_inverter_p
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2140 1100 0 0 {name=l85 lab=power_down}
C {lab_pin.sym} 2180 1130 0 1 {name=l86 lab=power_down_n}
C {lab_pin.sym} 2180 1070 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2180 1100 0 1 {name=l88 lab=vdd}
T {W=0.84 L=0.15: local inverter} 2270 1088 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 800 0 0 {name=Mpower_down_inverter_n
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2140 800 0 0 {name=l89 lab=power_down}
C {lab_pin.sym} 2180 770 0 1 {name=l90 lab=power_down_n}
C {lab_pin.sym} 2180 830 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2180 800 0 1 {name=l92 lab=vss}
T {W=0.42 L=0.15: local inverter} 2270 788 0 0 0.18 0.18 {}
