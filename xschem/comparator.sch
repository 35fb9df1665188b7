v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=INN}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=CLK}
C {opin.sym} -600 -310 0 0 {name=p4 lab=OUTP}
C {opin.sym} -600 -280 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VDDA}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VSS}
T {clock buffer} 0 -360 0 0 0.3 0.3 {}
T {l = 0.35 in all logic: leakage at ff_hot stays near 50 nA} 0 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -200 0 1 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=VDDA}
T {small: one gate of load on CLK} 70 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} -20 0 0 1 {name=l6 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M3 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 780 -200 0 1 {name=l10 lab=CLKB}
C {lab_pin.sym} 820 -170 0 0 {name=l11 lab=EVAL}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=VDDA}
T {tail and four reset gates, under 1 ns} 870 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M4 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l13 lab=EVAL}
C {lab_pin.sym} 780 0 0 1 {name=l14 lab=CLKB}
C {lab_pin.sym} 820 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l16 lab=VSS}
T {strongarm latch} 0 240 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l17 lab=VDDA}
C {lab_pin.sym} -20 400 0 1 {name=l18 lab=EVAL}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=INTP}
C {lab_pin.sym} 20 400 0 0 {name=l20 lab=VDDA}
T {reset: minimum, 400 ns to precharge} 70 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l21 lab=VDDA}
C {lab_pin.sym} 780 400 0 1 {name=l22 lab=EVAL}
C {lab_pin.sym} 820 430 0 0 {name=l23 lab=LATP}
C {lab_pin.sym} 820 400 0 0 {name=l24 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 1580 400 0 1 {name=l26 lab=EVAL}
C {lab_pin.sym} 1620 430 0 0 {name=l27 lab=LATN}
C {lab_pin.sym} 1620 400 0 0 {name=l28 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2400 400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 370 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 2380 400 0 1 {name=l30 lab=EVAL}
C {lab_pin.sym} 2420 430 0 0 {name=l31 lab=INTN}
C {lab_pin.sym} 2420 400 0 0 {name=l32 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 780 600 0 1 {name=l34 lab=LATN}
C {lab_pin.sym} 820 630 0 0 {name=l35 lab=LATP}
C {lab_pin.sym} 820 600 0 0 {name=l36 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M10 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l37 lab=VDDA}
C {lab_pin.sym} 1580 600 0 1 {name=l38 lab=LATP}
C {lab_pin.sym} 1620 630 0 0 {name=l39 lab=LATN}
C {lab_pin.sym} 1620 600 0 0 {name=l40 lab=VDDA}
T {latch: l = 0.5 keeps its offset small after the pair gain} 1670 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=M11 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l41 lab=LATP}
C {lab_pin.sym} 780 800 0 1 {name=l42 lab=LATN}
C {lab_pin.sym} 820 830 0 0 {name=l43 lab=INTP}
C {lab_pin.sym} 820 800 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=M12 L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l45 lab=LATN}
C {lab_pin.sym} 1580 800 0 1 {name=l46 lab=LATP}
C {lab_pin.sym} 1620 830 0 0 {name=l47 lab=INTN}
C {lab_pin.sym} 1620 800 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M13 L=1.5 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l49 lab=INTP}
C {lab_pin.sym} -20 1000 0 1 {name=l50 lab=INP}
C {lab_pin.sym} 20 1030 0 0 {name=l51 lab=TAIL}
C {lab_pin.sym} 20 1000 0 0 {name=l52 lab=VSS}
T {lvt pair, 12/1.5: overdrive at ss_cold, offset sigma 1.9 mV, noise 0.25 mV} 70 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1000 0 0 {name=M14 L=1.5 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 970 0 0 {name=l53 lab=INTN}
C {lab_pin.sym} 2380 1000 0 1 {name=l54 lab=INN}
C {lab_pin.sym} 2420 1030 0 0 {name=l55 lab=TAIL}
C {lab_pin.sym} 2420 1000 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l57 lab=TAIL}
C {lab_pin.sym} 1180 1200 0 1 {name=l58 lab=EVAL}
C {lab_pin.sym} 1220 1230 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 1200 0 0 {name=l60 lab=VSS}
T {long tail: about 3 ns of integration before the latch takes over} 1270 1190 0 0 0.2 0.2 {}
T {skewed inverters and nor2 sr latch} 3600 240 0 0 0.3 0.3 {}
T {both inverters start low after reset, so LATP and LATN see the same load whatever is stored} 3600 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 400 0 0 {name=M16 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 370 0 0 {name=l61 lab=VDDA}
C {lab_pin.sym} 3580 400 0 1 {name=l62 lab=LATP}
C {lab_pin.sym} 3620 430 0 0 {name=l63 lab=SETP}
C {lab_pin.sym} 3620 400 0 0 {name=l64 lab=VDDA}
T {threshold low: the latch nodes dip to 0.65 V together at ss_cold} 3670 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 600 0 0 {name=M17 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 570 0 0 {name=l65 lab=SETP}
C {lab_pin.sym} 3580 600 0 1 {name=l66 lab=LATP}
C {lab_pin.sym} 3620 630 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 3620 600 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 400 0 0 {name=M18 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 370 0 0 {name=l69 lab=VDDA}
C {lab_pin.sym} 4780 400 0 1 {name=l70 lab=LATN}
C {lab_pin.sym} 4820 430 0 0 {name=l71 lab=SETN}
C {lab_pin.sym} 4820 400 0 0 {name=l72 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4800 600 0 0 {name=M19 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 570 0 0 {name=l73 lab=SETN}
C {lab_pin.sym} 4780 600 0 1 {name=l74 lab=LATN}
C {lab_pin.sym} 4820 630 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 4820 600 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3600 900 0 0 {name=M20 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 870 0 0 {name=l77 lab=VDDA}
C {lab_pin.sym} 3580 900 0 1 {name=l78 lab=OUTN}
C {lab_pin.sym} 3620 930 0 0 {name=l79 lab=MIDP}
C {lab_pin.sym} 3620 900 0 0 {name=l80 lab=VDDA}
T {nor2: one flip-flop input and a few gates of load} 3670 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 1100 0 0 {name=M21 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1070 0 0 {name=l81 lab=MIDP}
C {lab_pin.sym} 3580 1100 0 1 {name=l82 lab=SETN}
C {lab_pin.sym} 3620 1130 0 0 {name=l83 lab=OUTP}
C {lab_pin.sym} 3620 1100 0 0 {name=l84 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 3600 1300 0 0 {name=M22 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 1270 0 0 {name=l85 lab=OUTP}
C {lab_pin.sym} 3580 1300 0 1 {name=l86 lab=SETN}
C {lab_pin.sym} 3620 1330 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 3620 1300 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4000 1300 0 0 {name=M23 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4020 1270 0 0 {name=l89 lab=OUTP}
C {lab_pin.sym} 3980 1300 0 1 {name=l90 lab=OUTN}
C {lab_pin.sym} 4020 1330 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 4020 1300 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4800 900 0 0 {name=M24 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 870 0 0 {name=l93 lab=VDDA}
C {lab_pin.sym} 4780 900 0 1 {name=l94 lab=OUTP}
C {lab_pin.sym} 4820 930 0 0 {name=l95 lab=MIDN}
C {lab_pin.sym} 4820 900 0 0 {name=l96 lab=VDDA}
T {mirror of the OUTP gate} 4870 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 1100 0 0 {name=M25 L=0.35 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1070 0 0 {name=l97 lab=MIDN}
C {lab_pin.sym} 4780 1100 0 1 {name=l98 lab=SETP}
C {lab_pin.sym} 4820 1130 0 0 {name=l99 lab=OUTN}
C {lab_pin.sym} 4820 1100 0 0 {name=l100 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 4800 1300 0 0 {name=M26 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 1270 0 0 {name=l101 lab=OUTN}
C {lab_pin.sym} 4780 1300 0 1 {name=l102 lab=SETP}
C {lab_pin.sym} 4820 1330 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 4820 1300 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 5200 1300 0 0 {name=M27 L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5220 1270 0 0 {name=l105 lab=OUTN}
C {lab_pin.sym} 5180 1300 0 1 {name=l106 lab=OUTP}
C {lab_pin.sym} 5220 1330 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 5220 1300 0 0 {name=l108 lab=VSS}
