* whole-converter fixture shared by the conv, dc, dacforce, quiet, power and view benches; the loads on
* the outputs are in output_loads.spice (kit flip-flops) or output_caps.spice (their input capacitance)
.param period=801.282n first_edge={period/2}

* supplies, each from its own source so that its current reads alone
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* references through 10 ohm, decoupled with 100 nF at the pins
vrefp_src refp_src 0 {vrefp}
rrefp refp_src vrefp 10
crefp vrefp 0 100n
vrefn_src refn_src 0 {vrefn}
rrefn refn_src vrefn 10
crefn vrefn 0 100n
vcm_src cm_src 0 {vcm}
rcm cm_src vcm 10
ccm vcm 0 100n

* inputs through 1 kOhm a side
rinp inp_in vinp 1k
rinn inn_in vinn 1k

* clock and digital inputs through kit buffers
vclk clk_in 0 PULSE(0 {vdd} {first_edge} 1n 1n {period/2-1n} {period})
xbclk clk_in 0 0 vbench vbench clk sky130_fd_sc_hd__buf_4
vrst rst_in 0 PWL(0 0 {first_edge/2} 0 {first_edge/2+1n} {vdd})
xbrst rst_in 0 0 vbench vbench rst_n sky130_fd_sc_hd__buf_1
xbfull full_in 0 0 vbench vbench full sky130_fd_sc_hd__buf_1
xbforce force_in 0 0 vbench vbench dacforce sky130_fd_sc_hd__buf_1
xbquiet quiet_in 0 0 vbench vbench quiet sky130_fd_sc_hd__buf_1
xbcode0 code_in0 0 0 vbench vbench dac_code0 sky130_fd_sc_hd__buf_1
xbcode1 code_in1 0 0 vbench vbench dac_code1 sky130_fd_sc_hd__buf_1
xbcode2 code_in2 0 0 vbench vbench dac_code2 sky130_fd_sc_hd__buf_1
xbcode3 code_in3 0 0 vbench vbench dac_code3 sky130_fd_sc_hd__buf_1
xbcode4 code_in4 0 0 vbench vbench dac_code4 sky130_fd_sc_hd__buf_1
xbcode5 code_in5 0 0 vbench vbench dac_code5 sky130_fd_sc_hd__buf_1
xbcode6 code_in6 0 0 vbench vbench dac_code6 sky130_fd_sc_hd__buf_1
xbcode7 code_in7 0 0 vbench vbench dac_code7 sky130_fd_sc_hd__buf_1
xbcode8 code_in8 0 0 vbench vbench dac_code8 sky130_fd_sc_hd__buf_1
xbcode9 code_in9 0 0 vbench vbench dac_code9 sky130_fd_sc_hd__buf_1

xdut vdda vddd 0 vrefp vrefn vcm vinp vinn clk rst_n full dacforce
+ dac_code9 dac_code8 dac_code7 dac_code6 dac_code5 dac_code4 dac_code3 dac_code2 dac_code1 dac_code0 quiet
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eoc win ovr narrow cmp_out ashkip
