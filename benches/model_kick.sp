model_kick: selection kick of a 10 pA pixel and the rise of a 10 nA pixel after its reset, one frame from the operating point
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
vspeed fast_source 0 {fast * vdd}
rspeed fast_source fast_q 1k

* column: the operating point leaves every pd at its open-circuit level
xpark col vdd vss bench_park
xdim col vdd vss bench_row slot=1 iph=10p
xbright col vdd vss bench_row slot=2 iph=10n
ccol col vss 1p
xphases phi1 phi2 phi3 vdrv vss row_phases slots=3
xreadout col out vcm iref fast_q power_down phi1 phi2 phi3 vdd vss logpv_readout
cout out vss 2p

.csparam before={tstart + trow - tclk}
.csparam phi1_end={tstart + trow + cyc_phi1 * tclk}
.csparam tphi1={cyc_phi1 * tclk}
.csparam release={tstart + 2 * trow + delay_phi3}
.tran 100n {tstart + 2 * trow + delay_phi3 + 1.2u} 0 2u

.control
set num_threads=1
save v(xdim.pd) v(xbright.pd)
run

* the dim row's kick at the end of its signal read
meas tran pd_before find v(xdim.pd) at=$&before
meas tran pd_read find v(xdim.pd) at=$&phi1_end
echo tphi1_s = $&tphi1
echo pd_before_v = $&pd_before
echo pd_read_v = $&pd_read

* the bright row's pd charges its capacitance after the reset opens
let early = release + 200n
let late = release + 600n
meas tran rise_early find v(xbright.pd) at=$&early
meas tran rise_late find v(xbright.pd) at=$&late
echo rise_early_v = $&rise_early
echo rise_late_v = $&rise_late
echo rise_s = 400e-9
rusage time
.endc
.end
