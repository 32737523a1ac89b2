* column reading a 10 pA row with a microcontroller's ADC input on out, shared by the adc decks.
* the deck sets csample, tsample (time the switch is closed), adc (0 keeps the switch open), last, and grid and
* tgrid_off, the step and end of the breakpoints from the switch's closing.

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

* the 10 pA row gives the highest out, so an empty capacitor takes the most charge from it.
* a 10 nA row is read next to it, after it or, with last=1, before it as the 10 pA row ends the frame.
* the last row of a frame keeps phi3 high after its evaluation, and its valid window runs into the idle.
xpark col vdd vss bench_park
xdim col vdd vss bench_row slot={1 + last} iph=10p
xbright col vdd vss bench_row slot={2 - last} iph=10n
ccol col vss 1p
xphases phi1 phi2 phi3 vdrv vss row_phases slots=3 hold={last}
xreadout col out vcm iref fast_q power_down phi1 phi2 phi3 vdd vss logpv_readout
cout out vss 2p

* valid window of the 10 pA row in the second frame, one frame after its reset; the idle is cut at 10 or 50 us
.param tvalid={tstart + tframe + (1 + last) * trow + delay_valid}
.param tclose={last > 0.5 ? tvalid + (fast > 0.5 ? 10u : 50u) : tstart + tframe + 2 * trow + delay_phi2}

* ADC input: sampling switch and capacitor, emptied to vss before the switch closes two cycles after valid rises
.param rswitch=1k tswitch=2n
.param tsample_on={tvalid + 2 * tclk}
vempty empty vss pulse(0 {adc} {tsample_on - 300n} {tswitch} {tswitch} 200n 1)
vsample sample vss pulse(0 {adc} {tsample_on} {tswitch} {tswitch} {tsample - tswitch} 1)
bsample out held i=v(sample) * v(out, held) / {rswitch}
bempty held vss i=v(empty) * v(held) / {rswitch}
chold held vss {csample}
* keeps held defined at the operating point, with the switches open
rhold held vss 1g

* breakpoints every grid seconds while the capacitor is emptied and sampled, since the frame runs at a 2 us maximum step
.param tgrid_on={tsample_on - 400n}
vgrid grid vss pulse(0 1 {tgrid_on} 1n 1n {grid / 2 - 1n} {grid} {ceil((tgrid_off - tgrid_on) / grid)})
rgrid grid vss 1meg
