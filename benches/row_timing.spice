* row timing of the sequencer, in 10 MHz cycles, for benches that drive the column from sources
.param tclk=100n tedge=1n
.param cyc_phi1={fast > 0.5 ? 20 : 150}
.param cyc_gap1={fast > 0.5 ? 1 : 5}
.param cyc_phi2={fast > 0.5 ? 16 : 100}
.param cyc_gap2={fast > 0.5 ? 1 : 5}
.param cyc_phi3={fast > 0.5 ? 11 : 115}
.param cyc_gap3={fast > 0.5 ? 1 : 5}
.param cyc_valid={fast > 0.5 ? 11 : 115}
.param trow={(cyc_phi1 + cyc_gap1 + cyc_phi2 + cyc_gap2 + cyc_phi3 + cyc_gap3) * tclk}
.param delay_phi2={(cyc_phi1 + cyc_gap1) * tclk}
.param delay_phi3={(cyc_phi1 + cyc_gap1 + cyc_phi2 + cyc_gap2) * tclk}
.param delay_valid={delay_phi3 + cyc_valid * tclk}

* frame: a whole number of rows, at least 5 ms, so that every frame lines up with the phase sources
.param tframe={ceil(5m / trow) * trow}

* slot 0 parks col with the dummy row, slots 1 to N read the rows
.param tstart=5u

.subckt row_phases phi1 phi2 phi3 vdrv vss slots=2 hold=0
* one pulse a slot and a frame, so that nothing switches between frames; series sources add, since the pulses never overlap
vphi1_0 phi1_0 vss pulse(0 {0 < slots ? vdd : 0} {tstart + 0 * trow} {tedge} {tedge} {cyc_phi1 * tclk} {tframe})
vphi1_1 phi1_1 phi1_0 pulse(0 {1 < slots ? vdd : 0} {tstart + 1 * trow} {tedge} {tedge} {cyc_phi1 * tclk} {tframe})
vphi1_2 phi1_2 phi1_1 pulse(0 {2 < slots ? vdd : 0} {tstart + 2 * trow} {tedge} {tedge} {cyc_phi1 * tclk} {tframe})
vphi1_3 phi1_3 phi1_2 pulse(0 {3 < slots ? vdd : 0} {tstart + 3 * trow} {tedge} {tedge} {cyc_phi1 * tclk} {tframe})
vphi1_4 phi1_4 phi1_3 pulse(0 {4 < slots ? vdd : 0} {tstart + 4 * trow} {tedge} {tedge} {cyc_phi1 * tclk} {tframe})
vphi1_5 phi1_5 phi1_4 pulse(0 {5 < slots ? vdd : 0} {tstart + 5 * trow} {tedge} {tedge} {cyc_phi1 * tclk} {tframe})
vphi1_6 phi1_6 phi1_5 pulse(0 {6 < slots ? vdd : 0} {tstart + 6 * trow} {tedge} {tedge} {cyc_phi1 * tclk} {tframe})
vphi1_7 phi1_source phi1_6 pulse(0 {7 < slots ? vdd : 0} {tstart + 7 * trow} {tedge} {tedge} {cyc_phi1 * tclk} {tframe})

vphi2_0 phi2_0 vss pulse(0 {0 < slots ? vdd : 0} {tstart + 0 * trow + delay_phi2} {tedge} {tedge} {cyc_phi2 * tclk} {tframe})
vphi2_1 phi2_1 phi2_0 pulse(0 {1 < slots ? vdd : 0} {tstart + 1 * trow + delay_phi2} {tedge} {tedge} {cyc_phi2 * tclk} {tframe})
vphi2_2 phi2_2 phi2_1 pulse(0 {2 < slots ? vdd : 0} {tstart + 2 * trow + delay_phi2} {tedge} {tedge} {cyc_phi2 * tclk} {tframe})
vphi2_3 phi2_3 phi2_2 pulse(0 {3 < slots ? vdd : 0} {tstart + 3 * trow + delay_phi2} {tedge} {tedge} {cyc_phi2 * tclk} {tframe})
vphi2_4 phi2_4 phi2_3 pulse(0 {4 < slots ? vdd : 0} {tstart + 4 * trow + delay_phi2} {tedge} {tedge} {cyc_phi2 * tclk} {tframe})
vphi2_5 phi2_5 phi2_4 pulse(0 {5 < slots ? vdd : 0} {tstart + 5 * trow + delay_phi2} {tedge} {tedge} {cyc_phi2 * tclk} {tframe})
vphi2_6 phi2_6 phi2_5 pulse(0 {6 < slots ? vdd : 0} {tstart + 6 * trow + delay_phi2} {tedge} {tedge} {cyc_phi2 * tclk} {tframe})
vphi2_7 phi2_source phi2_6 pulse(0 {7 < slots ? vdd : 0} {tstart + 7 * trow + delay_phi2} {tedge} {tedge} {cyc_phi2 * tclk} {tframe})

vphi3_0 phi3_0 vss pulse(0 {0 < slots - hold ? vdd : 0} {tstart + 0 * trow + delay_phi3} {tedge} {tedge} {cyc_phi3 * tclk} {tframe})
vphi3_1 phi3_1 phi3_0 pulse(0 {1 < slots - hold ? vdd : 0} {tstart + 1 * trow + delay_phi3} {tedge} {tedge} {cyc_phi3 * tclk} {tframe})
vphi3_2 phi3_2 phi3_1 pulse(0 {2 < slots - hold ? vdd : 0} {tstart + 2 * trow + delay_phi3} {tedge} {tedge} {cyc_phi3 * tclk} {tframe})
vphi3_3 phi3_3 phi3_2 pulse(0 {3 < slots - hold ? vdd : 0} {tstart + 3 * trow + delay_phi3} {tedge} {tedge} {cyc_phi3 * tclk} {tframe})
vphi3_4 phi3_4 phi3_3 pulse(0 {4 < slots - hold ? vdd : 0} {tstart + 4 * trow + delay_phi3} {tedge} {tedge} {cyc_phi3 * tclk} {tframe})
vphi3_5 phi3_5 phi3_4 pulse(0 {5 < slots - hold ? vdd : 0} {tstart + 5 * trow + delay_phi3} {tedge} {tedge} {cyc_phi3 * tclk} {tframe})
vphi3_6 phi3_6 phi3_5 pulse(0 {6 < slots - hold ? vdd : 0} {tstart + 6 * trow + delay_phi3} {tedge} {tedge} {cyc_phi3 * tclk} {tframe})
vphi3_7 phi3_7 phi3_6 pulse(0 {7 < slots - hold ? vdd : 0} {tstart + 7 * trow + delay_phi3} {tedge} {tedge} {cyc_phi3 * tclk} {tframe})
* with hold, phi3 rises for the last row and stays high, as the settling bench needs
vphi3_idle phi3_source phi3_7 pulse({vdd} 0 {tstart - tclk} {tedge} {tedge} {hold > 0.5 ? (slots - 1) * trow + delay_phi3 + tclk : slots * trow + tclk / 2} {tframe})

* kit buffers give the phase lines real edges
rphi1 phi1_source phi1_in 1k
rphi2 phi2_source phi2_in 1k
rphi3 phi3_source phi3_in 1k
xphi1 phi1_in vss vss vdrv vdrv phi1 sky130_fd_sc_hd__buf_2
xphi2 phi2_in vss vss vdrv vdrv phi2 sky130_fd_sc_hd__buf_2
xphi3 phi3_in vss vss vdrv vdrv phi3 sky130_fd_sc_hd__buf_2
.ends

.subckt bench_row col vdd vss slot=1 iph=10p
vsel sel_source vss pulse(0 {vdd} {tstart + slot * trow} {tedge} {tedge} {delay_phi3} {tframe})
vrst rst_source vss pulse(0 {vdd} {tstart + slot * trow + delay_phi2} {tedge} {tedge} {(cyc_phi2 + cyc_gap2) * tclk} {tframe})
rsel sel_source sel 1k
rrst rst_source rst 1k
xdriver sel vss vss vdd vdd sel_n sky130_fd_sc_hd__inv_1
xpixel pd col sel sel_n rst vdd vss logpv_pixel
xdiode pd vss photodiode iph={iph}
.ends

.subckt bench_park col vdd vss
vsel sel_source vss pulse(0 {vdd} {tstart} {tedge} {tedge} {delay_phi3} {tframe})
rsel sel_source sel 1k
xdriver sel vss vss vdd vdd sel_n sky130_fd_sc_hd__inv_1
xpixel vss col sel sel_n vss vdd vss logpv_pixel
.ends

.subckt bench_row_step col vdd vss slot=1 iph=10p extra=9.99n tstep=1m
vsel sel_source vss pulse(0 {vdd} {tstart + slot * trow} {tedge} {tedge} {delay_phi3} {tframe})
vrst rst_source vss pulse(0 {vdd} {tstart + slot * trow + delay_phi2} {tedge} {tedge} {(cyc_phi2 + cyc_gap2) * tclk} {tframe})
rsel sel_source sel 1k
rrst rst_source rst 1k
xdriver sel vss vss vdd vdd sel_n sky130_fd_sc_hd__inv_1
xpixel pd col sel sel_n rst vdd vss logpv_pixel
xdiode pd vss photodiode iph={iph}
ilight vss pd pwl(0 {extra} {tstep} {extra} {tstep + 1u} 0)
.ends
