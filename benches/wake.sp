wake: first reads of a 10 pA and a 10 nA row after power-down, against the same reads one frame later
.include ../spice/photodiode.spice
.include ../spice/logpv_readout.spice
.include row_timing.spice

* output steps of a few mV per decade need a tighter tolerance than the default
.options reltol=1e-4
.param vdd=1.8 vcm=0.9 iref=100n fast=1

* power-down ends at trelease, where the first frame starts with the wake-up wait of wake
* seconds, and the second frame is due one frame period later
.param wake=50u
.param trelease=10u
.param tpark={wake + trelease}
.param tnext={trelease + 50000 * tclk}
.param tframes={tnext - tpark}
.param trow1={tpark + (2 * cyc_gap1 + cyc_phi2) * tclk}
.param trow2={trow1 + trow}

* supplies and bench inputs; iref is gated off with power-down
vsupply vdd 0 {vdd}
vdrive vdrv 0 {vdd}
vground vss 0 0
ireference vdd iref pwl(0 0 {trelease} 0 {trelease + tedge} {iref})
vcommon vcm_source 0 {vcm}
rcommon vcm_source vcm 100
vspeed fast_source 0 {fast * vdd}
rspeed fast_source fast_q 1k
vdown down_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease + tedge} 0)
rdown down_source power_down 1k

* phases as the sequencer drives them: phi2 high through power-down and the wake-up wait, then
* each frame's lead gap, park step with phi2, gap and two rows, and phi3 high up to the next frame.
* Each pulse repeats after tframes for the second frame, and series sources add.
vphi1_1 phi1_1 vss pulse(0 {vdd} {trow1} {tedge} {tedge} {cyc_phi1 * tclk} {tframes})
vphi1_2 phi1_source phi1_1 pulse(0 {vdd} {trow2} {tedge} {tedge} {cyc_phi1 * tclk} {tframes})
vphi2_wait phi2_wait vss pwl(0 {vdd} {tpark} {vdd} {tpark + tedge} 0)
vphi2_park phi2_park phi2_wait pulse(0 {vdd} {tpark + cyc_gap1 * tclk} {tedge} {tedge} {cyc_phi2 * tclk} {tframes})
vphi2_1 phi2_1 phi2_park pulse(0 {vdd} {trow1 + delay_phi2} {tedge} {tedge} {cyc_phi2 * tclk} {tframes})
vphi2_2 phi2_source phi2_1 pulse(0 {vdd} {trow2 + delay_phi2} {tedge} {tedge} {cyc_phi2 * tclk} {tframes})
vphi3_1 phi3_1 vss pulse(0 {vdd} {trow1 + delay_phi3} {tedge} {tedge} {cyc_phi3 * tclk} {tframes})
vphi3_2 phi3_source phi3_1 pulse(0 {vdd} {trow2 + delay_phi3} {tedge} {tedge} {tnext - trow2 - delay_phi3 - tedge} {tframes})
rphi1 phi1_source phi1_in 1k
rphi2 phi2_source phi2_in 1k
rphi3 phi3_source phi3_in 1k
xphi1 phi1_in vss vss vdrv vdrv phi1 sky130_fd_sc_hd__buf_2
xphi2 phi2_in vss vss vdrv vdrv phi2 sky130_fd_sc_hd__buf_2
xphi3 phi3_in vss vss vdrv vdrv phi3 sky130_fd_sc_hd__buf_2

.subckt wake_row col vdd vss start=0 iph=10p
vsel sel_source vss pulse(0 {vdd} {start} {tedge} {tedge} {delay_phi3} {tframes})
vrst rst_source vss pulse(0 {vdd} {start + delay_phi2} {tedge} {tedge} {(cyc_phi2 + cyc_gap2) * tclk} {tframes})
rsel sel_source sel 1k
rrst rst_source rst 1k
xdriver sel vss vss vdd vdd sel_n sky130_fd_sc_hd__inv_1
xpixel pd col sel sel_n rst vdd vss logpv_pixel
xdiode pd vss photodiode iph={iph}
.ends

* park rises as power-down ends and stays high with phi2 through the wake-up wait
.subckt wake_park col vdd vss
vwait sel_wait vss pwl(0 0 {trelease} 0 {trelease + tedge} {vdd} {tpark} {vdd} {tpark + tedge} 0)
vsel sel_source sel_wait pulse(0 {vdd} {tpark + cyc_gap1 * tclk} {tedge} {tedge} {cyc_phi2 * tclk} {tframes})
rsel sel_source sel 1k
xdriver sel vss vss vdd vdd sel_n sky130_fd_sc_hd__inv_1
xpixel vss col sel sel_n vss vdd vss logpv_pixel
.ends

* the operating point is a long power-down: the pixels sit at their open-circuit voltages
xpark col vdd vss wake_park
xdim col vdd vss wake_row start={trow1} iph=10p
xbright col vdd vss wake_row start={trow2} iph=10n
ccol col vss 1p
xreadout col out vcm iref fast_q power_down phi1 phi2 phi3 vdd vss logpv_readout
cout out vss 2p

.csparam dim_first={trow1 + trow - tclk / 2}
.csparam bright_first={trow2 + trow - tclk / 2}
.csparam dim_second={trow1 + tframes + trow - tclk / 2}
.csparam bright_second={trow2 + tframes + trow - tclk / 2}
.tran 100n {trow2 + tframes + trow} 0 2u

.control
set num_threads=1
save v(out)
run
meas tran dim_out_first find v(out) at=$&dim_first
meas tran bright_out_first find v(out) at=$&bright_first
meas tran dim_out_second find v(out) at=$&dim_second
meas tran bright_out_second find v(out) at=$&bright_second
let dim_error_mv = (dim_out_first - dim_out_second) * 1000
let bright_error_mv = (bright_out_first - bright_out_second) * 1000
echo error_mv = $&dim_error_mv
echo error_mv = $&bright_error_mv
print dim_error_mv
print bright_error_mv
rusage time
.endc
.end
