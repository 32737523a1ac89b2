v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -300 0 0 {name=p6 lab=pd}
C {iopin.sym} -700 -260 0 0 {name=p7 lab=col}
C {ipin.sym} -700 -220 0 0 {name=p8 lab=sel}
C {ipin.sym} -700 -180 0 0 {name=p9 lab=sel_n}
C {ipin.sym} -700 -140 0 0 {name=p10 lab=rst}
C {iopin.sym} -700 -100 0 0 {name=p11 lab=vdd}
C {iopin.sym} -700 -60 0 0 {name=p12 lab=vss}
T {follower and drain switch} -150 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=Mfollower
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
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=p15 lab=pd}
C {lab_pin.sym} 20 -230 0 1 {name=p16 lab=s}
C {lab_pin.sym} 20 -170 0 1 {name=p17 lab=drain}
C {lab_pin.sym} 20 -200 0 1 {name=p18 lab=s}
T {minimum width, its gate charge kicks pd at selection. L 0.5 keeps
the dark level high enough at ff 70 C for the follower to stay saturated} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdrain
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
spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p21 lab=sel}
C {lab_pin.sym} 20 -30 0 1 {name=p22 lab=drain}
C {lab_pin.sym} 20 30 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p24 lab=vss}
T {L 1, so that its off current holds s through a 5 ms frame at 70 C} 40 40 0 0 0.2 0.2 {}
T {the drain opens with sel so that s keeps its level between reads
instead of draining, which cuts the selection kick on pd} -150 90 0 0 0.2 0.2 {}
T {select pair} 450 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=Mselect_n
W=3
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
spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=p29 lab=sel}
C {lab_pin.sym} 620 -230 0 1 {name=p30 lab=col}
C {lab_pin.sym} 620 -170 0 1 {name=p31 lab=s}
C {lab_pin.sym} 620 -200 0 1 {name=p32 lab=vss}
T {dark level drop near 3 mV at 1.5 uA, ss 1.62 V 0 C} 640 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=Mselect_p
W=5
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
spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=p35 lab=sel_n}
C {lab_pin.sym} 620 -30 0 1 {name=p36 lab=col}
C {lab_pin.sym} 620 30 0 1 {name=p37 lab=s}
C {lab_pin.sym} 620 0 0 1 {name=p38 lab=vdd}
T {lvt and wide, a standard pfet cannot pass
the 0.96 to 1.13 V signal range at ss 1.62 V 0 C} 640 40 0 0 0.2 0.2 {}
T {own n-well on vdd} 450 110 0 0 0.2 0.2 {}
T {reset and pd load} -150 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 350 0 0 {name=Mreset
W=0.42
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X}
C {lab_pin.sym} -20 350 0 0 {name=p43 lab=rst}
C {lab_pin.sym} 20 320 0 1 {name=p44 lab=pd}
C {lab_pin.sym} 20 380 0 1 {name=p45 lab=vss}
C {lab_pin.sym} 20 350 0 1 {name=p46 lab=vss}
T {long, off current near 0.3 pA at ff 70 C} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 350 0 0 {name=Cpd model=cap_mim_m3_1 W=5.75 L=5.75 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 320 0 1 {name=p49 lab=pd}
C {lab_pin.sym} 450 380 0 1 {name=p50 lab=vss}
T {about 73 fF, holds the selection kick
under 6 mV at 10 pA} 465 390 0 0 0.2 0.2 {}
