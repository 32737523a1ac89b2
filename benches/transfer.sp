transfer: seven rows from 10 pA to 10 nA, read on the frame after their reset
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

* column
xpark col vdd vss bench_park
xrow1 col vdd vss bench_row slot=1 iph=10p
xrow2 col vdd vss bench_row slot=2 iph=31.623p
xrow3 col vdd vss bench_row slot=3 iph=100p
xrow4 col vdd vss bench_row slot=4 iph=316.23p
xrow5 col vdd vss bench_row slot=5 iph=1n
xrow6 col vdd vss bench_row slot=6 iph=3.1623n
xrow7 col vdd vss bench_row slot=7 iph=10n
ccol col vss 1p
xphases phi1 phi2 phi3 vdrv vss row_phases slots=8
xreadout col out vcm iref fast_q power_down phi1 phi2 phi3 vdd vss logpv_readout
cout out vss 2p

* second frame: each row has been reset and exposed for one frame
.param tread={tstart + tframe}
.csparam tread={tread}
.csparam trow={trow}
.csparam tclk={tclk}
.csparam phi1_end={tread + trow + cyc_phi1 * tclk}
.tran 100n {tread + 8 * trow + tclk} 0 2u

.control
set num_threads=1
save v(out) v(xrow1.pd)
run

* rows 1 to 7, half a decade apart from 10 pA
let row = 1
while row <= 7
  let at = tread + (row + 1) * trow - tclk / 2
  meas tran out_now find v(out) at=$&at
  let current = 1e-11 * 10 ^ ((row - 1) / 2)
  echo read_{$&row}_current = $&current
  echo read_{$&row}_out = $&out_now
  let row = row + 1
end

* selection kick of the 10 pA row
let before = tread + trow - tclk
meas tran pd_before find v(xrow1.pd) at=$&before
meas tran pd_after find v(xrow1.pd) at=$&phi1_end
let kick_mv = (pd_after - pd_before) * 1000
print kick_mv
rusage time
.endc
.end
