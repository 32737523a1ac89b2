model_readout: compensated output of a selected pixel whose pd is driven to known signal and dark levels, read at the transfer bench's instant
.include ../spice/logpv_readout.spice
.include row_timing.spice

.options reltol=1e-4
.param vdd=1.8 vcm=0.9 iref=100n fast=1
.param pd_step=0.08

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

* pd at 0 V, raised by slot times pd_step from the start of each slot to its dark read
vlevel_1 level_1 vss pulse(0 {1 * pd_step} {tstart + 1 * trow} {tedge} {tedge} {delay_phi2} {tframe})
vlevel_2 level_2 level_1 pulse(0 {2 * pd_step} {tstart + 2 * trow} {tedge} {tedge} {delay_phi2} {tframe})
vlevel_3 level_3 level_2 pulse(0 {3 * pd_step} {tstart + 3 * trow} {tedge} {tedge} {delay_phi2} {tframe})
vlevel_4 level_4 level_3 pulse(0 {4 * pd_step} {tstart + 4 * trow} {tedge} {tedge} {delay_phi2} {tframe})
vlevel_5 level_5 level_4 pulse(0 {5 * pd_step} {tstart + 5 * trow} {tedge} {tedge} {delay_phi2} {tframe})
vlevel_6 level_6 level_5 pulse(0 {6 * pd_step} {tstart + 6 * trow} {tedge} {tedge} {delay_phi2} {tframe})
vlevel_7 pd level_6 pulse(0 {7 * pd_step} {tstart + 7 * trow} {tedge} {tedge} {delay_phi2} {tframe})

* one pixel read in every slot, slot 0 standing for the park
vsel sel_source vss pulse(0 {vdd} {tstart} {tedge} {tedge} {delay_phi3} {trow})
vrst rst_source vss pulse(0 {vdd} {tstart + delay_phi2} {tedge} {tedge} {(cyc_phi2 + cyc_gap2) * tclk} {trow})
rsel sel_source sel 1k
rrst rst_source rst 1k
xdriver sel vss vss vdd vdd sel_n sky130_fd_sc_hd__inv_1
xpixel pd col sel sel_n rst vdd vss logpv_pixel
ccol col vss 1p

xphases phi1 phi2 phi3 vdrv vss row_phases slots=8
xreadout col out vcm iref fast_q power_down phi1 phi2 phi3 vdd vss logpv_readout
cout out vss 2p

.csparam trow={trow}
.csparam tclk={tclk}
.csparam tstart={tstart}
.csparam step={pd_step}
.csparam phi3_start={tstart + 7 * trow + delay_phi3}
.csparam phi3_end={tstart + 7 * trow + delay_phi3 + cyc_phi3 * tclk}
* breakpoints every 10 ns from the last evaluation on, so that the settling fit sees a small linear step's tail
vsample sample vss pulse(0 1 {tstart + 7 * trow + delay_phi3} 1n 1n 4n 10n)
rsample sample vss 1meg

* the transfer bench's steps elsewhere: the fast dark read's last settling moves by up to 1 mV with the maximum step
.tran 100n {tstart + 8 * trow} 0 2u

.control
set num_threads=1
save v(out)
run

* slot 0 reads the dark level against itself
let slot = 0
while slot <= 7
  let at = tstart + (slot + 1) * trow - tclk / 2
  let out_now = -1
  meas tran out_now find v(out) at=$&at
  let signal = slot * step
  echo read_{$&slot}_pd = $&signal
  echo read_{$&slot}_out = $&out_now
  let slot = slot + 1
end

* evaluation of the largest step, for the settling figures
echo phi3_start_s = $&phi3_start
echo phi3_end_s = $&phi3_end
wrdata evaluation.dat v(out)
rusage time
.endc
.end
