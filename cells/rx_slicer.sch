v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=xp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {12/0.15: 10 mV in 300 ps at ss, offset 3 sigma well under 30 mV} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=0.15 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=xn}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=vref}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {matches M1} 340 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 150 200 0 0 {name=M0 L=0.15 W=12 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 170 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 130 200 0 0 {name=l10 lab=ck}
C {devices/lab_pin.sym} 170 230 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 170 200 0 0 {name=l12 lab=VSS}
T {12 um: a short integration phase, the largest speed lever at ss} 190 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l13 lab=on}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l14 lab=op}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l15 lab=xp}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l16 lab=VSS}
T {1 um: small latch regenerates faster on the light output nodes} 40 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l17 lab=op}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l18 lab=on}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l19 lab=xn}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l20 lab=VSS}
T {matches M3} 340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M5 L=0.15 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l22 lab=op}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l23 lab=on}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l24 lab=VDD}
T {0.7 um: latch pull-up, light load on on} 40 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M6 L=0.15 W=0.7 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l26 lab=on}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l27 lab=op}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l28 lab=VDD}
T {matches M5} 340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -400 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l30 lab=ck}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l31 lab=on}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l32 lab=VDD}
T {0.84 um: on back to VDD within the low half period} -260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l34 lab=ck}
C {devices/lab_pin.sym} 620 -370 0 0 {name=l35 lab=op}
C {devices/lab_pin.sym} 620 -400 0 0 {name=l36 lab=VDD}
T {matches M7} 640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -200 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l38 lab=ck}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l39 lab=xp}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l40 lab=VDD}
T {1 um: xp and the tail fully reset, else the last decision is remembered} -260 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l42 lab=ck}
C {devices/lab_pin.sym} 620 -170 0 0 {name=l43 lab=xn}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l44 lab=VDD}
T {matches M9} 640 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MBSp L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -430 0 0 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l46 lab=on}
C {devices/lab_pin.sym} 820 -370 0 0 {name=l47 lab=set}
C {devices/lab_pin.sym} 820 -400 0 0 {name=l48 lab=VDD}
T {strong pull-up so set rises early in the fall of on} 840 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -250 0 0 {name=MBSn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -280 0 0 {name=l49 lab=set}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l50 lab=on}
C {devices/lab_pin.sym} 820 -220 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 820 -250 0 0 {name=l52 lab=VSS}
T {strong pull-up so set rises early in the fall of on} 840 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MBRp L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 780 0 0 0 {name=l54 lab=op}
C {devices/lab_pin.sym} 820 30 0 0 {name=l55 lab=rst}
C {devices/lab_pin.sym} 820 0 0 0 {name=l56 lab=VDD}
T {matches the set buffer} 840 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MBRn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l57 lab=rst}
C {devices/lab_pin.sym} 780 150 0 0 {name=l58 lab=op}
C {devices/lab_pin.sym} 820 180 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 820 150 0 0 {name=l60 lab=VSS}
T {matches the set buffer} 840 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MBSNp L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l62 lab=set}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l63 lab=setn}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l64 lab=VDD}
T {strong pull-down, only its falling edge is timed} 1040 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=MBSNn L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l65 lab=setn}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l66 lab=set}
C {devices/lab_pin.sym} 1020 -220 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l68 lab=VSS}
T {strong pull-down, only its falling edge is timed} 1040 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MBRNp L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 980 0 0 0 {name=l70 lab=rst}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l71 lab=rstn}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l72 lab=VDD}
T {matches the other second buffer} 1040 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 150 0 0 {name=MBRNn L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 120 0 0 {name=l73 lab=rstn}
C {devices/lab_pin.sym} 980 150 0 0 {name=l74 lab=rst}
C {devices/lab_pin.sym} 1020 180 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l76 lab=VSS}
T {matches the other second buffer} 1040 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MQp L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -430 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l78 lab=setn}
C {devices/lab_pin.sym} 1320 -370 0 0 {name=l79 lab=q}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l80 lab=VDD}
T {3 um: q rise within the 300 ps at ss} 1340 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MQn L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -230 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l82 lab=rst}
C {devices/lab_pin.sym} 1320 -170 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l84 lab=VSS}
T {1.5 um: q fall matched to the rise} 1340 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MQBp L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l86 lab=rstn}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l87 lab=qb}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l88 lab=VDD}
T {matches MQp} 1640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MQBn L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -230 0 0 {name=l89 lab=qb}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l90 lab=set}
C {devices/lab_pin.sym} 1620 -170 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1620 -200 0 0 {name=l92 lab=VSS}
T {matches MQn} 1640 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -400 0 0 {name=MKQp L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -430 0 0 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 1880 -400 0 0 {name=l94 lab=qb}
C {devices/lab_pin.sym} 1920 -370 0 0 {name=l95 lab=q}
C {devices/lab_pin.sym} 1920 -400 0 0 {name=l96 lab=VDD}
T {keeper, L=0.5 so the drivers win} 1940 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -250 0 0 {name=MKQn L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -280 0 0 {name=l97 lab=q}
C {devices/lab_pin.sym} 1880 -250 0 0 {name=l98 lab=qb}
C {devices/lab_pin.sym} 1920 -220 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1920 -250 0 0 {name=l100 lab=VSS}
T {keeper, L=0.5 so the drivers win} 1940 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MKQBp L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 0 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l102 lab=q}
C {devices/lab_pin.sym} 1920 30 0 0 {name=l103 lab=qb}
C {devices/lab_pin.sym} 1920 0 0 0 {name=l104 lab=VDD}
T {keeper, L=0.5 so the drivers win} 1940 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 150 0 0 {name=MKQBn L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 120 0 0 {name=l105 lab=qb}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l106 lab=q}
C {devices/lab_pin.sym} 1920 180 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1920 150 0 0 {name=l108 lab=VSS}
T {keeper, L=0.5 so the drivers win} 1940 110 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 100 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -400 200 0 0 {name=p3 lab=ck}
C {devices/opin.sym} -400 300 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 400 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -400 500 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 600 0 0 {name=p7 lab=VSS}
