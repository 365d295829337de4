v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M1 L=0.265 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {one fine unit; 0.265 um long so that it weighs half a group device of 0.505 um} 40 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1 lab=on_n}
C {devices/lab_pin.sym} -20 150 0 1 {name=l2 lab=node}
C {devices/lab_pin.sym} 20 180 0 0 {name=l3 lab=on_n}
C {devices/lab_pin.sym} 20 150 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M2 L=0.265 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same size as the nfet, so each loads its half of the swing alike} 340 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l5 lab=on}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l6 lab=node}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l7 lab=on}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l8 lab=VDD}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=node}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=on}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=on_n}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VSS}
