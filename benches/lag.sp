lag: 10 nA for a frame, then 10 pA; first read after one reset against the settled read
.include ../spice/photodiode.spice
.include ../spice/logpv_readout.spice
.include row_timing.spice

* output steps of a few mV per decade need a tighter tolerance than the default
.options reltol=1e-4
.param vdd=1.8 vcm=0.9 iref=100n fast=0

* supplies and bench inputs
vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}
vground vss 0 0
rpower_down power_down vss 1k
ireference vdd iref {iref}
vcommon vcm_source 0 {vcm}
rcommon vcm_source vcm 100
vspeed fast_source 0 {fast * vdd}
rspeed fast_source fast_q 1k

* column, the row lit at 10 nA until its first frame is read
xpark col vdd vss bench_park
xrow col vdd vss bench_row_step slot=1 iph=10p extra=9.99n tstep={tstart + 2 * trow}
ccol col vss 1p
xphases phi1 phi2 phi3 vdrv vss row_phases slots=2
xreadout col out vcm iref fast_q power_down phi1 phi2 phi3 vdd vss logpv_readout
cout out vss 2p

.csparam first_read={tstart + tframe + 2 * trow - tclk / 2}
.csparam settled_read={tstart + 3 * tframe + 2 * trow - tclk / 2}
.tran 100n {tstart + 3 * tframe + 2 * trow + tclk} 0 2u

.control
set num_threads=1
save v(out)
run
meas tran first_out find v(out) at=$&first_read
meas tran settled_out find v(out) at=$&settled_read
let error_mv = abs(first_out - settled_out) * 1000
print error_mv
rusage time
.endc
.end
