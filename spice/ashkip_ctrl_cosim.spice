* ashkip_ctrl, co-simulated: the synthesised gate netlist runs in Icarus with the kit's functional
* cell models, behind kit gates on every pin so that the core sees real edges and loads
.subckt ashkip_ctrl clk rst_n full dacforce dac_code0 dac_code1 dac_code2 dac_code3 dac_code4
+ dac_code5 dac_code6 dac_code7 dac_code8 dac_code9 quiet cmp code0 code1 code2 code3 code4 code5 code6
+ code7 code8 code9 trk hold cmp_clk dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 eoc
+ win ovr narrow cmp_out VDD VSS

* input gates
xgclk clk VSS VSS VDD VDD clk_a sky130_fd_sc_hd__buf_1
xgrst rst_n VSS VSS VDD VDD rst_n_a sky130_fd_sc_hd__buf_1
xgfull full VSS VSS VDD VDD full_a sky130_fd_sc_hd__buf_1
xgforce dacforce VSS VSS VDD VDD dacforce_a sky130_fd_sc_hd__buf_1
xgcode9 dac_code9 VSS VSS VDD VDD dac_code9_a sky130_fd_sc_hd__buf_1
xgcode8 dac_code8 VSS VSS VDD VDD dac_code8_a sky130_fd_sc_hd__buf_1
xgcode7 dac_code7 VSS VSS VDD VDD dac_code7_a sky130_fd_sc_hd__buf_1
xgcode6 dac_code6 VSS VSS VDD VDD dac_code6_a sky130_fd_sc_hd__buf_1
xgcode5 dac_code5 VSS VSS VDD VDD dac_code5_a sky130_fd_sc_hd__buf_1
xgcode4 dac_code4 VSS VSS VDD VDD dac_code4_a sky130_fd_sc_hd__buf_1
xgcode3 dac_code3 VSS VSS VDD VDD dac_code3_a sky130_fd_sc_hd__buf_1
xgcode2 dac_code2 VSS VSS VDD VDD dac_code2_a sky130_fd_sc_hd__buf_1
xgcode1 dac_code1 VSS VSS VDD VDD dac_code1_a sky130_fd_sc_hd__buf_1
xgcode0 dac_code0 VSS VSS VDD VDD dac_code0_a sky130_fd_sc_hd__buf_1
xgquiet quiet VSS VSS VDD VDD quiet_a sky130_fd_sc_hd__buf_1
xgcmp cmp VSS VSS VDD VDD cmp_a sky130_fd_sc_hd__buf_1

ain [clk_a rst_n_a full_a dacforce_a dac_code9_a dac_code8_a dac_code7_a dac_code6_a dac_code5_a
+ dac_code4_a dac_code3_a dac_code2_a dac_code1_a dac_code0_a quiet_a cmp_a]
+ [clk_d rst_n_d full_d dacforce_d dac_code9_d dac_code8_d dac_code7_d dac_code6_d dac_code5_d
+ dac_code4_d dac_code3_d dac_code2_d dac_code1_d dac_code0_d quiet_d cmp_d] to_digital
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2}

* gate netlist in Icarus, in_bus[15] first
* Icarus cannot take back a time step. The output delay is held at the 10 ns step ceiling of the
* benches, so an output never lands inside a step that ngspice has already taken and d_cosim
* never cuts such a step back behind the time Icarus has reached. Every output of the control
* comes 10 ns after its clock edge, well inside the 400 ns half cycle.
actrl [clk_d rst_n_d full_d dacforce_d dac_code9_d dac_code8_d dac_code7_d dac_code6_d dac_code5_d
+ dac_code4_d dac_code3_d dac_code2_d dac_code1_d dac_code0_d quiet_d cmp_d]
+ [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d trk_d hold_d cmp_clk_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d eoc_d win_d ovr_d narrow_d
+ cmp_out_d]
+ control_gates
.model control_gates d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/ashkip_ctrl_cosim"] delay=10n

* output bridges at the corner's supply
aout [code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d trk_d hold_d
+ cmp_clk_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d eoc_d win_d
+ ovr_d narrow_d cmp_out_d]
+ [code9_a code8_a code7_a code6_a code5_a code4_a code3_a code2_a code1_a code0_a trk_a hold_a cmp_clk_a
+ dout9_a dout8_a dout7_a dout6_a dout5_a dout4_a dout3_a dout2_a dout1_a dout0_a eoc_a win_a ovr_a narrow_a
+ cmp_out_a]
+ to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

* output buffers
xbcode9 code9_a VSS VSS VDD VDD code9 sky130_fd_sc_hd__buf_2
xbcode8 code8_a VSS VSS VDD VDD code8 sky130_fd_sc_hd__buf_2
xbcode7 code7_a VSS VSS VDD VDD code7 sky130_fd_sc_hd__buf_2
xbcode6 code6_a VSS VSS VDD VDD code6 sky130_fd_sc_hd__buf_2
xbcode5 code5_a VSS VSS VDD VDD code5 sky130_fd_sc_hd__buf_2
xbcode4 code4_a VSS VSS VDD VDD code4 sky130_fd_sc_hd__buf_2
xbcode3 code3_a VSS VSS VDD VDD code3 sky130_fd_sc_hd__buf_2
xbcode2 code2_a VSS VSS VDD VDD code2 sky130_fd_sc_hd__buf_2
xbcode1 code1_a VSS VSS VDD VDD code1 sky130_fd_sc_hd__buf_2
xbcode0 code0_a VSS VSS VDD VDD code0 sky130_fd_sc_hd__buf_2
xbtrk trk_a VSS VSS VDD VDD trk sky130_fd_sc_hd__buf_2
xbhold hold_a VSS VSS VDD VDD hold sky130_fd_sc_hd__buf_2
xbcmpclk cmp_clk_a VSS VSS VDD VDD cmp_clk sky130_fd_sc_hd__buf_2
xbdout9 dout9_a VSS VSS VDD VDD dout9 sky130_fd_sc_hd__buf_2
xbdout8 dout8_a VSS VSS VDD VDD dout8 sky130_fd_sc_hd__buf_2
xbdout7 dout7_a VSS VSS VDD VDD dout7 sky130_fd_sc_hd__buf_2
xbdout6 dout6_a VSS VSS VDD VDD dout6 sky130_fd_sc_hd__buf_2
xbdout5 dout5_a VSS VSS VDD VDD dout5 sky130_fd_sc_hd__buf_2
xbdout4 dout4_a VSS VSS VDD VDD dout4 sky130_fd_sc_hd__buf_2
xbdout3 dout3_a VSS VSS VDD VDD dout3 sky130_fd_sc_hd__buf_2
xbdout2 dout2_a VSS VSS VDD VDD dout2 sky130_fd_sc_hd__buf_2
xbdout1 dout1_a VSS VSS VDD VDD dout1 sky130_fd_sc_hd__buf_2
xbdout0 dout0_a VSS VSS VDD VDD dout0 sky130_fd_sc_hd__buf_2
xbeoc eoc_a VSS VSS VDD VDD eoc sky130_fd_sc_hd__buf_2
xbwin win_a VSS VSS VDD VDD win sky130_fd_sc_hd__buf_2
xbovr ovr_a VSS VSS VDD VDD ovr sky130_fd_sc_hd__buf_2
xbnarrow narrow_a VSS VSS VDD VDD narrow sky130_fd_sc_hd__buf_2
xbcmpout cmp_out_a VSS VSS VDD VDD cmp_out sky130_fd_sc_hd__buf_2
.ends
