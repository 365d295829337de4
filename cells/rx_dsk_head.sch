v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M1 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {input buffer off the clock spine, scaled with the chain stages} 40 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l1 lab=out}
C {devices/lab_pin.sym} -20 -150 0 1 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M2 L=0.15 W=1.2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the first chain node about as fast as a chain stage drives the next} 340 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 120 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} 280 150 0 1 {name=l6 lab=in}
C {devices/lab_pin.sym} 320 180 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 150 0 0 {name=l8 lab=VSS}
C {devices/ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -360 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VSS}
