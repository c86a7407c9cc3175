* megmira_seq in icarus through d_cosim, kit buffers on every control net

.subckt megmira_logic VDD VSS CLK RST_N BIST_EN TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2 TEST_ROUTE
+ CMP_SRC_LO CMP_SRC_HI CMP_SNK_LO CMP_SNK_HI
+ LANE0 LANE1 LANE2 LANE3 LANE4 LANE5 LANE6 LANE7
+ PADG0 PADG1 PADG2 PADG3 PADG4 PADG5 PADG6 PADG7
+ SENSEG0 SENSEG1 SENSEG2 SENSEG3 SENSEG4 SENSEG5 SENSEG6 SENSEG7
+ SNSPAD_SNK SNSPAD_SRC BIST_DONE BIST_SO

* inputs
ain [CLK RST_N BIST_EN TEST_EN TEST_SEL0 TEST_SEL1 TEST_SEL2 TEST_ROUTE
+ CMP_SRC_LO CMP_SRC_HI CMP_SNK_LO CMP_SNK_HI]
+ [d_clk d_rst_n d_bist_en d_test_en d_sel0 d_sel1 d_sel2 d_route
+ d_src_lo d_src_hi d_snk_lo d_snk_hi] logic_in

* sequencer
aseq [d_clk d_rst_n d_bist_en d_test_en d_sel0 d_sel1 d_sel2 d_route
+ d_src_lo d_src_hi d_snk_lo d_snk_hi]
+ [d_lane0 d_lane1 d_lane2 d_lane3 d_lane4 d_lane5 d_lane6 d_lane7
+ d_padg0 d_padg1 d_padg2 d_padg3 d_padg4 d_padg5 d_padg6 d_padg7
+ d_sense0 d_sense1 d_sense2 d_sense3 d_sense4 d_sense5 d_sense6 d_sense7
+ d_snspad_snk d_snspad_src d_done d_so] sequencer

* outputs
aout [d_lane0 d_lane1 d_lane2 d_lane3 d_lane4 d_lane5 d_lane6 d_lane7
+ d_padg0 d_padg1 d_padg2 d_padg3 d_padg4 d_padg5 d_padg6 d_padg7
+ d_sense0 d_sense1 d_sense2 d_sense3 d_sense4 d_sense5 d_sense6 d_sense7
+ d_snspad_snk d_snspad_src d_done d_so]
+ [a_lane0 a_lane1 a_lane2 a_lane3 a_lane4 a_lane5 a_lane6 a_lane7
+ a_padg0 a_padg1 a_padg2 a_padg3 a_padg4 a_padg5 a_padg6 a_padg7
+ a_sense0 a_sense1 a_sense2 a_sense3 a_sense4 a_sense5 a_sense6 a_sense7
+ a_snspad_snk a_snspad_src a_done a_so] logic_out

xbl0 a_lane0 VSS VSS VDD VDD LANE0 sky130_fd_sc_hd__buf_2
xbl1 a_lane1 VSS VSS VDD VDD LANE1 sky130_fd_sc_hd__buf_2
xbl2 a_lane2 VSS VSS VDD VDD LANE2 sky130_fd_sc_hd__buf_2
xbl3 a_lane3 VSS VSS VDD VDD LANE3 sky130_fd_sc_hd__buf_2
xbl4 a_lane4 VSS VSS VDD VDD LANE4 sky130_fd_sc_hd__buf_2
xbl5 a_lane5 VSS VSS VDD VDD LANE5 sky130_fd_sc_hd__buf_2
xbl6 a_lane6 VSS VSS VDD VDD LANE6 sky130_fd_sc_hd__buf_2
xbl7 a_lane7 VSS VSS VDD VDD LANE7 sky130_fd_sc_hd__buf_2
xbp0 a_padg0 VSS VSS VDD VDD PADG0 sky130_fd_sc_hd__buf_2
xbp1 a_padg1 VSS VSS VDD VDD PADG1 sky130_fd_sc_hd__buf_2
xbp2 a_padg2 VSS VSS VDD VDD PADG2 sky130_fd_sc_hd__buf_2
xbp3 a_padg3 VSS VSS VDD VDD PADG3 sky130_fd_sc_hd__buf_2
xbp4 a_padg4 VSS VSS VDD VDD PADG4 sky130_fd_sc_hd__buf_2
xbp5 a_padg5 VSS VSS VDD VDD PADG5 sky130_fd_sc_hd__buf_2
xbp6 a_padg6 VSS VSS VDD VDD PADG6 sky130_fd_sc_hd__buf_2
xbp7 a_padg7 VSS VSS VDD VDD PADG7 sky130_fd_sc_hd__buf_2
xbs0 a_sense0 VSS VSS VDD VDD SENSEG0 sky130_fd_sc_hd__buf_2
xbs1 a_sense1 VSS VSS VDD VDD SENSEG1 sky130_fd_sc_hd__buf_2
xbs2 a_sense2 VSS VSS VDD VDD SENSEG2 sky130_fd_sc_hd__buf_2
xbs3 a_sense3 VSS VSS VDD VDD SENSEG3 sky130_fd_sc_hd__buf_2
xbs4 a_sense4 VSS VSS VDD VDD SENSEG4 sky130_fd_sc_hd__buf_2
xbs5 a_sense5 VSS VSS VDD VDD SENSEG5 sky130_fd_sc_hd__buf_2
xbs6 a_sense6 VSS VSS VDD VDD SENSEG6 sky130_fd_sc_hd__buf_2
xbs7 a_sense7 VSS VSS VDD VDD SENSEG7 sky130_fd_sc_hd__buf_2
xbkn a_snspad_snk VSS VSS VDD VDD SNSPAD_SNK sky130_fd_sc_hd__buf_2
xbks a_snspad_src VSS VSS VDD VDD SNSPAD_SRC sky130_fd_sc_hd__buf_2
xbd a_done VSS VSS VDD VDD BIST_DONE sky130_fd_sc_hd__buf_2
xbo a_so VSS VSS VDD VDD BIST_SO sky130_fd_sc_hd__buf_2

* bridges
* the bridge levels are fixed at the corner supply, so the kit buffers
* set the real levels and follow VDD during a supply ramp
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model sequencer d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/cosim/megmira_seq.vvp"]
.ends megmira_logic
