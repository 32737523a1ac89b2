row_order: the transfer's seven rows lit in ascending, descending and alternating order, each read against the ascending read of its photocurrent
.include ../spice/photodiode.spice
.include ../spice/logpv_readout.spice
.include row_timing.spice

.options reltol=1e-4
.param vdd=1.8 vcm=0.9 iref=100n fast=1

* photocurrent of each slot, ascending first
.param iph_1=10p iph_2=31.623p iph_3=100p iph_4=316.23p iph_5=1n iph_6=3.1623n iph_7=10n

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
xrow1 col vdd vss bench_row slot=1 iph={iph_1}
xrow2 col vdd vss bench_row slot=2 iph={iph_2}
xrow3 col vdd vss bench_row slot=3 iph={iph_3}
xrow4 col vdd vss bench_row slot=4 iph={iph_4}
xrow5 col vdd vss bench_row slot=5 iph={iph_5}
xrow6 col vdd vss bench_row slot=6 iph={iph_6}
xrow7 col vdd vss bench_row slot=7 iph={iph_7}
ccol col vss 1p
xphases phi1 phi2 phi3 vdrv vss row_phases slots=8
xreadout col out vcm iref fast_q power_down phi1 phi2 phi3 vdd vss logpv_readout
cout out vss 2p

* second frame, as the transfer bench reads it
.param tread={tstart + tframe}
.csparam tread={tread}
.csparam trow={trow}
.csparam tclk={tclk}
.csparam tstop={tread + 8 * trow + tclk}
.csparam tmax=2u

.control
set num_threads=1
save v(out)

* ascending, then descending, then alternating bright and dim; slot k holds 10 pA times 10^(power / 2)
let order = 0
while order <= 2
  if order > 0
    let slot = 1
    while slot <= 7
      let odd = slot - 2 * floor(slot / 2)
      let power = (order eq 0) * (slot - 1) + (order eq 1) * (7 - slot) + (order eq 2) * (odd * (6 - (slot - 1) / 2) + (1 - odd) * (slot - 2) / 2)
      let current = 1e-11 * 10 ^ (power / 2)
      alterparam iph_{$&slot} = $&current
      let slot = slot + 1
    end
    reset
  end
  tran 100n $&tstop 0 $&tmax
  let slot = 1
  while slot <= 7
    let at = tread + (slot + 1) * trow - tclk / 2
    meas tran out_now find v(out) at=$&at
    let odd = slot - 2 * floor(slot / 2)
    let power = (order eq 0) * (slot - 1) + (order eq 1) * (7 - slot) + (order eq 2) * (odd * (6 - (slot - 1) / 2) + (1 - odd) * (slot - 2) / 2)
    let current = 1e-11 * 10 ^ (power / 2)
    echo order_{$&order}_{$&slot}_current = $&current
    echo order_{$&order}_{$&slot}_out = $&out_now
    let slot = slot + 1
  end
  let order = order + 1
end
rusage time
.endc
.end
