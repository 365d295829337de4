v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2.5 times the nfet, so rise and fall match at code 0} 40 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -180 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 -150 0 1 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -150 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=1.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sets about 4 ps a unit and the slew of a full row} 40 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 150 0 1 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum, drives the extra switch as group 0 is driven} 340 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l10 lab=full_n}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l11 lab=full}
C {devices/lab_pin.sym} 320 -150 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum, drives the extra switch as group 0 is driven} 340 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 120 0 0 {name=l13 lab=full}
C {devices/lab_pin.sym} 280 150 0 1 {name=l14 lab=full_n}
C {devices/lab_pin.sym} 320 180 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 320 150 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 -450 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: static gate, sets the unit's own gate drive} 740 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 680 -450 0 1 {name=l18 lab=full_n}
C {devices/lab_pin.sym} 720 -420 0 0 {name=l19 lab=enable0}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -600 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: static gate, sets the unit's own gate drive} 940 -630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 880 -600 0 1 {name=l22 lab=above_n}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l23 lab=stack0}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -450 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {minimum: static gate, sets the unit's own gate drive} 940 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l25 lab=stack0}
C {devices/lab_pin.sym} 880 -450 0 1 {name=l26 lab=b0_n}
C {devices/lab_pin.sym} 920 -420 0 0 {name=l27 lab=enable0}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: static gate, sets the unit's own gate drive} 740 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l29 lab=enable0}
C {devices/lab_pin.sym} 680 -150 0 1 {name=l30 lab=full_n}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l31 lab=pull0}
C {devices/lab_pin.sym} 720 -150 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: static gate, sets the unit's own gate drive} 740 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l33 lab=pull0}
C {devices/lab_pin.sym} 680 0 0 1 {name=l34 lab=above_n}
C {devices/lab_pin.sym} 720 30 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 720 0 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {minimum: static gate, sets the unit's own gate drive} 940 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l37 lab=pull0}
C {devices/lab_pin.sym} 880 0 0 1 {name=l38 lab=b0_n}
C {devices/lab_pin.sym} 920 30 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -450 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 x minimum, scaled with its switch} 1140 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -480 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 1080 -450 0 1 {name=l42 lab=full_n}
C {devices/lab_pin.sym} 1120 -420 0 0 {name=l43 lab=enable1}
C {devices/lab_pin.sym} 1120 -450 0 0 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -600 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 x minimum, scaled with its switch} 1340 -630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -630 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 1280 -600 0 1 {name=l46 lab=above_n}
C {devices/lab_pin.sym} 1320 -570 0 0 {name=l47 lab=stack1}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -450 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {2 x minimum, scaled with its switch} 1340 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l49 lab=stack1}
C {devices/lab_pin.sym} 1280 -450 0 1 {name=l50 lab=b1_n}
C {devices/lab_pin.sym} 1320 -420 0 0 {name=l51 lab=enable1}
C {devices/lab_pin.sym} 1320 -450 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -150 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 x minimum, scaled with its switch} 1140 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -180 0 0 {name=l53 lab=enable1}
C {devices/lab_pin.sym} 1080 -150 0 1 {name=l54 lab=full_n}
C {devices/lab_pin.sym} 1120 -120 0 0 {name=l55 lab=pull1}
C {devices/lab_pin.sym} 1120 -150 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 x minimum, scaled with its switch} 1140 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l57 lab=pull1}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l58 lab=above_n}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 x minimum, scaled with its switch} 1340 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l61 lab=pull1}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l62 lab=b1_n}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1320 0 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -450 0 0 {name=M17 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 x minimum, scaled with its switch} 1540 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 1480 -450 0 1 {name=l66 lab=full_n}
C {devices/lab_pin.sym} 1520 -420 0 0 {name=l67 lab=enable2}
C {devices/lab_pin.sym} 1520 -450 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -600 0 0 {name=M18 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 x minimum, scaled with its switch} 1740 -630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -630 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 1680 -600 0 1 {name=l70 lab=above_n}
C {devices/lab_pin.sym} 1720 -570 0 0 {name=l71 lab=stack2}
C {devices/lab_pin.sym} 1720 -600 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -450 0 0 {name=M19 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {4 x minimum, scaled with its switch} 1740 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -480 0 0 {name=l73 lab=stack2}
C {devices/lab_pin.sym} 1680 -450 0 1 {name=l74 lab=b2_n}
C {devices/lab_pin.sym} 1720 -420 0 0 {name=l75 lab=enable2}
C {devices/lab_pin.sym} 1720 -450 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -150 0 0 {name=M20 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 x minimum, scaled with its switch} 1540 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -180 0 0 {name=l77 lab=enable2}
C {devices/lab_pin.sym} 1480 -150 0 1 {name=l78 lab=full_n}
C {devices/lab_pin.sym} 1520 -120 0 0 {name=l79 lab=pull2}
C {devices/lab_pin.sym} 1520 -150 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M21 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 x minimum, scaled with its switch} 1540 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l81 lab=pull2}
C {devices/lab_pin.sym} 1480 0 0 1 {name=l82 lab=above_n}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M22 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 x minimum, scaled with its switch} 1740 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1720 -30 0 0 {name=l85 lab=pull2}
C {devices/lab_pin.sym} 1680 0 0 1 {name=l86 lab=b2_n}
C {devices/lab_pin.sym} 1720 30 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1720 0 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -450 0 0 {name=M23 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8 x minimum, scaled with its switch} 1940 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -480 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1880 -450 0 1 {name=l90 lab=full_n}
C {devices/lab_pin.sym} 1920 -420 0 0 {name=l91 lab=enable3}
C {devices/lab_pin.sym} 1920 -450 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -600 0 0 {name=M24 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8 x minimum, scaled with its switch} 2140 -630 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -630 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2080 -600 0 1 {name=l94 lab=above_n}
C {devices/lab_pin.sym} 2120 -570 0 0 {name=l95 lab=stack3}
C {devices/lab_pin.sym} 2120 -600 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -450 0 0 {name=M25 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {8 x minimum, scaled with its switch} 2140 -480 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -480 0 0 {name=l97 lab=stack3}
C {devices/lab_pin.sym} 2080 -450 0 1 {name=l98 lab=b3_n}
C {devices/lab_pin.sym} 2120 -420 0 0 {name=l99 lab=enable3}
C {devices/lab_pin.sym} 2120 -450 0 0 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -150 0 0 {name=M26 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 x minimum, scaled with its switch} 1940 -180 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -180 0 0 {name=l101 lab=enable3}
C {devices/lab_pin.sym} 1880 -150 0 1 {name=l102 lab=full_n}
C {devices/lab_pin.sym} 1920 -120 0 0 {name=l103 lab=pull3}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M27 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 x minimum, scaled with its switch} 1940 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l105 lab=pull3}
C {devices/lab_pin.sym} 1880 0 0 1 {name=l106 lab=above_n}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M28 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 x minimum, scaled with its switch} 2140 -30 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l109 lab=pull3}
C {devices/lab_pin.sym} 2080 0 0 1 {name=l110 lab=b3_n}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 300 0 0 {name=M29 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42 um for one unit, its RC well inside an edge} 740 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 720 270 0 0 {name=l113 lab=load0}
C {devices/lab_pin.sym} 680 300 0 1 {name=l114 lab=enable0}
C {devices/lab_pin.sym} 720 330 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 720 300 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=M30 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {2 x 0.42 um for 2 units, same RC as one unit} 1140 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l117 lab=load1}
C {devices/lab_pin.sym} 1080 300 0 1 {name=l118 lab=enable1}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M31 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {4 x 0.42 um for 4 units, same RC as one unit} 1540 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l121 lab=load2}
C {devices/lab_pin.sym} 1480 300 0 1 {name=l122 lab=enable2}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=M32 L=0.15 W=3.36 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {8 x 0.42 um for 8 units, same RC as one unit} 1940 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l125 lab=load3}
C {devices/lab_pin.sym} 1880 300 0 1 {name=l126 lab=enable3}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {0.42 um for one unit, as group 0} 2440 270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l129 lab=loadx}
C {devices/lab_pin.sym} 2380 300 0 1 {name=l130 lab=full}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l132 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
T {kit minimum, 2.8 fF sets the step} 40 570 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 570 0 0 {name=l133 lab=out}
C {devices/lab_pin.sym} 0 630 0 0 {name=l134 lab=load0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 600 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 150 570 0 0 {name=l135 lab=out}
C {devices/lab_pin.sym} 150 630 0 0 {name=l136 lab=load1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C3 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l137 lab=out}
C {devices/lab_pin.sym} 300 630 0 0 {name=l138 lab=load1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 600 0 0 {name=C4 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 570 0 0 {name=l139 lab=out}
C {devices/lab_pin.sym} 450 630 0 0 {name=l140 lab=load2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C5 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l141 lab=out}
C {devices/lab_pin.sym} 600 630 0 0 {name=l142 lab=load2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 600 0 0 {name=C6 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 570 0 0 {name=l143 lab=out}
C {devices/lab_pin.sym} 750 630 0 0 {name=l144 lab=load2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=C7 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 0 {name=l145 lab=out}
C {devices/lab_pin.sym} 900 630 0 0 {name=l146 lab=load2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 600 0 0 {name=C8 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1050 570 0 0 {name=l147 lab=out}
C {devices/lab_pin.sym} 1050 630 0 0 {name=l148 lab=load3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C9 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l149 lab=out}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l150 lab=load3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1350 600 0 0 {name=C10 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1350 570 0 0 {name=l151 lab=out}
C {devices/lab_pin.sym} 1350 630 0 0 {name=l152 lab=load3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 600 0 0 {name=C11 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l153 lab=out}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l154 lab=load3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 600 0 0 {name=C12 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 570 0 0 {name=l155 lab=out}
C {devices/lab_pin.sym} 1650 630 0 0 {name=l156 lab=load3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=C13 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l157 lab=out}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l158 lab=load3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 600 0 0 {name=C14 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 570 0 0 {name=l159 lab=out}
C {devices/lab_pin.sym} 1950 630 0 0 {name=l160 lab=load3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 600 0 0 {name=C15 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 570 0 0 {name=l161 lab=out}
C {devices/lab_pin.sym} 2100 630 0 0 {name=l162 lab=load3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 600 0 0 {name=C16 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2250 570 0 0 {name=l163 lab=out}
C {devices/lab_pin.sym} 2250 630 0 0 {name=l164 lab=loadx}
C {devices/ipin.sym} -400 -700 0 0 {name=p1 lab=in}
C {devices/opin.sym} -400 -660 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=full_n}
C {devices/ipin.sym} -400 -580 0 0 {name=p4 lab=above_n}
C {devices/ipin.sym} -400 -540 0 0 {name=p5 lab=b0_n}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=b1_n}
C {devices/ipin.sym} -400 -460 0 0 {name=p7 lab=b2_n}
C {devices/ipin.sym} -400 -420 0 0 {name=p8 lab=b3_n}
C {devices/iopin.sym} -400 -380 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -400 -340 0 0 {name=p10 lab=VSS}
