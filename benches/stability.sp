Log-PV OTA loop gain, auto-zero and evaluation, slow and fast
.param vdd=1.8 vcm=0.9 iref=100n
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/logpv_bias.spice
.include ../build/netlist/logpv_fpn.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm_source 0 {vcm}
rvcm vcm_source vcm 1k
vlow low_source 0 0
vhigh high_source 0 {vdd}
vinject inject 0 dc 0 ac 1

* one bias generator a loop, fast_q through 1 kohm
ibias_az_slow vdd iref_az_slow {iref}
ibias_az_fast vdd iref_az_fast {iref}
ibias_ev_slow vdd iref_ev_slow {iref}
ibias_ev_fast vdd iref_ev_fast {iref}
rfast_az_slow low_source fast_az_slow 1k
rfast_az_fast high_source fast_az_fast 1k
rfast_ev_slow low_source fast_ev_slow 1k
rfast_ev_fast high_source fast_ev_fast 1k
xbias_az_slow iref_az_slow fast_az_slow load_az_slow vbn_az_slow vbp_az_slow vbpc_az_slow vbnc_az_slow vdd 0 logpv_bias
xbias_az_fast iref_az_fast fast_az_fast load_az_fast vbn_az_fast vbp_az_fast vbpc_az_fast vbnc_az_fast vdd 0 logpv_bias
xbias_ev_slow iref_ev_slow fast_ev_slow load_ev_slow vbn_ev_slow vbp_ev_slow vbpc_ev_slow vbnc_ev_slow vdd 0 logpv_bias
xbias_ev_fast iref_ev_fast fast_ev_fast load_ev_fast vbn_ev_fast vbp_ev_fast vbpc_ev_fast vbnc_ev_fast vdd 0 logpv_bias

* phi2 held high for auto-zero, low for evaluation
rphi_az_slow high_source phi_az_slow 1k
rphi_az_fast high_source phi_az_fast 1k
rphi_ev_slow low_source phi_ev_slow 1k
rphi_ev_fast low_source phi_ev_fast 1k

* the amplifier inside each logpv_fpn is biased off and a second logpv_ota drives out instead.
* its inverting input can then be broken out while the loop still runs through the real switches and Cf.
xfpn_az_slow x_az_slow vcm out_az_slow phi_az_slow 0 vdd vdd 0 vdd 0 logpv_fpn
xfpn_az_fast x_az_fast vcm out_az_fast phi_az_fast 0 vdd vdd 0 vdd 0 logpv_fpn
xfpn_ev_slow x_ev_slow vcm out_ev_slow phi_ev_slow 0 vdd vdd 0 vdd 0 logpv_fpn
xfpn_ev_fast x_ev_fast vcm out_ev_fast phi_ev_fast 0 vdd vdd 0 vdd 0 logpv_fpn
xamp_az_slow vcm inn_az_slow out_az_slow vbn_az_slow vbp_az_slow vbpc_az_slow vbnc_az_slow vdd 0 logpv_ota
xamp_az_fast vcm inn_az_fast out_az_fast vbn_az_fast vbp_az_fast vbpc_az_fast vbnc_az_fast vdd 0 logpv_ota
xamp_ev_slow vcm inn_ev_slow out_ev_slow vbn_ev_slow vbp_ev_slow vbpc_ev_slow vbnc_ev_slow vdd 0 logpv_ota
xamp_ev_fast vcm inn_ev_fast out_ev_fast vbn_ev_fast vbp_ev_fast vbpc_ev_fast vbnc_ev_fast vdd 0 logpv_ota

* loop break
lbreak_az_slow x_az_slow inn_az_slow 1e12
lbreak_az_fast x_az_fast inn_az_fast 1e12
lbreak_ev_slow x_ev_slow inn_ev_slow 1e12
lbreak_ev_fast x_ev_fast inn_ev_fast 1e12
cinject_az_slow inject inn_az_slow 1
cinject_az_fast inject inn_az_fast 1
cinject_ev_slow inject inn_ev_slow 1
cinject_ev_fast inject inn_ev_fast 1

* evaluation holds x only by charge, so a dc path from out sets its level
ldc_ev_slow out_ev_slow x_ev_slow 1e12
ldc_ev_fast out_ev_fast x_ev_fast 1e12

* output load
cload_az_slow out_az_slow 0 2p
cload_az_fast out_az_fast 0 2p
cload_ev_slow out_ev_slow 0 2p
cload_ev_fast out_ev_fast 0 2p

* C_dark in auto-zero, with the column line taken as ac ground
xdark_az_slow x_az_slow 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdark_az_fast x_az_fast 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* C_dark and C_sig joined by the crowbar
xdark_ev_slow x_ev_slow top_ev_slow sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsig_ev_slow top_ev_slow 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xdark_ev_fast x_ev_fast top_ev_fast sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsig_ev_fast top_ev_fast 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* the joined top plates float in the circuit and need a dc path here
ltop_ev_slow top_ev_slow 0 1e12
ltop_ev_fast top_ev_fast 0 1e12

.control
set num_threads=1
save x_az_slow x_az_fast x_ev_slow x_ev_fast inn_az_slow inn_az_fast inn_ev_slow inn_ev_fast
ac dec 40 1 1g

* loop gain seen from the broken input
let loop_az_slow = -v(x_az_slow)/v(inn_az_slow)
let loop_az_fast = -v(x_az_fast)/v(inn_az_fast)
let loop_ev_slow = -v(x_ev_slow)/v(inn_ev_slow)
let loop_ev_fast = -v(x_ev_fast)/v(inn_ev_fast)
let db_az_slow = db(loop_az_slow)
let db_az_fast = db(loop_az_fast)
let db_ev_slow = db(loop_ev_slow)
let db_ev_fast = db(loop_ev_fast)
let phase_az_slow = 180/pi*cph(loop_az_slow)
let phase_az_fast = 180/pi*cph(loop_az_fast)
let phase_ev_slow = 180/pi*cph(loop_ev_slow)
let phase_ev_fast = 180/pi*cph(loop_ev_fast)

* unity-gain crossing and its phase
meas ac unity_az_slow when db_az_slow=0 fall=1
meas ac unity_az_fast when db_az_fast=0 fall=1
meas ac unity_ev_slow when db_ev_slow=0 fall=1
meas ac unity_ev_fast when db_ev_fast=0 fall=1
meas ac cross_az_slow find phase_az_slow at=unity_az_slow
meas ac cross_az_fast find phase_az_fast at=unity_az_fast
meas ac cross_ev_slow find phase_ev_slow at=unity_ev_slow
meas ac cross_ev_fast find phase_ev_fast at=unity_ev_fast
meas ac dc_gain_slow_db find db_az_slow at=10
meas ac dc_gain_fast_db find db_az_fast at=10

let margin_az_slow = 180 + cross_az_slow
let margin_az_fast = 180 + cross_az_fast
let margin_ev_slow = 180 + cross_ev_slow
let margin_ev_fast = 180 + cross_ev_fast
echo "phase_margin_deg = $&margin_az_slow"
echo "phase_margin_deg = $&margin_az_fast"
echo "phase_margin_deg = $&margin_ev_slow"
echo "phase_margin_deg = $&margin_ev_fast"
rusage time
.endc
.end
