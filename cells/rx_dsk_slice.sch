v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M1 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum stacks: eight slices and the node load set the interpolated edge} 40 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l1 lab=xa}
C {devices/lab_pin.sym} -20 -150 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M2 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enables input a while sel is low} 340 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l6 lab=sel}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l7 lab=xa}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enables input a while sel is low} 640 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 120 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 580 150 0 1 {name=l10 lab=sel_n}
C {devices/lab_pin.sym} 620 180 0 0 {name=l11 lab=ya}
C {devices/lab_pin.sym} 620 150 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 940 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 120 0 0 {name=l13 lab=ya}
C {devices/lab_pin.sym} 880 150 0 1 {name=l14 lab=a}
C {devices/lab_pin.sym} 920 180 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 920 150 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -550 0 0 {name=M5 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {the same stack for input b} 40 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l17 lab=xb}
C {devices/lab_pin.sym} -20 -550 0 1 {name=l18 lab=b}
C {devices/lab_pin.sym} 20 -520 0 0 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -550 0 0 {name=M6 L=0.15 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {enables input b while sel is high} 340 -580 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -580 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 280 -550 0 1 {name=l22 lab=sel_n}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l23 lab=xb}
C {devices/lab_pin.sym} 320 -550 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {enables input b while sel is high} 640 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 520 0 0 {name=l25 lab=out}
C {devices/lab_pin.sym} 580 550 0 1 {name=l26 lab=sel}
C {devices/lab_pin.sym} 620 580 0 0 {name=l27 lab=yb}
C {devices/lab_pin.sym} 620 550 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum} 940 520 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 520 0 0 {name=l29 lab=yb}
C {devices/lab_pin.sym} 880 550 0 1 {name=l30 lab=b}
C {devices/lab_pin.sym} 920 580 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 920 550 0 0 {name=l32 lab=VSS}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=sel_n}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=VSS}
