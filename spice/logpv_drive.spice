
* supplies and requests come first in the port lists, because ngspice turns a node named
* like a parameter (vdd) into a brace expression beyond the 99th node of an instance

.subckt logpv_drive_frame vdd vss run fast sel0 sel1 sel2 sel3 rst0 rst1 rst2 rst3 park phi1 phi2 phi3
+ fast_q valid power_down

* requests in
arequest [run fast] [run_d fast_d] request_in
.model request_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1e-10 fall_delay=1e-10)

* sequencer
asequencer [run_d fast_d] [ sel0_d sel1_d sel2_d sel3_d sel4_open sel5_open sel6_open sel7_open
+ sel8_open sel9_open sel10_open sel11_open sel12_open sel13_open sel14_open sel15_open sel16_open
+ sel17_open sel18_open sel19_open sel20_open sel21_open sel22_open sel23_open sel24_open sel25_open
+ sel26_open sel27_open sel28_open sel29_open sel30_open sel31_open sel32_open sel33_open sel34_open
+ sel35_open sel36_open sel37_open sel38_open sel39_open sel40_open sel41_open sel42_open sel43_open
+ sel44_open sel45_open sel46_open sel47_open sel48_open sel49_open sel50_open sel51_open sel52_open
+ sel53_open sel54_open sel55_open sel56_open sel57_open sel58_open sel59_open sel60_open sel61_open
+ sel62_open sel63_open rst0_d rst1_d rst2_d rst3_d rst4_open rst5_open rst6_open rst7_open
+ rst8_open rst9_open rst10_open rst11_open rst12_open rst13_open rst14_open rst15_open rst16_open
+ rst17_open rst18_open rst19_open rst20_open rst21_open rst22_open rst23_open rst24_open rst25_open
+ rst26_open rst27_open rst28_open rst29_open rst30_open rst31_open rst32_open rst33_open rst34_open
+ rst35_open rst36_open rst37_open rst38_open rst39_open rst40_open rst41_open rst42_open rst43_open
+ rst44_open rst45_open rst46_open rst47_open rst48_open rst49_open rst50_open rst51_open rst52_open
+ rst53_open rst54_open rst55_open rst56_open rst57_open rst58_open rst59_open rst60_open rst61_open
+ rst62_open rst63_open park_d phi1_d phi2_d phi3_d fast_q_d valid_d
+ power_down_d spare0 spare1 spare2 spare3 spare4 spare5 spare6 spare7 spare8 spare9 spare10 spare11 spare12 spare13 spare14 spare15 spare16 spare17 spare18 spare19 ] sequencer
* ngspice lower-cases this line, so the project path must have no capitals
.model sequencer d_cosim simulation="$ROOT/build/cosim/logpv_drive_frame.so" delay=1e-10

* lines out through kit inverters
aline [ sel0_d sel1_d sel2_d sel3_d rst0_d rst1_d rst2_d rst3_d park_d phi1_d phi2_d phi3_d fast_q_d
+ valid_d power_down_d ] [ sel0_in sel1_in sel2_in sel3_in rst0_in rst1_in rst2_in rst3_in park_in
+ phi1_in phi2_in phi3_in fast_q_in valid_in power_down_in ] line_out
* the bridge inverts, so that a two-transistor kit inverter can drive each line
.model line_out dac_bridge(out_low={vdd} out_high=0 out_undef={0.5*vdd} input_load=1e-15 t_rise=2e-10 t_fall=2e-10)
xdriver_sel0 sel0_in vss vss vdd vdd sel0 sky130_fd_sc_hd__inv_1
xdriver_sel1 sel1_in vss vss vdd vdd sel1 sky130_fd_sc_hd__inv_1
xdriver_sel2 sel2_in vss vss vdd vdd sel2 sky130_fd_sc_hd__inv_1
xdriver_sel3 sel3_in vss vss vdd vdd sel3 sky130_fd_sc_hd__inv_1
xdriver_rst0 rst0_in vss vss vdd vdd rst0 sky130_fd_sc_hd__inv_1
xdriver_rst1 rst1_in vss vss vdd vdd rst1 sky130_fd_sc_hd__inv_1
xdriver_rst2 rst2_in vss vss vdd vdd rst2 sky130_fd_sc_hd__inv_1
xdriver_rst3 rst3_in vss vss vdd vdd rst3 sky130_fd_sc_hd__inv_1
xdriver_park park_in vss vss vdd vdd park sky130_fd_sc_hd__inv_1
xdriver_phi1 phi1_in vss vss vdd vdd phi1 sky130_fd_sc_hd__inv_1
xdriver_phi2 phi2_in vss vss vdd vdd phi2 sky130_fd_sc_hd__inv_1
xdriver_phi3 phi3_in vss vss vdd vdd phi3 sky130_fd_sc_hd__inv_1
xdriver_fast_q fast_q_in vss vss vdd vdd fast_q sky130_fd_sc_hd__inv_1
xdriver_valid valid_in vss vss vdd vdd valid sky130_fd_sc_hd__inv_1
xdriver_power_down power_down_in vss vss vdd vdd power_down sky130_fd_sc_hd__inv_1
.ends logpv_drive_frame

.subckt logpv_drive_column vdd vss run fast sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 sel16 sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27
+ sel28 sel29 sel30 sel31 sel32 sel33 sel34 sel35 sel36 sel37 sel38 sel39 sel40 sel41 sel42 sel43
+ sel44 sel45 sel46 sel47 sel48 sel49 sel50 sel51 sel52 sel53 sel54 sel55 sel56 sel57 sel58 sel59
+ sel60 sel61 sel62 sel63 rst0 rst1 rst2 rst3 rst4 rst5 rst6 rst7 rst8 rst9 rst10 rst11 rst12 rst13
+ rst14 rst15 rst16 rst17 rst18 rst19 rst20 rst21 rst22 rst23 rst24 rst25 rst26 rst27 rst28 rst29
+ rst30 rst31 rst32 rst33 rst34 rst35 rst36 rst37 rst38 rst39 rst40 rst41 rst42 rst43 rst44 rst45
+ rst46 rst47 rst48 rst49 rst50 rst51 rst52 rst53 rst54 rst55 rst56 rst57 rst58 rst59 rst60 rst61
+ rst62 rst63 park phi1 phi2 phi3 fast_q valid power_down

* requests in
arequest [run fast] [run_d fast_d] request_in
.model request_in adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1e-10 fall_delay=1e-10)

* sequencer
asequencer [run_d fast_d] [ sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d
+ sel10_d sel11_d sel12_d sel13_d sel14_d sel15_d sel16_d sel17_d sel18_d sel19_d sel20_d sel21_d
+ sel22_d sel23_d sel24_d sel25_d sel26_d sel27_d sel28_d sel29_d sel30_d sel31_d sel32_d sel33_d
+ sel34_d sel35_d sel36_d sel37_d sel38_d sel39_d sel40_d sel41_d sel42_d sel43_d sel44_d sel45_d
+ sel46_d sel47_d sel48_d sel49_d sel50_d sel51_d sel52_d sel53_d sel54_d sel55_d sel56_d sel57_d
+ sel58_d sel59_d sel60_d sel61_d sel62_d sel63_d rst0_d rst1_d rst2_d rst3_d rst4_d rst5_d rst6_d
+ rst7_d rst8_d rst9_d rst10_d rst11_d rst12_d rst13_d rst14_d rst15_d rst16_d rst17_d rst18_d
+ rst19_d rst20_d rst21_d rst22_d rst23_d rst24_d rst25_d rst26_d rst27_d rst28_d rst29_d rst30_d
+ rst31_d rst32_d rst33_d rst34_d rst35_d rst36_d rst37_d rst38_d rst39_d rst40_d rst41_d rst42_d
+ rst43_d rst44_d rst45_d rst46_d rst47_d rst48_d rst49_d rst50_d rst51_d rst52_d rst53_d rst54_d
+ rst55_d rst56_d rst57_d rst58_d rst59_d rst60_d rst61_d rst62_d rst63_d park_d phi1_d phi2_d
+ phi3_d fast_q_d valid_d
+ power_down_d spare0 spare1 spare2 spare3 spare4 spare5 spare6 spare7 spare8 spare9 spare10 spare11 spare12 spare13 spare14 spare15 spare16 spare17 spare18 spare19 ] sequencer
* ngspice lower-cases this line, so the project path must have no capitals
.model sequencer d_cosim simulation="$ROOT/build/cosim/logpv_drive_column.so" delay=1e-10

* lines out through kit inverters
aline [ sel0_d sel1_d sel2_d sel3_d sel4_d sel5_d sel6_d sel7_d sel8_d sel9_d sel10_d sel11_d
+ sel12_d sel13_d sel14_d sel15_d sel16_d sel17_d sel18_d sel19_d sel20_d sel21_d sel22_d sel23_d
+ sel24_d sel25_d sel26_d sel27_d sel28_d sel29_d sel30_d sel31_d sel32_d sel33_d sel34_d sel35_d
+ sel36_d sel37_d sel38_d sel39_d sel40_d sel41_d sel42_d sel43_d sel44_d sel45_d sel46_d sel47_d
+ sel48_d sel49_d sel50_d sel51_d sel52_d sel53_d sel54_d sel55_d sel56_d sel57_d sel58_d sel59_d
+ sel60_d sel61_d sel62_d sel63_d rst0_d rst1_d rst2_d rst3_d rst4_d rst5_d rst6_d rst7_d rst8_d
+ rst9_d rst10_d rst11_d rst12_d rst13_d rst14_d rst15_d rst16_d rst17_d rst18_d rst19_d rst20_d
+ rst21_d rst22_d rst23_d rst24_d rst25_d rst26_d rst27_d rst28_d rst29_d rst30_d rst31_d rst32_d
+ rst33_d rst34_d rst35_d rst36_d rst37_d rst38_d rst39_d rst40_d rst41_d rst42_d rst43_d rst44_d
+ rst45_d rst46_d rst47_d rst48_d rst49_d rst50_d rst51_d rst52_d rst53_d rst54_d rst55_d rst56_d
+ rst57_d rst58_d rst59_d rst60_d rst61_d rst62_d rst63_d park_d phi1_d phi2_d phi3_d fast_q_d
+ valid_d power_down_d ] [ sel0_in sel1_in sel2_in sel3_in sel4_in sel5_in sel6_in sel7_in sel8_in
+ sel9_in sel10_in sel11_in sel12_in sel13_in sel14_in sel15_in sel16_in sel17_in sel18_in sel19_in
+ sel20_in sel21_in sel22_in sel23_in sel24_in sel25_in sel26_in sel27_in sel28_in sel29_in sel30_in
+ sel31_in sel32_in sel33_in sel34_in sel35_in sel36_in sel37_in sel38_in sel39_in sel40_in sel41_in
+ sel42_in sel43_in sel44_in sel45_in sel46_in sel47_in sel48_in sel49_in sel50_in sel51_in sel52_in
+ sel53_in sel54_in sel55_in sel56_in sel57_in sel58_in sel59_in sel60_in sel61_in sel62_in sel63_in
+ rst0_in rst1_in rst2_in rst3_in rst4_in rst5_in rst6_in rst7_in rst8_in rst9_in rst10_in rst11_in
+ rst12_in rst13_in rst14_in rst15_in rst16_in rst17_in rst18_in rst19_in rst20_in rst21_in rst22_in
+ rst23_in rst24_in rst25_in rst26_in rst27_in rst28_in rst29_in rst30_in rst31_in rst32_in rst33_in
+ rst34_in rst35_in rst36_in rst37_in rst38_in rst39_in rst40_in rst41_in rst42_in rst43_in rst44_in
+ rst45_in rst46_in rst47_in rst48_in rst49_in rst50_in rst51_in rst52_in rst53_in rst54_in rst55_in
+ rst56_in rst57_in rst58_in rst59_in rst60_in rst61_in rst62_in rst63_in park_in phi1_in phi2_in
+ phi3_in fast_q_in valid_in power_down_in ] line_out
* the bridge inverts, so that a two-transistor kit inverter can drive each line
.model line_out dac_bridge(out_low={vdd} out_high=0 out_undef={0.5*vdd} input_load=1e-15 t_rise=2e-10 t_fall=2e-10)
xdriver_sel0 sel0_in vss vss vdd vdd sel0 sky130_fd_sc_hd__inv_1
xdriver_sel1 sel1_in vss vss vdd vdd sel1 sky130_fd_sc_hd__inv_1
xdriver_sel2 sel2_in vss vss vdd vdd sel2 sky130_fd_sc_hd__inv_1
xdriver_sel3 sel3_in vss vss vdd vdd sel3 sky130_fd_sc_hd__inv_1
xdriver_sel4 sel4_in vss vss vdd vdd sel4 sky130_fd_sc_hd__inv_1
xdriver_sel5 sel5_in vss vss vdd vdd sel5 sky130_fd_sc_hd__inv_1
xdriver_sel6 sel6_in vss vss vdd vdd sel6 sky130_fd_sc_hd__inv_1
xdriver_sel7 sel7_in vss vss vdd vdd sel7 sky130_fd_sc_hd__inv_1
xdriver_sel8 sel8_in vss vss vdd vdd sel8 sky130_fd_sc_hd__inv_1
xdriver_sel9 sel9_in vss vss vdd vdd sel9 sky130_fd_sc_hd__inv_1
xdriver_sel10 sel10_in vss vss vdd vdd sel10 sky130_fd_sc_hd__inv_1
xdriver_sel11 sel11_in vss vss vdd vdd sel11 sky130_fd_sc_hd__inv_1
xdriver_sel12 sel12_in vss vss vdd vdd sel12 sky130_fd_sc_hd__inv_1
xdriver_sel13 sel13_in vss vss vdd vdd sel13 sky130_fd_sc_hd__inv_1
xdriver_sel14 sel14_in vss vss vdd vdd sel14 sky130_fd_sc_hd__inv_1
xdriver_sel15 sel15_in vss vss vdd vdd sel15 sky130_fd_sc_hd__inv_1
xdriver_sel16 sel16_in vss vss vdd vdd sel16 sky130_fd_sc_hd__inv_1
xdriver_sel17 sel17_in vss vss vdd vdd sel17 sky130_fd_sc_hd__inv_1
xdriver_sel18 sel18_in vss vss vdd vdd sel18 sky130_fd_sc_hd__inv_1
xdriver_sel19 sel19_in vss vss vdd vdd sel19 sky130_fd_sc_hd__inv_1
xdriver_sel20 sel20_in vss vss vdd vdd sel20 sky130_fd_sc_hd__inv_1
xdriver_sel21 sel21_in vss vss vdd vdd sel21 sky130_fd_sc_hd__inv_1
xdriver_sel22 sel22_in vss vss vdd vdd sel22 sky130_fd_sc_hd__inv_1
xdriver_sel23 sel23_in vss vss vdd vdd sel23 sky130_fd_sc_hd__inv_1
xdriver_sel24 sel24_in vss vss vdd vdd sel24 sky130_fd_sc_hd__inv_1
xdriver_sel25 sel25_in vss vss vdd vdd sel25 sky130_fd_sc_hd__inv_1
xdriver_sel26 sel26_in vss vss vdd vdd sel26 sky130_fd_sc_hd__inv_1
xdriver_sel27 sel27_in vss vss vdd vdd sel27 sky130_fd_sc_hd__inv_1
xdriver_sel28 sel28_in vss vss vdd vdd sel28 sky130_fd_sc_hd__inv_1
xdriver_sel29 sel29_in vss vss vdd vdd sel29 sky130_fd_sc_hd__inv_1
xdriver_sel30 sel30_in vss vss vdd vdd sel30 sky130_fd_sc_hd__inv_1
xdriver_sel31 sel31_in vss vss vdd vdd sel31 sky130_fd_sc_hd__inv_1
xdriver_sel32 sel32_in vss vss vdd vdd sel32 sky130_fd_sc_hd__inv_1
xdriver_sel33 sel33_in vss vss vdd vdd sel33 sky130_fd_sc_hd__inv_1
xdriver_sel34 sel34_in vss vss vdd vdd sel34 sky130_fd_sc_hd__inv_1
xdriver_sel35 sel35_in vss vss vdd vdd sel35 sky130_fd_sc_hd__inv_1
xdriver_sel36 sel36_in vss vss vdd vdd sel36 sky130_fd_sc_hd__inv_1
xdriver_sel37 sel37_in vss vss vdd vdd sel37 sky130_fd_sc_hd__inv_1
xdriver_sel38 sel38_in vss vss vdd vdd sel38 sky130_fd_sc_hd__inv_1
xdriver_sel39 sel39_in vss vss vdd vdd sel39 sky130_fd_sc_hd__inv_1
xdriver_sel40 sel40_in vss vss vdd vdd sel40 sky130_fd_sc_hd__inv_1
xdriver_sel41 sel41_in vss vss vdd vdd sel41 sky130_fd_sc_hd__inv_1
xdriver_sel42 sel42_in vss vss vdd vdd sel42 sky130_fd_sc_hd__inv_1
xdriver_sel43 sel43_in vss vss vdd vdd sel43 sky130_fd_sc_hd__inv_1
xdriver_sel44 sel44_in vss vss vdd vdd sel44 sky130_fd_sc_hd__inv_1
xdriver_sel45 sel45_in vss vss vdd vdd sel45 sky130_fd_sc_hd__inv_1
xdriver_sel46 sel46_in vss vss vdd vdd sel46 sky130_fd_sc_hd__inv_1
xdriver_sel47 sel47_in vss vss vdd vdd sel47 sky130_fd_sc_hd__inv_1
xdriver_sel48 sel48_in vss vss vdd vdd sel48 sky130_fd_sc_hd__inv_1
xdriver_sel49 sel49_in vss vss vdd vdd sel49 sky130_fd_sc_hd__inv_1
xdriver_sel50 sel50_in vss vss vdd vdd sel50 sky130_fd_sc_hd__inv_1
xdriver_sel51 sel51_in vss vss vdd vdd sel51 sky130_fd_sc_hd__inv_1
xdriver_sel52 sel52_in vss vss vdd vdd sel52 sky130_fd_sc_hd__inv_1
xdriver_sel53 sel53_in vss vss vdd vdd sel53 sky130_fd_sc_hd__inv_1
xdriver_sel54 sel54_in vss vss vdd vdd sel54 sky130_fd_sc_hd__inv_1
xdriver_sel55 sel55_in vss vss vdd vdd sel55 sky130_fd_sc_hd__inv_1
xdriver_sel56 sel56_in vss vss vdd vdd sel56 sky130_fd_sc_hd__inv_1
xdriver_sel57 sel57_in vss vss vdd vdd sel57 sky130_fd_sc_hd__inv_1
xdriver_sel58 sel58_in vss vss vdd vdd sel58 sky130_fd_sc_hd__inv_1
xdriver_sel59 sel59_in vss vss vdd vdd sel59 sky130_fd_sc_hd__inv_1
xdriver_sel60 sel60_in vss vss vdd vdd sel60 sky130_fd_sc_hd__inv_1
xdriver_sel61 sel61_in vss vss vdd vdd sel61 sky130_fd_sc_hd__inv_1
xdriver_sel62 sel62_in vss vss vdd vdd sel62 sky130_fd_sc_hd__inv_1
xdriver_sel63 sel63_in vss vss vdd vdd sel63 sky130_fd_sc_hd__inv_1
xdriver_rst0 rst0_in vss vss vdd vdd rst0 sky130_fd_sc_hd__inv_1
xdriver_rst1 rst1_in vss vss vdd vdd rst1 sky130_fd_sc_hd__inv_1
xdriver_rst2 rst2_in vss vss vdd vdd rst2 sky130_fd_sc_hd__inv_1
xdriver_rst3 rst3_in vss vss vdd vdd rst3 sky130_fd_sc_hd__inv_1
xdriver_rst4 rst4_in vss vss vdd vdd rst4 sky130_fd_sc_hd__inv_1
xdriver_rst5 rst5_in vss vss vdd vdd rst5 sky130_fd_sc_hd__inv_1
xdriver_rst6 rst6_in vss vss vdd vdd rst6 sky130_fd_sc_hd__inv_1
xdriver_rst7 rst7_in vss vss vdd vdd rst7 sky130_fd_sc_hd__inv_1
xdriver_rst8 rst8_in vss vss vdd vdd rst8 sky130_fd_sc_hd__inv_1
xdriver_rst9 rst9_in vss vss vdd vdd rst9 sky130_fd_sc_hd__inv_1
xdriver_rst10 rst10_in vss vss vdd vdd rst10 sky130_fd_sc_hd__inv_1
xdriver_rst11 rst11_in vss vss vdd vdd rst11 sky130_fd_sc_hd__inv_1
xdriver_rst12 rst12_in vss vss vdd vdd rst12 sky130_fd_sc_hd__inv_1
xdriver_rst13 rst13_in vss vss vdd vdd rst13 sky130_fd_sc_hd__inv_1
xdriver_rst14 rst14_in vss vss vdd vdd rst14 sky130_fd_sc_hd__inv_1
xdriver_rst15 rst15_in vss vss vdd vdd rst15 sky130_fd_sc_hd__inv_1
xdriver_rst16 rst16_in vss vss vdd vdd rst16 sky130_fd_sc_hd__inv_1
xdriver_rst17 rst17_in vss vss vdd vdd rst17 sky130_fd_sc_hd__inv_1
xdriver_rst18 rst18_in vss vss vdd vdd rst18 sky130_fd_sc_hd__inv_1
xdriver_rst19 rst19_in vss vss vdd vdd rst19 sky130_fd_sc_hd__inv_1
xdriver_rst20 rst20_in vss vss vdd vdd rst20 sky130_fd_sc_hd__inv_1
xdriver_rst21 rst21_in vss vss vdd vdd rst21 sky130_fd_sc_hd__inv_1
xdriver_rst22 rst22_in vss vss vdd vdd rst22 sky130_fd_sc_hd__inv_1
xdriver_rst23 rst23_in vss vss vdd vdd rst23 sky130_fd_sc_hd__inv_1
xdriver_rst24 rst24_in vss vss vdd vdd rst24 sky130_fd_sc_hd__inv_1
xdriver_rst25 rst25_in vss vss vdd vdd rst25 sky130_fd_sc_hd__inv_1
xdriver_rst26 rst26_in vss vss vdd vdd rst26 sky130_fd_sc_hd__inv_1
xdriver_rst27 rst27_in vss vss vdd vdd rst27 sky130_fd_sc_hd__inv_1
xdriver_rst28 rst28_in vss vss vdd vdd rst28 sky130_fd_sc_hd__inv_1
xdriver_rst29 rst29_in vss vss vdd vdd rst29 sky130_fd_sc_hd__inv_1
xdriver_rst30 rst30_in vss vss vdd vdd rst30 sky130_fd_sc_hd__inv_1
xdriver_rst31 rst31_in vss vss vdd vdd rst31 sky130_fd_sc_hd__inv_1
xdriver_rst32 rst32_in vss vss vdd vdd rst32 sky130_fd_sc_hd__inv_1
xdriver_rst33 rst33_in vss vss vdd vdd rst33 sky130_fd_sc_hd__inv_1
xdriver_rst34 rst34_in vss vss vdd vdd rst34 sky130_fd_sc_hd__inv_1
xdriver_rst35 rst35_in vss vss vdd vdd rst35 sky130_fd_sc_hd__inv_1
xdriver_rst36 rst36_in vss vss vdd vdd rst36 sky130_fd_sc_hd__inv_1
xdriver_rst37 rst37_in vss vss vdd vdd rst37 sky130_fd_sc_hd__inv_1
xdriver_rst38 rst38_in vss vss vdd vdd rst38 sky130_fd_sc_hd__inv_1
xdriver_rst39 rst39_in vss vss vdd vdd rst39 sky130_fd_sc_hd__inv_1
xdriver_rst40 rst40_in vss vss vdd vdd rst40 sky130_fd_sc_hd__inv_1
xdriver_rst41 rst41_in vss vss vdd vdd rst41 sky130_fd_sc_hd__inv_1
xdriver_rst42 rst42_in vss vss vdd vdd rst42 sky130_fd_sc_hd__inv_1
xdriver_rst43 rst43_in vss vss vdd vdd rst43 sky130_fd_sc_hd__inv_1
xdriver_rst44 rst44_in vss vss vdd vdd rst44 sky130_fd_sc_hd__inv_1
xdriver_rst45 rst45_in vss vss vdd vdd rst45 sky130_fd_sc_hd__inv_1
xdriver_rst46 rst46_in vss vss vdd vdd rst46 sky130_fd_sc_hd__inv_1
xdriver_rst47 rst47_in vss vss vdd vdd rst47 sky130_fd_sc_hd__inv_1
xdriver_rst48 rst48_in vss vss vdd vdd rst48 sky130_fd_sc_hd__inv_1
xdriver_rst49 rst49_in vss vss vdd vdd rst49 sky130_fd_sc_hd__inv_1
xdriver_rst50 rst50_in vss vss vdd vdd rst50 sky130_fd_sc_hd__inv_1
xdriver_rst51 rst51_in vss vss vdd vdd rst51 sky130_fd_sc_hd__inv_1
xdriver_rst52 rst52_in vss vss vdd vdd rst52 sky130_fd_sc_hd__inv_1
xdriver_rst53 rst53_in vss vss vdd vdd rst53 sky130_fd_sc_hd__inv_1
xdriver_rst54 rst54_in vss vss vdd vdd rst54 sky130_fd_sc_hd__inv_1
xdriver_rst55 rst55_in vss vss vdd vdd rst55 sky130_fd_sc_hd__inv_1
xdriver_rst56 rst56_in vss vss vdd vdd rst56 sky130_fd_sc_hd__inv_1
xdriver_rst57 rst57_in vss vss vdd vdd rst57 sky130_fd_sc_hd__inv_1
xdriver_rst58 rst58_in vss vss vdd vdd rst58 sky130_fd_sc_hd__inv_1
xdriver_rst59 rst59_in vss vss vdd vdd rst59 sky130_fd_sc_hd__inv_1
xdriver_rst60 rst60_in vss vss vdd vdd rst60 sky130_fd_sc_hd__inv_1
xdriver_rst61 rst61_in vss vss vdd vdd rst61 sky130_fd_sc_hd__inv_1
xdriver_rst62 rst62_in vss vss vdd vdd rst62 sky130_fd_sc_hd__inv_1
xdriver_rst63 rst63_in vss vss vdd vdd rst63 sky130_fd_sc_hd__inv_1
xdriver_park park_in vss vss vdd vdd park sky130_fd_sc_hd__inv_1
xdriver_phi1 phi1_in vss vss vdd vdd phi1 sky130_fd_sc_hd__inv_1
xdriver_phi2 phi2_in vss vss vdd vdd phi2 sky130_fd_sc_hd__inv_1
xdriver_phi3 phi3_in vss vss vdd vdd phi3 sky130_fd_sc_hd__inv_1
xdriver_fast_q fast_q_in vss vss vdd vdd fast_q sky130_fd_sc_hd__inv_1
xdriver_valid valid_in vss vss vdd vdd valid sky130_fd_sc_hd__inv_1
xdriver_power_down power_down_in vss vss vdd vdd power_down sky130_fd_sc_hd__inv_1
.ends logpv_drive_column
