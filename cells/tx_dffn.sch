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
T {clock phase, min size} 240 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l1 lab=ckb}
C {devices/lab_pin.sym} 180 -200 0 1 {name=l2 lab=ck}
C {devices/lab_pin.sym} 220 -170 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 220 -200 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clock phase, 2x nfet for balance} 640 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 1 {name=l6 lab=ck}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l7 lab=ckb}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clock phase, min size} 1040 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l9 lab=ckd}
C {devices/lab_pin.sym} 980 -200 0 1 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M4 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {clock phase, 2x nfet for balance} 1440 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1380 -200 0 1 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l15 lab=ckd}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset is static} 1840 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 -230 0 0 {name=l17 lab=rst}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l18 lab=VDD}
C {devices/lab_pin.sym} 1820 -170 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset is static} 2240 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 -230 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 2180 -200 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 2220 -170 0 0 {name=l23 lab=rst}
C {devices/lab_pin.sym} 2220 -200 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -200 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {master pass gate, min size} 2640 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 2580 -200 0 1 {name=l26 lab=ckd}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l27 lab=d}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {master pass gate, min size} 3040 -260 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l29 lab=d}
C {devices/lab_pin.sym} 2980 -200 0 1 {name=l30 lab=ckb}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l31 lab=a}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {master gate, 2x stack} 240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 180 100 0 1 {name=l34 lab=a}
C {devices/lab_pin.sym} 220 130 0 0 {name=l35 lab=am}
C {devices/lab_pin.sym} 220 100 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {master gate, 2x stack} 640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 70 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 580 100 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 620 130 0 0 {name=l39 lab=am}
C {devices/lab_pin.sym} 620 100 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {master gate, 2x stack} 1040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l41 lab=am}
C {devices/lab_pin.sym} 980 100 0 1 {name=l42 lab=a}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l43 lab=am_x}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 100 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {master gate, 2x stack} 1440 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l45 lab=am_x}
C {devices/lab_pin.sym} 1380 100 0 1 {name=l46 lab=VDD}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak keeper so the pass gate wins} 1840 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l49 lab=af}
C {devices/lab_pin.sym} 1780 100 0 1 {name=l50 lab=am}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 100 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak keeper so the pass gate wins} 2240 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 2180 100 0 1 {name=l54 lab=am}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l55 lab=af}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper pass gate, min size} 2640 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 70 0 0 {name=l57 lab=a}
C {devices/lab_pin.sym} 2580 100 0 1 {name=l58 lab=ckb}
C {devices/lab_pin.sym} 2620 130 0 0 {name=l59 lab=af}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 100 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper pass gate, min size} 3040 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l61 lab=af}
C {devices/lab_pin.sym} 2980 100 0 1 {name=l62 lab=ckd}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l63 lab=a}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slave pass gate, min size} 240 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 370 0 0 {name=l65 lab=s}
C {devices/lab_pin.sym} 180 400 0 1 {name=l66 lab=ckb}
C {devices/lab_pin.sym} 220 430 0 0 {name=l67 lab=am}
C {devices/lab_pin.sym} 220 400 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slave pass gate, min size} 640 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 370 0 0 {name=l69 lab=am}
C {devices/lab_pin.sym} 580 400 0 1 {name=l70 lab=ckd}
C {devices/lab_pin.sym} 620 430 0 0 {name=l71 lab=s}
C {devices/lab_pin.sym} 620 400 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M19 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slave gate, drives the output inverter} 1040 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 980 400 0 1 {name=l74 lab=s}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l75 lab=q_x}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {slave gate, drives the output inverter} 1440 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l77 lab=q_x}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l78 lab=rst}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l79 lab=q}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slave gate, drives the output inverter} 1840 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l82 lab=s}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {slave gate, drives the output inverter} 2240 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 370 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 2180 400 0 1 {name=l86 lab=rst}
C {devices/lab_pin.sym} 2220 430 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2220 400 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {weak keeper so the pass gate wins} 2640 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 370 0 0 {name=l89 lab=sf}
C {devices/lab_pin.sym} 2580 400 0 1 {name=l90 lab=q}
C {devices/lab_pin.sym} 2620 430 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2620 400 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {weak keeper so the pass gate wins} 3040 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 2980 400 0 1 {name=l94 lab=q}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l95 lab=sf}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {keeper pass gate, min size} 240 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 670 0 0 {name=l97 lab=s}
C {devices/lab_pin.sym} 180 700 0 1 {name=l98 lab=ckd}
C {devices/lab_pin.sym} 220 730 0 0 {name=l99 lab=sf}
C {devices/lab_pin.sym} 220 700 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 700 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeper pass gate, min size} 640 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 670 0 0 {name=l101 lab=sf}
C {devices/lab_pin.sym} 580 700 0 1 {name=l102 lab=ckb}
C {devices/lab_pin.sym} 620 730 0 0 {name=l103 lab=s}
C {devices/lab_pin.sym} 620 700 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=M27 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {inverted output} 1040 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 670 0 0 {name=l105 lab=qb}
C {devices/lab_pin.sym} 980 700 0 1 {name=l106 lab=q}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 700 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {inverted output, 2x nfet for balance} 1440 640 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 670 0 0 {name=l109 lab=VDD}
C {devices/lab_pin.sym} 1380 700 0 1 {name=l110 lab=q}
C {devices/lab_pin.sym} 1420 730 0 0 {name=l111 lab=qb}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l112 lab=VDD}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=ck}
C {devices/opin.sym} -300 -120 0 0 {name=p3 lab=q}
C {devices/iopin.sym} -300 -80 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 -40 0 0 {name=p5 lab=VSS}
