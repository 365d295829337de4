v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: static gate, settles within a word} 40 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=enable}
C {devices/lab_pin.sym} -20 0 0 1 {name=l2 lab=full_n}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=pull}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: static gate} 40 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=pull}
C {devices/lab_pin.sym} -20 150 0 1 {name=l6 lab=open_n}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: static gate} 240 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 120 0 0 {name=l9 lab=pull}
C {devices/lab_pin.sym} 180 150 0 1 {name=l10 lab=column_n}
C {devices/lab_pin.sym} 220 180 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 150 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: static gate} 40 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l13 lab=enable}
C {devices/lab_pin.sym} -20 -300 0 1 {name=l14 lab=full_n}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -300 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: static gate} 240 -330 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -330 0 0 {name=l17 lab=enable}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l18 lab=open_n}
C {devices/lab_pin.sym} 220 -270 0 0 {name=l19 lab=stack}
C {devices/lab_pin.sym} 220 -300 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -450 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: static gate} 240 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -480 0 0 {name=l21 lab=stack}
C {devices/lab_pin.sym} 180 -450 0 1 {name=l22 lab=column_n}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: its drain is the fixed load on the stage} 540 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l25 lab=node}
C {devices/lab_pin.sym} 480 0 0 1 {name=l26 lab=enable}
C {devices/lab_pin.sym} 520 30 0 0 {name=l27 lab=load}
C {devices/lab_pin.sym} 520 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {kit minimum, 2.8 fF sets the step} 740 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l29 lab=load}
C {devices/lab_pin.sym} 700 30 0 0 {name=l30 lab=VSS}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=full_n}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=open_n}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=column_n}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=node}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
