speed_change: a fast read of a 10 nA row held in evaluation while fast_q falls to slow mode, as at a frame boundary
.include ../spice/photodiode.spice
.include ../spice/logpv_readout.spice
.include row_timing.spice

.options reltol=1e-4
.param vdd=1.8 vcm=0.9 iref=100n fast=1

* supplies and bench inputs
vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}
vground vss 0 0
rpower_down power_down vss 1k
ireference vdd iref {iref}
vcommon vcm_source 0 {vcm}
rcommon vcm_source vcm 100

* fast_q falls 3 us after the row's evaluation starts, with a kit-like 1 ns edge through 1 kohm
.param tchange={tstart + trow + delay_phi3 + 3u}
vspeed fast_source 0 pwl(0 {vdd} {tchange} {vdd} {tchange + 1n} 0)
rspeed fast_source fast_q 1k

* column
xpark col vdd vss bench_park
xrow col vdd vss bench_row slot=1 iph=10n
ccol col vss 1p
xphases phi1 phi2 phi3 vdrv vss row_phases slots=2 hold=1
xreadout col out vcm iref fast_q power_down phi1 phi2 phi3 vdd vss logpv_readout
cout out vss 2p

.csparam tchange={tchange}
.csparam tstop={tchange + 60u}
.tran 5n {tchange + 60u} 0 100n

.control
set num_threads=1
save v(out)
run
let before = tchange - 10n
meas tran out_before find v(out) at=$&before
meas tran out_high max v(out) from=$&tchange to=$&tstop
meas tran out_low min v(out) from=$&tchange to=$&tstop
let late = tstop - 10n
meas tran out_end find v(out) at=$&late
let rise_mv = (out_high - out_before) * 1000
let fall_mv = (out_low - out_before) * 1000
let end_mv = (out_end - out_before) * 1000
print rise_mv fall_mv end_mv
rusage time
.endc
.end
