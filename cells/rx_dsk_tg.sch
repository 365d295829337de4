v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tree switch, small enough to load a tap lightly} 40 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 0 {name=l1 lab=b}
C {devices/lab_pin.sym} -20 150 0 1 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 180 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 150 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M2 L=0.15 W=2.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.4 times the nfet, so the on resistance holds over the swing} 340 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l6 lab=en_n}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l8 lab=VDD}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=a}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=en_n}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -200 0 0 {name=p6 lab=VSS}
