.subckt ashkip_core VINP VINN VREFP VREFN VCM TRK HOLD C9 C8 C7 C6 C5 C4 C3 C2 C1 C0 CMPCLK CMP
+ VDDA VDDD VSS

* top plate reset
xresetb TRK VSS VSS VDDD VDDD RSTB sky130_fd_sc_hd__inv_2
xreset TOPP TOPN VCM TRK RSTB VDDD VSS top_reset

* sampling switch enable
* The bottom plates are released about a nanosecond after the top plates, so that an input
* step just after the sampling instant cannot push a floating top plate past a rail.
xdelay TRK VSS VSS VDDD VDDD TRK_DELAYED sky130_fd_sc_hd__dlygate4sd3_1
xen TRK_DELAYED VSS VSS VDDD VDDD EN sky130_fd_sc_hd__buf_4
xenb TRK_DELAYED VSS VSS VDDD VDDD ENB sky130_fd_sc_hd__inv_4

* dac enable, 42 switches
xhold HOLD VSS VSS VDDD VDDD HOLD_BUFFERED sky130_fd_sc_hd__buf_4
xholdb HOLD VSS VSS VDDD VDDD HOLDB sky130_fd_sc_hd__inv_4

* code drivers, true for the P half and inverted for the N half
xcodep8 C9 VSS VSS VDDD VDDD DP8 sky130_fd_sc_hd__buf_4
xcodep7 C8 VSS VSS VDDD VDDD DP7 sky130_fd_sc_hd__buf_2
xcodep6 C7 VSS VSS VDDD VDDD DP6 sky130_fd_sc_hd__buf_1
xcodep5 C6 VSS VSS VDDD VDDD DP5 sky130_fd_sc_hd__buf_1
xcodep4 C5 VSS VSS VDDD VDDD DP4 sky130_fd_sc_hd__buf_1
xcodep3 C4 VSS VSS VDDD VDDD DP3 sky130_fd_sc_hd__buf_1
xcodep2 C3 VSS VSS VDDD VDDD DP2 sky130_fd_sc_hd__buf_1
xcodep1 C2 VSS VSS VDDD VDDD DP1 sky130_fd_sc_hd__buf_1
xcodep0 C1 VSS VSS VDDD VDDD DP0 sky130_fd_sc_hd__buf_1
xcodepl C0 VSS VSS VDDD VDDD DPL sky130_fd_sc_hd__buf_1
xcoden8 C9 VSS VSS VDDD VDDD DN8 sky130_fd_sc_hd__inv_4
xcoden7 C8 VSS VSS VDDD VDDD DN7 sky130_fd_sc_hd__inv_2
xcoden6 C7 VSS VSS VDDD VDDD DN6 sky130_fd_sc_hd__inv_1
xcoden5 C6 VSS VSS VDDD VDDD DN5 sky130_fd_sc_hd__inv_1
xcoden4 C5 VSS VSS VDDD VDDD DN4 sky130_fd_sc_hd__inv_1
xcoden3 C4 VSS VSS VDDD VDDD DN3 sky130_fd_sc_hd__inv_1
xcoden2 C3 VSS VSS VDDD VDDD DN2 sky130_fd_sc_hd__inv_1
xcoden1 C2 VSS VSS VDDD VDDD DN1 sky130_fd_sc_hd__inv_1
xcoden0 C1 VSS VSS VDDD VDDD DN0 sky130_fd_sc_hd__inv_1

* capacitor arrays
xarrayp TOPP BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPL VSS cdac_half
xarrayn TOPN BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNL VSS cdac_half
xwires TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPL BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 BNL VSS wireloads

* P half, one sampling switch and one reference switch for every 32 units
xsamplep8_0 VINP BP8 EN ENB VDDD VSS tgate
xsamplep8_1 VINP BP8 EN ENB VDDD VSS tgate
xsamplep8_2 VINP BP8 EN ENB VDDD VSS tgate
xsamplep8_3 VINP BP8 EN ENB VDDD VSS tgate
xsamplep8_4 VINP BP8 EN ENB VDDD VSS tgate
xsamplep8_5 VINP BP8 EN ENB VDDD VSS tgate
xsamplep8_6 VINP BP8 EN ENB VDDD VSS tgate
xsamplep8_7 VINP BP8 EN ENB VDDD VSS tgate
xsamplep7_0 VINP BP7 EN ENB VDDD VSS tgate
xsamplep7_1 VINP BP7 EN ENB VDDD VSS tgate
xsamplep7_2 VINP BP7 EN ENB VDDD VSS tgate
xsamplep7_3 VINP BP7 EN ENB VDDD VSS tgate
xsamplep6_0 VINP BP6 EN ENB VDDD VSS tgate
xsamplep6_1 VINP BP6 EN ENB VDDD VSS tgate
xsamplep5 VINP BP5 EN ENB VDDD VSS tgate
xsamplep4 VINP BP4 EN ENB VDDD VSS tgate
xsamplep3 VINP BP3 EN ENB VDDD VSS tgate
xsamplep2 VINP BP2 EN ENB VDDD VSS tgate
xsamplep1 VINP BP1 EN ENB VDDD VSS tgate
xsamplep0 VINP BP0 EN ENB VDDD VSS tgate
xsamplepl VINP BPL EN ENB VDDD VSS tgate
xswitchp8_0 BP8 DP8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp8_1 BP8 DP8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp8_2 BP8 DP8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp8_3 BP8 DP8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp8_4 BP8 DP8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp8_5 BP8 DP8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp8_6 BP8 DP8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp8_7 BP8 DP8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp7_0 BP7 DP7 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp7_1 BP7 DP7 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp7_2 BP7 DP7 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp7_3 BP7 DP7 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp6_0 BP6 DP6 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp6_1 BP6 DP6 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp5 BP5 DP5 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp4 BP4 DP4 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp3 BP3 DP3 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp2 BP2 DP2 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp1 BP1 DP1 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchp0 BP0 DP0 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchpl BPL DPL HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch

* N half, one sampling switch and one reference switch for every 32 units
* The spare unit samples VINN like the rest and then goes to VREFP, so that both halves hold 512 units.
xsamplen8_0 VINN BN8 EN ENB VDDD VSS tgate
xsamplen8_1 VINN BN8 EN ENB VDDD VSS tgate
xsamplen8_2 VINN BN8 EN ENB VDDD VSS tgate
xsamplen8_3 VINN BN8 EN ENB VDDD VSS tgate
xsamplen8_4 VINN BN8 EN ENB VDDD VSS tgate
xsamplen8_5 VINN BN8 EN ENB VDDD VSS tgate
xsamplen8_6 VINN BN8 EN ENB VDDD VSS tgate
xsamplen8_7 VINN BN8 EN ENB VDDD VSS tgate
xsamplen7_0 VINN BN7 EN ENB VDDD VSS tgate
xsamplen7_1 VINN BN7 EN ENB VDDD VSS tgate
xsamplen7_2 VINN BN7 EN ENB VDDD VSS tgate
xsamplen7_3 VINN BN7 EN ENB VDDD VSS tgate
xsamplen6_0 VINN BN6 EN ENB VDDD VSS tgate
xsamplen6_1 VINN BN6 EN ENB VDDD VSS tgate
xsamplen5 VINN BN5 EN ENB VDDD VSS tgate
xsamplen4 VINN BN4 EN ENB VDDD VSS tgate
xsamplen3 VINN BN3 EN ENB VDDD VSS tgate
xsamplen2 VINN BN2 EN ENB VDDD VSS tgate
xsamplen1 VINN BN1 EN ENB VDDD VSS tgate
xsamplen0 VINN BN0 EN ENB VDDD VSS tgate
xsamplenl VINN BNL EN ENB VDDD VSS tgate
xswitchn8_0 BN8 DN8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn8_1 BN8 DN8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn8_2 BN8 DN8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn8_3 BN8 DN8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn8_4 BN8 DN8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn8_5 BN8 DN8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn8_6 BN8 DN8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn8_7 BN8 DN8 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn7_0 BN7 DN7 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn7_1 BN7 DN7 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn7_2 BN7 DN7 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn7_3 BN7 DN7 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn6_0 BN6 DN6 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn6_1 BN6 DN6 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn5 BN5 DN5 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn4 BN4 DN4 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn3 BN3 DN3 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn2 BN2 DN2 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn1 BN1 DN1 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchn0 BN0 DN0 HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch
xswitchnl BNL VDDD HOLD_BUFFERED HOLDB VREFP VREFN VDDD VSS dac_switch

* comparator, TOPN on the positive input
xcomparator TOPN TOPP CMPCLK CMP CMP_B VDDA VSS comparator
.ends
