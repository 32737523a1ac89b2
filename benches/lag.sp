lag: 10 nA for a frame, then 10 pA; first read after one reset against the settled read
.include ../spice/photodiode.spice
.include ../spice/logpv_readout.spice
.include row_timing.spice

* supplies and bench inputs
vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}
vground vss 0 0
ireference vdd iref {iref}
vcommon vcm_source 0 {vcm}
rcommon vcm_source vcm 100
vspeed fast_source 0 {fast * vdd}
rspeed fast_source fast_q 1k
.param vdd=1.8 vcm=0.9 iref=100n fast=0

* column, the row lit at 10 nA until its first frame is read
xpark col vdd vss bench_park
xrow col vdd vss bench_row_step slot=1 iph=10p extra=9.99n tstep={tstart + 2 * trow}
ccol col vss 1p
xphases phi1 phi2 phi3 vdrv vss row_phases slots=2
xreadout col out vcm iref fast_q phi1 phi2 phi3 vdd vss logpv_readout
cout out vss 2p

.tran 10n {tstart + 3 * tframe + 2 * trow + tclk} 0 {trow / 20}
.meas tran first_out find v(out) at={tstart + tframe + 2 * trow - tclk / 2}
.meas tran settled_out find v(out) at={tstart + 3 * tframe + 2 * trow - tclk / 2}
.meas tran error_mv param='abs(first_out - settled_out) * 1000'

.control
set num_threads=1
save v(out)
run
.endc
.end
