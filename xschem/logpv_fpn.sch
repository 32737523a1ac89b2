v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=x}
C {ipin.sym} -300 -370 0 0 {name=p2 lab=vcm}
C {opin.sym} -300 -340 0 0 {name=p3 lab=out}
C {ipin.sym} -300 -310 0 0 {name=p4 lab=phi2}
C {iopin.sym} -300 -160 0 0 {name=p9 lab=vdd}
C {iopin.sym} -300 -130 0 0 {name=p10 lab=vss}
T {feedback capacitor} -60 -510 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=Cf[3:0] model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 1 {name=l10 lab=x}
C {lab_pin.sym} 0 -220 0 1 {name=l11 lab=f}
T {four units of C_dark's 7.3 um MIM: gain 9/4 x 1/2 = 1.125} 110 -262 0 0 0.18 0.18 {}
T {switches} -60 -110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=Mzero_n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=zero}
C {lab_pin.sym} 20 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=x}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=vss}
T {W=2 L=0.15: lvt to conduct at mid-rail at 1.62 V, small for injection} 110 -12 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=Mzero_p
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 700 0 0 0 {name=l16 lab=phi2_n}
C {lab_pin.sym} 740 -30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 740 30 0 1 {name=l18 lab=out}
C {lab_pin.sym} 740 0 0 1 {name=l19 lab=vdd}
T {W=2 L=0.35: lvt minimum length, pairs with Mzero_n} 830 -12 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=Mpark_n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1420 0 0 0 {name=l20 lab=park}
C {lab_pin.sym} 1460 -30 0 1 {name=l21 lab=vcm}
C {lab_pin.sym} 1460 30 0 1 {name=l22 lab=f}
C {lab_pin.sym} 1460 0 0 1 {name=l23 lab=vss}
T {W=2 L=0.15: lvt for mid-rail, pole with Cf far above the loop} 1550 -12 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2160 0 0 0 {name=Mpark_p
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2140 0 0 0 {name=l24 lab=park_n}
C {lab_pin.sym} 2180 -30 0 1 {name=l25 lab=f}
C {lab_pin.sym} 2180 30 0 1 {name=l26 lab=vcm}
C {lab_pin.sym} 2180 0 0 1 {name=l27 lab=vdd}
T {W=2 L=0.35: pairs with Mpark_n} 2270 -12 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=Mfeedback_n
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} -20 150 0 0 {name=l28 lab=feedback}
C {lab_pin.sym} 20 120 0 1 {name=l29 lab=out}
C {lab_pin.sym} 20 180 0 1 {name=l30 lab=f}
C {lab_pin.sym} 20 150 0 1 {name=l31 lab=vss}
T {W=2 L=0.15: lvt for mid-rail, pole with Cf far above the loop} 110 138 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 150 0 0 {name=Mfeedback_p
W=2
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 700 150 0 0 {name=l32 lab=feedback_n}
C {lab_pin.sym} 740 120 0 1 {name=l33 lab=f}
C {lab_pin.sym} 740 180 0 1 {name=l34 lab=out}
C {lab_pin.sym} 740 150 0 1 {name=l35 lab=vdd}
T {W=2 L=0.35: pairs with Mfeedback_n} 830 138 0 0 0.18 0.18 {}
T {non-overlap from phi2} -60 290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=Minvert_p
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
C {lab_pin.sym} -20 400 0 0 {name=l36 lab=phi2}
C {lab_pin.sym} 20 370 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l38 lab=phi2_n}
C {lab_pin.sym} 20 400 0 1 {name=l39 lab=vdd}
T {W=0.84 L=0.15: twice the n width} 110 388 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=Minvert_n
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
C {lab_pin.sym} 700 400 0 0 {name=l40 lab=phi2}
C {lab_pin.sym} 740 370 0 1 {name=l41 lab=phi2_n}
C {lab_pin.sym} 740 430 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 740 400 0 1 {name=l43 lab=vss}
T {W=0.42 L=0.15: minimum, light load} 830 388 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 400 0 0 {name=Mbuffer_p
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
C {lab_pin.sym} 1420 400 0 0 {name=l44 lab=phi2_n}
C {lab_pin.sym} 1460 370 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1460 430 0 1 {name=l46 lab=zero}
C {lab_pin.sym} 1460 400 0 1 {name=l47 lab=vdd}
T {W=0.84 L=0.15: twice the n width} 1550 388 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 400 0 0 {name=Mbuffer_n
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
C {lab_pin.sym} 2140 400 0 0 {name=l48 lab=phi2_n}
C {lab_pin.sym} 2180 370 0 1 {name=l49 lab=zero}
C {lab_pin.sym} 2180 430 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 2180 400 0 1 {name=l51 lab=vss}
T {W=0.42 L=0.15: minimum, light load} 2270 388 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=Mdelay_p
W=0.84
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
C {lab_pin.sym} -20 550 0 0 {name=l52 lab=zero}
C {lab_pin.sym} 20 520 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 580 0 1 {name=l54 lab=zero_n}
C {lab_pin.sym} 20 550 0 1 {name=l55 lab=vdd}
T {W=0.84 L=1: long, delays park past the auto-zero switch} 110 538 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 550 0 0 {name=Mdelay_n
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
C {lab_pin.sym} 700 550 0 0 {name=l56 lab=zero}
C {lab_pin.sym} 740 520 0 1 {name=l57 lab=zero_n}
C {lab_pin.sym} 740 580 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 740 550 0 1 {name=l59 lab=vss}
T {W=0.42 L=1: long, delays park past the auto-zero switch} 830 538 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=Mpark_nor_p1
W=1.68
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
C {lab_pin.sym} -20 700 0 0 {name=l60 lab=zero_n}
C {lab_pin.sym} 20 670 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 20 730 0 1 {name=l62 lab=park_stack}
C {lab_pin.sym} 20 700 0 1 {name=l63 lab=vdd}
T {W=1.68 L=0.15: two in series} 110 688 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 700 0 0 {name=Mpark_nor_p2
W=1.68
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
C {lab_pin.sym} 700 700 0 0 {name=l64 lab=feedback}
C {lab_pin.sym} 740 670 0 1 {name=l65 lab=park_stack}
C {lab_pin.sym} 740 730 0 1 {name=l66 lab=park_nor}
C {lab_pin.sym} 740 700 0 1 {name=l67 lab=vdd}
T {W=1.68 L=0.15: two in series} 830 688 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 700 0 0 {name=Mpark_nor_n1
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
C {lab_pin.sym} 1420 700 0 0 {name=l68 lab=zero_n}
C {lab_pin.sym} 1460 670 0 1 {name=l69 lab=park_nor}
C {lab_pin.sym} 1460 730 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1460 700 0 1 {name=l71 lab=vss}
T {W=0.42 L=0.15: minimum, light load} 1550 688 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 700 0 0 {name=Mpark_nor_n2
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
C {lab_pin.sym} 2140 700 0 0 {name=l72 lab=feedback}
C {lab_pin.sym} 2180 670 0 1 {name=l73 lab=park_nor}
C {lab_pin.sym} 2180 730 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 2180 700 0 1 {name=l75 lab=vss}
T {W=0.42 L=0.15: minimum, light load} 2270 688 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 850 0 0 {name=Mpark_invert_p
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
C {lab_pin.sym} -20 850 0 0 {name=l76 lab=park_nor}
C {lab_pin.sym} 20 820 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 20 880 0 1 {name=l78 lab=park_n}
C {lab_pin.sym} 20 850 0 1 {name=l79 lab=vdd}
T {W=0.84 L=0.15: twice the n width} 110 838 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 850 0 0 {name=Mpark_invert_n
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
C {lab_pin.sym} 700 850 0 0 {name=l80 lab=park_nor}
C {lab_pin.sym} 740 820 0 1 {name=l81 lab=park_n}
C {lab_pin.sym} 740 880 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 740 850 0 1 {name=l83 lab=vss}
T {W=0.42 L=0.15: minimum, light load} 830 838 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 850 0 0 {name=Mpark_buffer_p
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
C {lab_pin.sym} 1420 850 0 0 {name=l84 lab=park_n}
C {lab_pin.sym} 1460 820 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1460 880 0 1 {name=l86 lab=park}
C {lab_pin.sym} 1460 850 0 1 {name=l87 lab=vdd}
T {W=0.84 L=0.15: twice the n width} 1550 838 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 850 0 0 {name=Mpark_buffer_n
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
C {lab_pin.sym} 2140 850 0 0 {name=l88 lab=park_n}
C {lab_pin.sym} 2180 820 0 1 {name=l89 lab=park}
C {lab_pin.sym} 2180 880 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 2180 850 0 1 {name=l91 lab=vss}
T {W=0.42 L=0.15: minimum, light load} 2270 838 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=Mfeedback_nor_p1
W=1.68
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
C {lab_pin.sym} -20 1000 0 0 {name=l92 lab=zero}
C {lab_pin.sym} 20 970 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l94 lab=feedback_stack}
C {lab_pin.sym} 20 1000 0 1 {name=l95 lab=vdd}
T {W=1.68 L=0.15: two in series} 110 988 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1000 0 0 {name=Mfeedback_nor_p2
W=1.68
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
C {lab_pin.sym} 700 1000 0 0 {name=l96 lab=park}
C {lab_pin.sym} 740 970 0 1 {name=l97 lab=feedback_stack}
C {lab_pin.sym} 740 1030 0 1 {name=l98 lab=feedback_nor}
C {lab_pin.sym} 740 1000 0 1 {name=l99 lab=vdd}
T {W=1.68 L=0.15: two in series} 830 988 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1000 0 0 {name=Mfeedback_nor_n1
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
C {lab_pin.sym} 1420 1000 0 0 {name=l100 lab=zero}
C {lab_pin.sym} 1460 970 0 1 {name=l101 lab=feedback_nor}
C {lab_pin.sym} 1460 1030 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1460 1000 0 1 {name=l103 lab=vss}
T {W=0.42 L=0.15: minimum, light load} 1550 988 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1000 0 0 {name=Mfeedback_nor_n2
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
C {lab_pin.sym} 2140 1000 0 0 {name=l104 lab=park}
C {lab_pin.sym} 2180 970 0 1 {name=l105 lab=feedback_nor}
C {lab_pin.sym} 2180 1030 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 2180 1000 0 1 {name=l107 lab=vss}
T {W=0.42 L=0.15: minimum, light load} 2270 988 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1150 0 0 {name=Mfeedback_invert_p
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
C {lab_pin.sym} -20 1150 0 0 {name=l108 lab=feedback_nor}
C {lab_pin.sym} 20 1120 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 20 1180 0 1 {name=l110 lab=feedback_n}
C {lab_pin.sym} 20 1150 0 1 {name=l111 lab=vdd}
T {W=0.84 L=0.15: twice the n width} 110 1138 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1150 0 0 {name=Mfeedback_invert_n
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
C {lab_pin.sym} 700 1150 0 0 {name=l112 lab=feedback_nor}
C {lab_pin.sym} 740 1120 0 1 {name=l113 lab=feedback_n}
C {lab_pin.sym} 740 1180 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 740 1150 0 1 {name=l115 lab=vss}
T {W=0.42 L=0.15: minimum, light load} 830 1138 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1150 0 0 {name=Mfeedback_buffer_p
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
C {lab_pin.sym} 1420 1150 0 0 {name=l116 lab=feedback_n}
C {lab_pin.sym} 1460 1120 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1460 1180 0 1 {name=l118 lab=feedback}
C {lab_pin.sym} 1460 1150 0 1 {name=l119 lab=vdd}
T {W=0.84 L=0.15: twice the n width} 1550 1138 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 1150 0 0 {name=Mfeedback_buffer_n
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
C {lab_pin.sym} 2140 1150 0 0 {name=l120 lab=feedback_n}
C {lab_pin.sym} 2180 1120 0 1 {name=l121 lab=feedback}
C {lab_pin.sym} 2180 1180 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2180 1150 0 1 {name=l123 lab=vss}
T {W=0.42 L=0.15: minimum, light load} 2270 1138 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -250 0 0 {name=Cf_dummy[4:0] model=cap_mim_m3_1 W=7.3 L=7.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -280 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 300 -220 0 1 {name=l125 lab=vss}
T {dummy units left of and above C_f} 315 -210 0 0 0.18 0.18 {}
