v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=TOPP}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=TOPN}
C {iopin.sym} -600 -340 0 0 {name=p3 lab=VCM}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=RST}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=RSTB}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VDD}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=TOPP}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=RST}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VCM}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {lvt: 0.75 V leaves nfet_01v8 almost no overdrive at ss_cold; L 0.5, not 0.15, to cut its leakage at ff 125 C} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=VCM}
C {lab_pin.sym} -20 200 0 1 {name=l6 lab=RSTB}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=TOPP}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
T {standard-Vt pfet: off with its gate only 0.14 V above a top plate at 1.48 V (1.62 V supply), an lvt one leaked 9 LSB at ff 125 C} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=TOPN}
C {lab_pin.sym} 580 0 0 1 {name=l10 lab=RST}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VCM}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {mirror of M1 and M2 for TOPN} 670 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=M4 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l13 lab=VCM}
C {lab_pin.sym} 580 200 0 1 {name=l14 lab=RSTB}
C {lab_pin.sym} 620 230 0 0 {name=l15 lab=TOPN}
C {lab_pin.sym} 620 200 0 0 {name=l16 lab=VDD}
T {} 670 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=TOPP}
C {lab_pin.sym} 1180 0 0 1 {name=l18 lab=RST}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=TOPN}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
T {short carries the differential tracking current; L 0.5: at 0.15 it leaked 1.2 nA between plates at the rails (ff 125 C)} 1270 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M6 L=0.35 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l21 lab=TOPN}
C {lab_pin.sym} 1180 200 0 1 {name=l22 lab=RSTB}
C {lab_pin.sym} 1220 230 0 0 {name=l23 lab=TOPP}
C {lab_pin.sym} 1220 200 0 0 {name=l24 lab=VDD}
T {nf=1, so drain and source areas match} 1270 190 0 0 0.2 0.2 {}
