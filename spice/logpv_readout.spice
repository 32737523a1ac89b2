* column readout: sample-and-hold, FPN-compensation switches and C_f, OTA and bias generator
.subckt logpv_readout col out vcm iref fast_q power_down phi1 phi2 phi3 vdd vss
xhold col x phi1 phi2 phi3 vbp_load vdd vss logpv_sample_hold
xfpn x vcm out phi2 vdd vss logpv_fpn
xamp vcm x out vbn vbp vbpc vbnc power_down vdd vss logpv_ota
xbias iref fast_q power_down vbp_load vbn vbp vbpc vbnc vdd vss logpv_bias

* wire loads between the blocks
cwx x vss 5f
cwout out vss 5f
cwload vbp_load vss 10f
cwn vbn vss 10f
cwp vbp vss 10f
cwpc vbpc vss 10f
cwnc vbnc vss 10f
cwdown power_down vss 10f
.ends
