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
T {static enable} 240 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {static enable} 640 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l6 lab=en}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l7 lab=enb}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=M3 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pre-driver, fanout 4 to the output pfet} 1040 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l10 lab=q}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l11 lab=pg}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M4 L=0.15 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pre-driver, fanout 4 to the output pfet} 1440 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l14 lab=en}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l15 lab=pg}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M5 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pre-driver, fanout 4 to the output pfet} 1840 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l17 lab=pg}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l18 lab=q}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l19 lab=pg_x}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=M6 L=0.15 W=6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pre-driver, fanout 4 to the output pfet} 2240 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l21 lab=pg_x}
C {devices/lab_pin.sym} 2180 -200 0 1 {name=l22 lab=en}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=M7 L=0.15 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pre-driver, fanout 4 to the output nfet} 2640 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 2580 -200 0 1 {name=l26 lab=q}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l27 lab=ng_x}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=M8 L=0.15 W=32 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pre-driver, fanout 4 to the output nfet} 3040 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l29 lab=ng_x}
C {devices/lab_pin.sym} 2980 -200 0 1 {name=l30 lab=enb}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l31 lab=ng}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M9 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pre-driver, fanout 4 to the output nfet} 240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 0 {name=l33 lab=ng}
C {devices/lab_pin.sym} 180 100 0 1 {name=l34 lab=q}
C {devices/lab_pin.sym} 220 130 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pre-driver, fanout 4 to the output nfet} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 70 0 0 {name=l37 lab=ng}
C {devices/lab_pin.sym} 580 100 0 1 {name=l38 lab=enb}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=M11 L=0.15 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {pull-up switch, about 60 ohm at tt, spreads like the poly} 1040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 980 100 0 1 {name=l42 lab=pg}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l43 lab=xp}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/res_high_po_5p73.sym} 1400 100 0 0 {name=R1 L=2.86 model=res_high_po_5p73 spiceprefix=X mult=1}
T {about 235 ohm, pull-up leg near 295 ohm} 1440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 70 0 0 {name=l45 lab=xp}
C {devices/lab_pin.sym} 1400 130 0 0 {name=l46 lab=pad}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l47 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M12 L=0.15 W=40 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pull-down switch, about 25 ohm at tt, kept small as it spreads 2x} 1840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l48 lab=xn}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l49 lab=ng}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l50 lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/res_high_po_5p73.sym} 2200 100 0 0 {name=R2 L=3.55 model=res_high_po_5p73 spiceprefix=X mult=1}
T {about 270 ohm, pull-down leg near 295 ohm} 2240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2200 70 0 0 {name=l52 lab=xn}
C {devices/lab_pin.sym} 2200 130 0 0 {name=l53 lab=pad}
C {devices/lab_pin.sym} 2180 100 0 1 {name=l54 lab=VSS}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=q}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=pad}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=VSS}
