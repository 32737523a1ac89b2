* row timing of the sequencer, in 10 MHz cycles, for benches that drive the column from sources
.param tclk=100n tedge=1n
.param cyc_phi1={fast > 0.5 ? 15 : 150}
.param cyc_gap1={fast > 0.5 ? 1 : 5}
.param cyc_phi2={fast > 0.5 ? 10 : 100}
.param cyc_gap2={fast > 0.5 ? 1 : 5}
.param cyc_phi3={fast > 0.5 ? 11 : 115}
.param cyc_gap3={fast > 0.5 ? 1 : 5}
.param cyc_valid={fast > 0.5 ? 11 : 110}
.param trow={(cyc_phi1 + cyc_gap1 + cyc_phi2 + cyc_gap2 + cyc_phi3 + cyc_gap3) * tclk}
.param delay_phi2={(cyc_phi1 + cyc_gap1) * tclk}
.param delay_phi3={(cyc_phi1 + cyc_gap1 + cyc_phi2 + cyc_gap2) * tclk}
.param delay_valid={delay_phi3 + cyc_valid * tclk}

* frame: a whole number of rows, at least 5 ms, so that every frame lines up with the phase sources
.param tframe={ceil(5m / trow) * trow}

* slot 0 parks col with the dummy row, slots 1 to N read the rows
.param tstart=5u

.subckt row_phases phi1 phi2 phi3 vdrv vss slots=2
vphi1 p1_source vss pulse(0 {vdd} {tstart} {tedge} {tedge} {cyc_phi1 * tclk} {trow})
vphi2 p2_source vss pulse(0 {vdd} {tstart + delay_phi2} {tedge} {tedge} {cyc_phi2 * tclk} {trow})
vphi3 p3_source vss pulse(0 {vdd} {tstart + delay_phi3} {tedge} {tedge} {cyc_phi3 * tclk} {trow})
vread read_source vss pulse(0 {vdd} {tstart - tclk} {tedge} {tedge} {slots * trow + tclk / 2} {tframe})
vidle idle_source vss pulse({vdd} 0 {tstart - tclk} {tedge} {tedge} {slots * trow + tclk / 2} {tframe})
rphi1 p1_source p1 1k
rphi2 p2_source p2 1k
rphi3 p3_source p3 1k
rread read_source read 1k
ridle idle_source idle 1k

* phases run only while rows are read, and phi3 stays high between frames
xphi1 p1 read vss vss vdrv vdrv phi1 sky130_fd_sc_hd__and2_1
xphi2 p2 read vss vss vdrv vdrv phi2 sky130_fd_sc_hd__and2_1
xphi3 p3 idle vss vss vdrv vdrv phi3 sky130_fd_sc_hd__or2_1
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
