* dnl: thresholds of the DAC around its four major carries, core alone
.include ../build/core/wireloads.spice
.include ../spice/core.spice

.param tc=801.282n edge=0.2n
.param lsb={(vrefp-vrefn)/512}
.param first_input={-191.5*lsb} second_input={128.5*lsb}

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vrefp vrefp_source 0 {vrefp}
rrefp vrefp_source vrefp 10
crefp vrefp 0 100n
vrefn vrefn_source 0 {vrefn}
rrefn vrefn_source vrefn 10
crefn vrefn 0 100n
vvcm vcm_source 0 {vcm}
rvcm vcm_source vcm 10
cvcm vcm 0 100n

* input, moved while the first frame converts
vinp vinp_source 0 pwl(0 {vcm+first_input/2} {6.5*tc} {vcm+first_input/2}
+ {6.5*tc+100n} {vcm+second_input/2})
vinn vinn_source 0 pwl(0 {vcm-first_input/2} {6.5*tc} {vcm-first_input/2}
+ {6.5*tc+100n} {vcm-second_input/2})
rinp vinp_source vinp 1k
rinn vinn_source vinn 1k

* frame timing
vclk clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {tc/2-edge} {tc})
vtrk trk_source 0 pwl(0 {vdd} {1.5*tc} {vdd} {1.5*tc+edge} 0 {12*tc} 0 {12*tc+edge} {vdd}
+ {13.5*tc} {vdd} {13.5*tc+edge} 0)
vhold hold_source 0 pwl(0 0 {2*tc} 0 {2*tc+edge} {vdd} {12*tc} {vdd} {12*tc+edge} 0
+ {14*tc} 0 {14*tc+edge} {vdd} {24*tc} {vdd} {24*tc+edge} 0)

vcmpclk cmpclk_source 0 pwl(0 0
+ {2.5*tc} 0 {2.5*tc+edge} {vdd} {3*tc} {vdd} {3*tc+edge} 0 {3.5*tc} 0 {3.5*tc+edge} {vdd} {4*tc} {vdd} {4*tc+edge} 0
+ {4.5*tc} 0 {4.5*tc+edge} {vdd} {5*tc} {vdd} {5*tc+edge} 0 {5.5*tc} 0 {5.5*tc+edge} {vdd} {6*tc} {vdd} {6*tc+edge} 0
+ {6.5*tc} 0 {6.5*tc+edge} {vdd} {7*tc} {vdd} {7*tc+edge} 0 {7.5*tc} 0 {7.5*tc+edge} {vdd} {8*tc} {vdd} {8*tc+edge} 0
+ {8.5*tc} 0 {8.5*tc+edge} {vdd} {9*tc} {vdd} {9*tc+edge} 0 {9.5*tc} 0 {9.5*tc+edge} {vdd} {10*tc} {vdd} {10*tc+edge} 0
+ {10.5*tc} 0 {10.5*tc+edge} {vdd} {11*tc} {vdd} {11*tc+edge} 0 {11.5*tc} 0 {11.5*tc+edge} {vdd} {12*tc} {vdd} {12*tc+edge} 0
+ {14.5*tc} 0 {14.5*tc+edge} {vdd} {15*tc} {vdd} {15*tc+edge} 0 {15.5*tc} 0 {15.5*tc+edge} {vdd} {16*tc} {vdd} {16*tc+edge} 0
+ {16.5*tc} 0 {16.5*tc+edge} {vdd} {17*tc} {vdd} {17*tc+edge} 0 {17.5*tc} 0 {17.5*tc+edge} {vdd} {18*tc} {vdd} {18*tc+edge} 0
+ {18.5*tc} 0 {18.5*tc+edge} {vdd} {19*tc} {vdd} {19*tc+edge} 0 {19.5*tc} 0 {19.5*tc+edge} {vdd} {20*tc} {vdd} {20*tc+edge} 0
+ {20.5*tc} 0 {20.5*tc+edge} {vdd} {21*tc} {vdd} {21*tc+edge} 0 {21.5*tc} 0 {21.5*tc+edge} {vdd} {22*tc} {vdd} {22*tc+edge} 0
+ {22.5*tc} 0 {22.5*tc+edge} {vdd} {23*tc} {vdd} {23*tc+edge} 0 {23.5*tc} 0 {23.5*tc+edge} {vdd} {24*tc} {vdd} {24*tc+edge} 0)

* forced codes: 320 127 128 129 255 256 257 511 512 513, then 640 767 768 769 511 512 513 255 256 257
vc9 c9_source 0 pwl(0 0
+ {10*tc} 0 {10*tc+edge} {vdd} {18*tc} {vdd} {18*tc+edge} 0 {19*tc} 0 {19*tc+edge} {vdd} {21*tc} {vdd} {21*tc+edge} 0)
vc8 c8_source 0 pwl(0 {vdd}
+ {3*tc} {vdd} {3*tc+edge} 0 {7*tc} 0 {7*tc+edge} {vdd} {10*tc} {vdd} {10*tc+edge} 0 {16*tc} 0 {16*tc+edge} {vdd}
+ {19*tc} {vdd} {19*tc+edge} 0 {22*tc} 0 {22*tc+edge} {vdd})
vc7 c7_source 0 pwl(0 0
+ {4*tc} 0 {4*tc+edge} {vdd} {7*tc} {vdd} {7*tc+edge} 0 {9*tc} 0 {9*tc+edge} {vdd} {10*tc} {vdd} {10*tc+edge} 0
+ {14*tc} 0 {14*tc+edge} {vdd} {16*tc} {vdd} {16*tc+edge} 0 {18*tc} 0 {18*tc+edge} {vdd} {19*tc} {vdd} {19*tc+edge} 0
+ {21*tc} 0 {21*tc+edge} {vdd} {22*tc} {vdd} {22*tc+edge} 0)
vc6 c6_source 0 pwl(0 {vdd}
+ {4*tc} {vdd} {4*tc+edge} 0 {6*tc} 0 {6*tc+edge} {vdd} {7*tc} {vdd} {7*tc+edge} 0 {9*tc} 0 {9*tc+edge} {vdd}
+ {10*tc} {vdd} {10*tc+edge} 0 {15*tc} 0 {15*tc+edge} {vdd} {16*tc} {vdd} {16*tc+edge} 0 {18*tc} 0 {18*tc+edge} {vdd}
+ {19*tc} {vdd} {19*tc+edge} 0 {21*tc} 0 {21*tc+edge} {vdd} {22*tc} {vdd} {22*tc+edge} 0)
vc5 c5_source 0 pwl(0 0
+ {3*tc} 0 {3*tc+edge} {vdd} {4*tc} {vdd} {4*tc+edge} 0 {6*tc} 0 {6*tc+edge} {vdd} {7*tc} {vdd} {7*tc+edge} 0
+ {9*tc} 0 {9*tc+edge} {vdd} {10*tc} {vdd} {10*tc+edge} 0 {15*tc} 0 {15*tc+edge} {vdd} {16*tc} {vdd} {16*tc+edge} 0
+ {18*tc} 0 {18*tc+edge} {vdd} {19*tc} {vdd} {19*tc+edge} 0 {21*tc} 0 {21*tc+edge} {vdd} {22*tc} {vdd} {22*tc+edge} 0)
vc4 c4_source 0 pwl(0 0
+ {3*tc} 0 {3*tc+edge} {vdd} {4*tc} {vdd} {4*tc+edge} 0 {6*tc} 0 {6*tc+edge} {vdd} {7*tc} {vdd} {7*tc+edge} 0
+ {9*tc} 0 {9*tc+edge} {vdd} {10*tc} {vdd} {10*tc+edge} 0 {15*tc} 0 {15*tc+edge} {vdd} {16*tc} {vdd} {16*tc+edge} 0
+ {18*tc} 0 {18*tc+edge} {vdd} {19*tc} {vdd} {19*tc+edge} 0 {21*tc} 0 {21*tc+edge} {vdd} {22*tc} {vdd} {22*tc+edge} 0)
vc3 c3_source 0 pwl(0 0
+ {3*tc} 0 {3*tc+edge} {vdd} {4*tc} {vdd} {4*tc+edge} 0 {6*tc} 0 {6*tc+edge} {vdd} {7*tc} {vdd} {7*tc+edge} 0
+ {9*tc} 0 {9*tc+edge} {vdd} {10*tc} {vdd} {10*tc+edge} 0 {15*tc} 0 {15*tc+edge} {vdd} {16*tc} {vdd} {16*tc+edge} 0
+ {18*tc} 0 {18*tc+edge} {vdd} {19*tc} {vdd} {19*tc+edge} 0 {21*tc} 0 {21*tc+edge} {vdd} {22*tc} {vdd} {22*tc+edge} 0)
vc2 c2_source 0 pwl(0 0
+ {3*tc} 0 {3*tc+edge} {vdd} {4*tc} {vdd} {4*tc+edge} 0 {6*tc} 0 {6*tc+edge} {vdd} {7*tc} {vdd} {7*tc+edge} 0
+ {9*tc} 0 {9*tc+edge} {vdd} {10*tc} {vdd} {10*tc+edge} 0 {15*tc} 0 {15*tc+edge} {vdd} {16*tc} {vdd} {16*tc+edge} 0
+ {18*tc} 0 {18*tc+edge} {vdd} {19*tc} {vdd} {19*tc+edge} 0 {21*tc} 0 {21*tc+edge} {vdd} {22*tc} {vdd} {22*tc+edge} 0)
vc1 c1_source 0 pwl(0 0
+ {3*tc} 0 {3*tc+edge} {vdd} {4*tc} {vdd} {4*tc+edge} 0 {6*tc} 0 {6*tc+edge} {vdd} {7*tc} {vdd} {7*tc+edge} 0
+ {9*tc} 0 {9*tc+edge} {vdd} {10*tc} {vdd} {10*tc+edge} 0 {15*tc} 0 {15*tc+edge} {vdd} {16*tc} {vdd} {16*tc+edge} 0
+ {18*tc} 0 {18*tc+edge} {vdd} {19*tc} {vdd} {19*tc+edge} 0 {21*tc} 0 {21*tc+edge} {vdd} {22*tc} {vdd} {22*tc+edge} 0)
vc0 c0_source 0 pwl(0 0
+ {3*tc} 0 {3*tc+edge} {vdd} {4*tc} {vdd} {4*tc+edge} 0 {5*tc} 0 {5*tc+edge} {vdd} {7*tc} {vdd} {7*tc+edge} 0
+ {8*tc} 0 {8*tc+edge} {vdd} {10*tc} {vdd} {10*tc+edge} 0 {11*tc} 0 {11*tc+edge} {vdd} {14*tc} {vdd} {14*tc+edge} 0
+ {15*tc} 0 {15*tc+edge} {vdd} {16*tc} {vdd} {16*tc+edge} 0 {17*tc} 0 {17*tc+edge} {vdd} {19*tc} {vdd} {19*tc+edge} 0
+ {20*tc} 0 {20*tc+edge} {vdd} {22*tc} {vdd} {22*tc+edge} 0 {23*tc} 0 {23*tc+edge} {vdd})

* kit buffers give the control signals real edges
xbclk clk_source 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2
xbtrk trk_source 0 0 vddd vddd trk sky130_fd_sc_hd__buf_2
xbhold hold_source 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2
xbcmpclk cmpclk_source 0 0 vddd vddd cmpclk sky130_fd_sc_hd__buf_2
xbc9 c9_source 0 0 vddd vddd c9 sky130_fd_sc_hd__buf_2
xbc8 c8_source 0 0 vddd vddd c8 sky130_fd_sc_hd__buf_2
xbc7 c7_source 0 0 vddd vddd c7 sky130_fd_sc_hd__buf_2
xbc6 c6_source 0 0 vddd vddd c6 sky130_fd_sc_hd__buf_2
xbc5 c5_source 0 0 vddd vddd c5 sky130_fd_sc_hd__buf_2
xbc4 c4_source 0 0 vddd vddd c4 sky130_fd_sc_hd__buf_2
xbc3 c3_source 0 0 vddd vddd c3 sky130_fd_sc_hd__buf_2
xbc2 c2_source 0 0 vddd vddd c2 sky130_fd_sc_hd__buf_2
xbc1 c1_source 0 0 vddd vddd c1 sky130_fd_sc_hd__buf_2
xbc0 c0_source 0 0 vddd vddd c0 sky130_fd_sc_hd__buf_2

xcore vinp vinn vrefp vrefn vcm trk hold c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 cmpclk cmp vdda vddd 0 ashkip_core
xdecision clk cmp 0 0 vddd vddd decision sky130_fd_sc_hd__dfxtp_1

.tran 1n {24*tc+20n} 0 10n

.control
set num_threads=1
* KLU, as in the whole-converter decks: a one-off run of sample 1 at tt read the same carries to
* the printed 0.0001 LSB in 35 % less time. It stays out of [spice], as it breaks .noise.
option klu
save v(vinp_source) v(vinn_source) v(xcore.topp) v(xcore.topn) v(trk) v(hold)
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
run
let vin = v(vinp_source) - v(vinn_source)
let vtop = v(xcore.topn) - v(xcore.topp)
wrdata dnl.data vin vtop v(trk) v(hold) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9)
.endc
.end
