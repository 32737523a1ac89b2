v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -340 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=vbn}
C {ipin.sym} -300 -280 0 0 {name=p5 lab=vbp}
C {ipin.sym} -300 -250 0 0 {name=p6 lab=vbpc}
C {ipin.sym} -300 -220 0 0 {name=p7 lab=vbnc}
C {ipin.sym} -300 -190 0 0 {name=p10 lab=power_down}
C {iopin.sym} -300 -160 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 -130 0 0 {name=p9 lab=vss}
T {input pair and tail} -60 -510 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=Minp
W=10
L=0.5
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
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 20 -430 0 1 {name=l2 lab=foldp}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {W=10 L=0.5: weak inversion, about 55 uS at 2.5 uA} 110 -412 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=Minn
W=10
L=0.5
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
C {lab_pin.sym} 700 -400 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 740 -430 0 1 {name=l6 lab=foldn}
C {lab_pin.sym} 740 -370 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 740 -400 0 1 {name=l8 lab=vss}
T {W=10 L=0.5: matched to Minp} 830 -412 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -400 0 0 {name=Mtail[24:0]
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
C {lab_pin.sym} 1420 -400 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 1460 -430 0 1 {name=l10 lab=tail}
C {lab_pin.sym} 1460 -370 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1460 -400 0 1 {name=l12 lab=vss}
T {25 x W=1 L=2: units of the vbn diode, 0.6 or 5 uA} 1550 -412 0 0 0.18 0.18 {}
T {fold sources and cascodes} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Msourcep[26:0]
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
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 20 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l15 lab=foldp}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vdd}
T {27 x W=1 L=2: vbp units, 5.4 uA covers the whole tail} 110 -12 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=Msourcen[26:0]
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
C {lab_pin.sym} 700 0 0 0 {name=l17 lab=vbp}
C {lab_pin.sym} 740 -30 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 740 30 0 1 {name=l19 lab=foldn}
C {lab_pin.sym} 740 0 0 1 {name=l20 lab=vdd}
T {27 x W=1 L=2: matched to Msourcep} 830 -12 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=Mcascodep
W=20
L=0.5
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
C {lab_pin.sym} 1420 0 0 0 {name=l21 lab=vbpc}
C {lab_pin.sym} 1460 -30 0 1 {name=l22 lab=foldp}
C {lab_pin.sym} 1460 30 0 1 {name=l23 lab=mirror}
C {lab_pin.sym} 1460 0 0 1 {name=l24 lab=vdd}
T {W=20 L=0.5: short, keeps the fold-node pole far out} 1550 -12 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=Mcascoden
W=20
L=0.5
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
C {lab_pin.sym} 2140 0 0 0 {name=l25 lab=vbpc}
C {lab_pin.sym} 2180 -30 0 1 {name=l26 lab=foldn}
C {lab_pin.sym} 2180 30 0 1 {name=l27 lab=out}
C {lab_pin.sym} 2180 0 0 1 {name=l28 lab=vdd}
T {W=20 L=0.5: matched to Mcascodep} 2270 -12 0 0 0.18 0.18 {}
T {wide-swing mirror} -60 290 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mstackp
W=20
L=0.5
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
C {lab_pin.sym} -20 400 0 0 {name=l29 lab=vbnc}
C {lab_pin.sym} 20 370 0 1 {name=l30 lab=mirror}
C {lab_pin.sym} 20 430 0 1 {name=l31 lab=lowp}
C {lab_pin.sym} 20 400 0 1 {name=l32 lab=vss}
T {W=20 L=0.5: wide, so vbnc leaves about 0.1 V on Mmirrorp} 110 388 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=Mstackn
W=20
L=0.5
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
C {lab_pin.sym} 700 400 0 0 {name=l33 lab=vbnc}
C {lab_pin.sym} 740 370 0 1 {name=l34 lab=out}
C {lab_pin.sym} 740 430 0 1 {name=l35 lab=lown}
C {lab_pin.sym} 740 400 0 1 {name=l36 lab=vss}
T {W=20 L=0.5: matched to Mstackp} 830 388 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 400 0 0 {name=Mmirrorp
W=8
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
C {lab_pin.sym} 1420 400 0 0 {name=l37 lab=mirror}
C {lab_pin.sym} 1460 370 0 1 {name=l38 lab=lowp}
C {lab_pin.sym} 1460 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1460 400 0 1 {name=l40 lab=vss}
T {W=8 L=2: long for output resistance} 1550 388 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 400 0 0 {name=Mmirrorn
W=8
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
C {lab_pin.sym} 2140 400 0 0 {name=l41 lab=mirror}
C {lab_pin.sym} 2180 370 0 1 {name=l42 lab=lown}
C {lab_pin.sym} 2180 430 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2180 400 0 1 {name=l44 lab=vss}
T {W=8 L=2: matched to Mmirrorp} 2270 388 0 0 0.18 0.18 {}
T {power-down pull-downs} -60 690 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=Mdown_out
W=0.42
L=0.5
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
C {lab_pin.sym} -20 800 0 0 {name=l45 lab=power_down}
C {lab_pin.sym} 20 770 0 1 {name=l46 lab=out}
C {lab_pin.sym} 20 830 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l48 lab=vss}
T {W=0.42 L=0.5: holds out at vss, off in operation} 110 788 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=Mdown_mirror
W=0.42
L=0.5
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
C {lab_pin.sym} 700 800 0 0 {name=l49 lab=power_down}
C {lab_pin.sym} 740 770 0 1 {name=l50 lab=mirror}
C {lab_pin.sym} 740 830 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 740 800 0 1 {name=l52 lab=vss}
T {W=0.42 L=0.5: holds the mirror gates at vss} 830 788 0 0 0.18 0.18 {}
