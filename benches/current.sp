current: supply current of the column in steady reading, fast then slow mode
.include ../spice/photodiode.spice
.include ../spice/logpv_readout.spice
.include row_timing.spice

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
.param vdd=1.8 vcm=0.9 iref=100n fast=1

* column, three rows at 1 nA read back to back
xpark col vdd vss bench_park
xrow1 col vdd vss bench_row slot=1 iph=1n
xrow2 col vdd vss bench_row slot=2 iph=1n
xrow3 col vdd vss bench_row slot=3 iph=1n
ccol col vss 1p
xphases phi1 phi2 phi3 vdrv vss row_phases slots=4
xreadout col out vcm iref fast_q power_down phi1 phi2 phi3 vdd vss logpv_readout
cout out vss 2p

* one whole row period of the third row
.csparam tfrom={tstart + 3 * trow}
.csparam tto={tstart + 4 * trow}
.csparam tmax={trow / 50}

.control
set num_threads=1
save i(vsupply)
tran 10n $&tto 0 $&tmax
meas tran fast_supply avg i(vsupply) from=$&tfrom to=$&tto
let fast_ua = -fast_supply * 1e6
print fast_ua
alterparam fast=0
reset
tran 10n $&tto 0 $&tmax
meas tran slow_supply avg i(vsupply) from=$&tfrom to=$&tto
let slow_ua = -slow_supply * 1e6
print slow_ua
rusage time
.endc
.end
