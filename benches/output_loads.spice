* outputs into kit flip-flop inputs, as the customer's register loads the pins, in the decks whose
* control is the gate netlist at transistor level (power, views), where the control's output gates
* drive them and VDDD pays for it
xload0 clk dout0 0 0 vbench vbench q0 sky130_fd_sc_hd__dfxtp_1
xload1 clk dout1 0 0 vbench vbench q1 sky130_fd_sc_hd__dfxtp_1
xload2 clk dout2 0 0 vbench vbench q2 sky130_fd_sc_hd__dfxtp_1
xload3 clk dout3 0 0 vbench vbench q3 sky130_fd_sc_hd__dfxtp_1
xload4 clk dout4 0 0 vbench vbench q4 sky130_fd_sc_hd__dfxtp_1
xload5 clk dout5 0 0 vbench vbench q5 sky130_fd_sc_hd__dfxtp_1
xload6 clk dout6 0 0 vbench vbench q6 sky130_fd_sc_hd__dfxtp_1
xload7 clk dout7 0 0 vbench vbench q7 sky130_fd_sc_hd__dfxtp_1
xload8 clk dout8 0 0 vbench vbench q8 sky130_fd_sc_hd__dfxtp_1
xload9 clk dout9 0 0 vbench vbench q9 sky130_fd_sc_hd__dfxtp_1
xloadeoc clk eoc 0 0 vbench vbench qeoc sky130_fd_sc_hd__dfxtp_1
xloadwin clk win 0 0 vbench vbench qwin sky130_fd_sc_hd__dfxtp_1
xloadovr clk ovr 0 0 vbench vbench qovr sky130_fd_sc_hd__dfxtp_1
xloadnarrow clk narrow 0 0 vbench vbench qnarrow sky130_fd_sc_hd__dfxtp_1
xloadcmp clk cmp_out 0 0 vbench vbench qcmp sky130_fd_sc_hd__dfxtp_1
