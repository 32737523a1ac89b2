frame: four rows a decade apart, read by the sequencer over two 5 ms frames
.include ../spice/photodiode.spice
.include ../spice/logpv_readout.spice
.include ../spice/logpv_drive.spice
.param vdd=1.8 vcm=0.9 iref=100n fast=1

* supplies and bench inputs
vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}
vground vss 0 0
ireference vdd iref {iref}
vcommon vcm_source 0 {vcm}
rcommon vcm_source vcm 100
vrun run_source 0 {vdd}
rrun run_source run 1k
vspeed fast_source 0 {fast * vdd}
rspeed fast_source fast 1k

* sequencer through kit inverters
xdrive vdrv vss run fast sel0 sel1 sel2 sel3 rst0 rst1 rst2 rst3 park phi1 phi2 phi3 fast_q valid power_down logpv_drive_frame

* four rows, brightest first, so that the 10 pA row waits unselected while the others are read
xpark vss col park park_n vss vdd vss logpv_pixel
xpark_driver park vss vss vdd vdd park_n sky130_fd_sc_hd__inv_1
xrow0 pd0 col sel0 sel_n0 rst0 vdd vss logpv_pixel
xrow1 pd1 col sel1 sel_n1 rst1 vdd vss logpv_pixel
xrow2 pd2 col sel2 sel_n2 rst2 vdd vss logpv_pixel
xrow3 pd3 col sel3 sel_n3 rst3 vdd vss logpv_pixel
xdriver0 sel0 vss vss vdd vdd sel_n0 sky130_fd_sc_hd__inv_1
xdriver1 sel1 vss vss vdd vdd sel_n1 sky130_fd_sc_hd__inv_1
xdriver2 sel2 vss vss vdd vdd sel_n2 sky130_fd_sc_hd__inv_1
xdriver3 sel3 vss vss vdd vdd sel_n3 sky130_fd_sc_hd__inv_1
xdiode0 pd0 vss photodiode iph=10n
xdiode1 pd1 vss photodiode iph=1n
xdiode2 pd2 vss photodiode iph=100p
xdiode3 pd3 vss photodiode iph=10p
ccol col vss 1p
xreadout col out vcm iref fast_q power_down phi1 phi2 phi3 vdd vss logpv_readout
cout out vss 2p

* breakpoints every 10 ns through the park and first read of the second fast frame, for the model's phase test
vsample sample vss pulse(0 1 5.0005m 1n 1n 4n 10n 800)
rsample sample vss 1meg

* the second frame starts 5 ms after the first, and its four reads end within 0.2 ms
.csparam half={vdd / 2}
.tran 100n 5.25m 0 1u

.control
set num_threads=1
save v(out) v(valid) v(park) v(pd3) v(phi2) v(phi3)
run
wrdata frame_wave.dat v(out) v(phi2) v(phi3)

* reads of the second frame: valid rises 5 to 8, sampled one cycle after the rise and one before the fall.
* hold_mv is the largest rise and fall of out from its first sample through the window.
let read = 1
while read <= 4
  let rise = read + 4
  meas tran valid_up when v(valid)=$&half rise=$&rise
  let early = valid_up + 100n
  meas tran out_early find v(out) at=$&early
  let current = 1e-8 / 10 ^ (read - 1)
  echo read_{$&read}_current = $&current
  echo read_{$&read}_out = $&out_early
  if read < 4
    meas tran valid_down when v(valid)=$&half fall=$&rise
    let late = valid_down - 100n
    meas tran out_late find v(out) at=$&late
    meas tran out_high max v(out) from=$&early to=$&late
    meas tran out_low min v(out) from=$&early to=$&late
    let end_mv = (out_late - out_early) * 1000
    let rise_mv = (out_high - out_early) * 1000
    let fall_mv = (out_low - out_early) * 1000
    echo hold_{$&read}_end_mv = $&end_mv
    echo hold_mv = $&rise_mv
    echo hold_mv = $&fall_mv
  end
  let read = read + 1
end

* drift of the unselected 10 pA row while the three brighter rows are read
meas tran frame_start when v(park)=$&half rise=3
meas tran bright_done when v(valid)=$&half rise=7
meas tran pd_start find v(pd3) at=frame_start
meas tran pd_done find v(pd3) at=bright_done
let drift_mv = (pd_done - pd_start) * 1000
print drift_mv
rusage time
.endc
.end
