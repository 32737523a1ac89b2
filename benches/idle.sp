idle: first read of a 10 pA row after a long idle, against the read one frame later
.include ../spice/photodiode.spice
.include ../spice/logpv_readout.spice
.include row_timing.spice

* output steps of a few mV per decade need a tighter tolerance than the default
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
vspeed fast_source 0 {fast * vdd}
rspeed fast_source fast_q 1k

* the operating point is the end of a long idle: col, s and x sit where leakage leaves them
xpark col vdd vss bench_park
xrow col vdd vss bench_row slot=1 iph=10p
ccol col vss 1p
xphases phi1 phi2 phi3 vdrv vss row_phases slots=2
xreadout col out vcm iref fast_q power_down phi1 phi2 phi3 vdd vss logpv_readout
cout out vss 2p

.csparam first_read={tstart + 2 * trow - tclk / 2}
.csparam second_read={tstart + tframe + 2 * trow - tclk / 2}
.csparam col_before={tstart - tclk}
.tran 100n {tstart + tframe + 2 * trow + tclk} 0 2u

.control
set num_threads=1
save v(out) v(col)
run
meas tran idle_col find v(col) at=$&col_before
meas tran first_out find v(out) at=$&first_read
meas tran second_out find v(out) at=$&second_read
let error_mv = abs(first_out - second_out) * 1000
print error_mv
rusage time
.endc
.end
