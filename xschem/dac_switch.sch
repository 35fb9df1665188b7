v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=BOT}
C {ipin.sym} -600 -370 0 0 {name=p2 lab=D}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=HOLD}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=HOLDB}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VREFP}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VREFN}
C {iopin.sym} -600 -220 0 0 {name=p7 lab=VDD}
C {iopin.sym} -600 -190 0 0 {name=p8 lab=VSS}
T {nand(D, HOLD) drives the VREFP switch} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=UPB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {minimum width, one switch gate of load} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=HOLD}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=UPB}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
T {} 370 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=UPB}
C {lab_pin.sym} -20 200 0 1 {name=l10 lab=D}
C {lab_pin.sym} 20 230 0 0 {name=l11 lab=NAND_MID}
C {lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
T {series pair left at minimum for the same load} 70 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l13 lab=NAND_MID}
C {lab_pin.sym} -20 400 0 1 {name=l14 lab=HOLD}
C {lab_pin.sym} 20 430 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l16 lab=VSS}
T {} 70 390 0 0 0.2 0.2 {}
T {nor(D, HOLDB) drives the VREFN switch} 700 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 680 0 0 1 {name=l18 lab=HOLDB}
C {lab_pin.sym} 720 30 0 0 {name=l19 lab=NOR_MID}
C {lab_pin.sym} 720 0 0 0 {name=l20 lab=VDD}
T {minimum width, DOWN drives one small gate} 770 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 170 0 0 {name=l21 lab=NOR_MID}
C {lab_pin.sym} 680 200 0 1 {name=l22 lab=D}
C {lab_pin.sym} 720 230 0 0 {name=l23 lab=DOWN}
C {lab_pin.sym} 720 200 0 0 {name=l24 lab=VDD}
T {} 770 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 400 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 370 0 0 {name=l25 lab=DOWN}
C {lab_pin.sym} 680 400 0 1 {name=l26 lab=D}
C {lab_pin.sym} 720 430 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 720 400 0 0 {name=l28 lab=VSS}
T {} 770 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l29 lab=DOWN}
C {lab_pin.sym} 980 400 0 1 {name=l30 lab=HOLDB}
C {lab_pin.sym} 1020 430 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l32 lab=VSS}
T {} 1070 390 0 0 0.2 0.2 {}
T {reference switches} 1400 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l33 lab=VREFP}
C {lab_pin.sym} 1380 0 0 1 {name=l34 lab=UPB}
C {lab_pin.sym} 1420 30 0 0 {name=l35 lab=BOT}
C {lab_pin.sym} 1420 0 0 0 {name=l36 lab=VDD}
T {6 kOhm at ss_cold; at 0.42 um the trials of a conversion did not settle at ss_cold} 1470 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l37 lab=BOT}
C {lab_pin.sym} 1380 300 0 1 {name=l38 lab=DOWN}
C {lab_pin.sym} 1420 330 0 0 {name=l39 lab=VREFN}
C {lab_pin.sym} 1420 300 0 0 {name=l40 lab=VSS}
T {2 kOhm at ss_cold; kept small for less gate load on DOWN} 1470 290 0 0 0.2 0.2 {}
