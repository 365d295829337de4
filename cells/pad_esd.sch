v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/diode.sym} 200 100 0 0 {name=D1
model=diode_pw2nd_05v5_esd
area=39
perim=63
spiceprefix=X
}
T {30 x 1.3 um stripe: 63 um of edge for a modest ESD current to VSS. The kit's ESD model adds 54% to the area and 1.1 ohm in series} 230 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 70 0 0 {name=l1 lab=pad}
C {devices/lab_pin.sym} 200 130 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/diode.sym} 200 -100 0 0 {name=D2
model=diode_pd2nw_05v5_esd
area=39
perim=63
spiceprefix=X
}
T {same stripe as D1, toward VDD} 230 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 -130 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 200 -70 0 0 {name=l4 lab=pad}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 100 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {7 x 7 um: about 100 fF, the rest of 200 fF after the diodes at 0.9 V} 530 90 0 0 0.2 0.2 {}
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
