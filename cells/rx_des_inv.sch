v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIp L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {2x minimum: clock fan-out of up to eight flops} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MIn L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=y}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {2x minimum: clock fan-out of up to eight flops} 40 110 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} -400 100 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -400 200 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 300 0 0 {name=p4 lab=VSS}
