transfer: seven rows from 10 pA to 10 nA, read on the frame after their reset
.include ../spice/photodiode.spice
.include ../spice/logpv_readout.spice
.include row_timing.spice
.param vdd=1.8 vcm=0.9 iref=100n fast=1

* supplies and bench inputs
vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}
vground vss 0 0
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
xreadout col out vcm iref fast_q phi1 phi2 phi3 vdd vss logpv_readout
cout out vss 2p

* second frame: each row has been reset and exposed for one frame
.param tread={tstart + tframe}
.tran 10n {tread + 8 * trow + tclk} 0 {trow / 20}
.meas tran read_1_out find v(out) at={tread + 2 * trow - tclk / 2}
.meas tran read_2_out find v(out) at={tread + 3 * trow - tclk / 2}
.meas tran read_3_out find v(out) at={tread + 4 * trow - tclk / 2}
.meas tran read_4_out find v(out) at={tread + 5 * trow - tclk / 2}
.meas tran read_5_out find v(out) at={tread + 6 * trow - tclk / 2}
.meas tran read_6_out find v(out) at={tread + 7 * trow - tclk / 2}
.meas tran read_7_out find v(out) at={tread + 8 * trow - tclk / 2}

* selection kick of the 10 pA row
.meas tran pd_before find v(xrow1.pd) at={tread + trow - tclk}
.meas tran pd_after find v(xrow1.pd) at={tread + trow + cyc_phi1 * tclk}
.meas tran kick_mv param='(pd_after - pd_before) * 1000'

.control
set num_threads=1
save v(out) v(xrow1.pd)
run
echo "read_1_current = 1e-11"
echo "read_2_current = 3.1623e-11"
echo "read_3_current = 1e-10"
echo "read_4_current = 3.1623e-10"
echo "read_5_current = 1e-9"
echo "read_6_current = 3.1623e-9"
echo "read_7_current = 1e-8"
.endc
.end
