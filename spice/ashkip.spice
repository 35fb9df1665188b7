* ashkip top level

.subckt ashkip VDDA VDDD VSS VREFP VREFN VCM VINP VINN CLK RST_N FULL DACFORCE
+ DAC_CODE9 DAC_CODE8 DAC_CODE7 DAC_CODE6 DAC_CODE5 DAC_CODE4 DAC_CODE3 DAC_CODE2 DAC_CODE1 DAC_CODE0 QUIET
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 EOC WIN OVR NARROW CMP_OUT

* control, kit standard cells from the synthesised netlist
xctrl CLK RST_N FULL DACFORCE
+ DAC_CODE0 DAC_CODE1 DAC_CODE2 DAC_CODE3 DAC_CODE4 DAC_CODE5 DAC_CODE6 DAC_CODE7 DAC_CODE8 DAC_CODE9
+ QUIET cmp code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 trk hold cmp_clk
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 EOC WIN OVR NARROW CMP_OUT VDDD VSS
+ ashkip_ctrl

* arrays, switches and comparator
xcore VINP VINN VREFP VREFN VCM trk hold
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 cmp_clk cmp VDDA VDDD VSS ashkip_core
.ends
