v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=A}
C {iopin.sym} -600 -370 0 0 {name=p2 lab=B}
C {ipin.sym} -600 -340 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -310 0 0 {name=p4 lab=ENB}
C {iopin.sym} -600 -280 0 0 {name=p5 lab=VDD}
C {iopin.sym} -600 -250 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 1 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=B}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {lvt: plain nfet_01v8 gives 80 kOhm near 0.8 V at ss_cold} 70 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=A}
C {lab_pin.sym} -20 200 0 1 {name=l6 lab=ENB}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=B}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
T {W 1 to keep the ENB load small, L at the lvt minimum; pair is 28 kOhm worst at ss_cold, 31 ns on 32 units} 70 190 0 0 0.2 0.2 {}
