v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clock phase, min size} 240 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 lab=ckb}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l2 lab=ck}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clock phase, 2x nfet for balance} 640 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l6 lab=ck}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l7 lab=ckb}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {input pass gate, 2x for a fast latch} 1040 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l9 lab=x}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l11 lab=d}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input pass gate, 2x for a fast latch} 1440 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l13 lab=d}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l14 lab=ck}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {stores the bit, drives the output stage} 1840 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l17 lab=xb}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l18 lab=x}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M6 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {stores the bit, 2x nfet for balance} 2240 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 2180 -200 0 1 {name=l22 lab=x}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l23 lab=xb}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak keeper so the pass gate wins} 2640 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l25 lab=xf}
C {devices/lab_pin.sym} 2580 -200 0 1 {name=l26 lab=xb}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak keeper so the pass gate wins} 3040 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 2980 -200 0 1 {name=l30 lab=xb}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l31 lab=xf}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper pass gate, min size} 240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 180 100 0 1 {name=l34 lab=ck}
C {devices/lab_pin.sym} 220 130 0 0 {name=l35 lab=xf}
C {devices/lab_pin.sym} 220 100 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper pass gate, min size} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 70 0 0 {name=l37 lab=xf}
C {devices/lab_pin.sym} 580 100 0 1 {name=l38 lab=ckb}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 lab=x}
C {devices/lab_pin.sym} 620 100 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {output drive for the next stage} 1040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l41 lab=q}
C {devices/lab_pin.sym} 980 100 0 1 {name=l42 lab=xb}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {output drive, 2x nfet for balance} 1440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l46 lab=xb}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l47 lab=q}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l48 lab=VDD}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=VSS}
