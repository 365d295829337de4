v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M1 L=0.5 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate-grounded clamp to VSS: 24 um of drain junction in six fingers, 0.5 um long to keep it off and slow to snap back} 240 70 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 180 100 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 220 130 0 0 {name=l10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M2 L=0.5 W=24 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gate-to-VDD clamp to VDD, the same size as M1} 240 -130 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l4 lab=pad}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=C1 model=cap_mim_m3_1 W=9.2 L=9.2 MF=1 spiceprefix=X}
T {9.2 x 9.2 um: about 175 fF, the rest of 200 fF after the clamp junctions at 0.9 V} 530 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 70 0 0 {name=l5 lab=pad}
C {devices/lab_pin.sym} 500 130 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_generic_m3.sym} 500 -100 0 0 {name=R1
W=2
L=10
model=res_generic_m3
mult=1}
T {2 x 10 um metal 3 strap to the core side, about 0.2 ohm} 530 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -130 0 0 {name=l7 lab=pad}
C {devices/lab_pin.sym} 500 -70 0 0 {name=l8 lab=core}
C {devices/iopin.sym} 50 -200 0 0 {name=p1 lab=pad}
C {devices/iopin.sym} 50 -160 0 0 {name=p2 lab=core}
C {devices/iopin.sym} 50 160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 50 200 0 0 {name=p4 lab=VSS}
