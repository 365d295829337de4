v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MC1p L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ck}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {local clock inverse, minimum} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MC1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=VSS}
T {local clock inverse, minimum} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MC2p L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=ckb}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=ckd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=VDD}
T {local clock, so both gate phases switch together} 40 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MC2n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l13 lab=ckd}
C {devices/lab_pin.sym} -20 450 0 0 {name=l14 lab=ckb}
C {devices/lab_pin.sym} 20 480 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 450 0 0 {name=l16 lab=VSS}
T {local clock, so both gate phases switch together} 40 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MT1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l18 lab=ckb}
C {devices/lab_pin.sym} 320 30 0 0 {name=l19 lab=d}
C {devices/lab_pin.sym} 320 0 0 0 {name=l20 lab=VSS}
T {minimum nfet, pfet 1.5x, passes both levels} 340 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MT1p L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l21 lab=d}
C {devices/lab_pin.sym} 480 0 0 0 {name=l22 lab=ckd}
C {devices/lab_pin.sym} 520 30 0 0 {name=l23 lab=n1}
C {devices/lab_pin.sym} 520 0 0 0 {name=l24 lab=VDD}
T {minimum nfet, pfet 1.5x, passes both levels} 540 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MRp L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 600 0 0 {name=l26 lab=rstb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l27 lab=rst}
C {devices/lab_pin.sym} 20 600 0 0 {name=l28 lab=VDD}
T {reset inverse, static} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 750 0 0 {name=MRn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l29 lab=rst}
C {devices/lab_pin.sym} -20 750 0 0 {name=l30 lab=rstb}
C {devices/lab_pin.sym} 20 780 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 750 0 0 {name=l32 lab=VSS}
T {reset inverse, static} 40 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MMNpa L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 680 0 0 0 {name=l34 lab=n1}
C {devices/lab_pin.sym} 720 30 0 0 {name=l35 lab=n2}
C {devices/lab_pin.sym} 720 0 0 0 {name=l36 lab=VDD}
T {drives the slave gate and keeper} 740 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MMNpb L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 880 0 0 0 {name=l38 lab=rstb}
C {devices/lab_pin.sym} 920 30 0 0 {name=l39 lab=n2}
C {devices/lab_pin.sym} 920 0 0 0 {name=l40 lab=VDD}
T {drives the slave gate and keeper} 940 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 150 0 0 {name=MMNna L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 120 0 0 {name=l41 lab=n2}
C {devices/lab_pin.sym} 680 150 0 0 {name=l42 lab=n1}
C {devices/lab_pin.sym} 720 180 0 0 {name=l43 lab=MN_mid}
C {devices/lab_pin.sym} 720 150 0 0 {name=l44 lab=VSS}
T {series pull-down, twice minimum} 740 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=MMNnb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 0 {name=l45 lab=MN_mid}
C {devices/lab_pin.sym} 880 150 0 0 {name=l46 lab=rstb}
C {devices/lab_pin.sym} 920 180 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 920 150 0 0 {name=l48 lab=VSS}
T {series pull-down, twice minimum} 940 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MMKp1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l50 lab=n2}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l51 lab=MK_p}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l52 lab=VDD}
T {minimum keeper, off while its gate is written} 1140 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=MMKp2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 120 0 0 {name=l53 lab=MK_p}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l54 lab=ckb}
C {devices/lab_pin.sym} 1120 180 0 0 {name=l55 lab=n1}
C {devices/lab_pin.sym} 1120 150 0 0 {name=l56 lab=VDD}
T {minimum keeper, off while its gate is written} 1140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MMKn2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 270 0 0 {name=l57 lab=n1}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l58 lab=ckd}
C {devices/lab_pin.sym} 1120 330 0 0 {name=l59 lab=MK_n}
C {devices/lab_pin.sym} 1120 300 0 0 {name=l60 lab=VSS}
T {minimum keeper, off while its gate is written} 1140 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=MMKn1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l61 lab=MK_n}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l62 lab=n2}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l64 lab=VSS}
T {minimum keeper, off while its gate is written} 1140 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MT2n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l65 lab=n3}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l66 lab=ckd}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l67 lab=n2}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l68 lab=VSS}
T {minimum nfet, pfet 1.5x, passes both levels} 1440 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MT2p L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l69 lab=n2}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l70 lab=ckb}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l71 lab=n3}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l72 lab=VDD}
T {minimum nfet, pfet 1.5x, passes both levels} 1640 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MSNpa L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l74 lab=n3}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l75 lab=SN_p}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l76 lab=VDD}
T {series pull-up, twice the pull-down} 1840 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 150 0 0 {name=MSNpb L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 0 0 {name=l77 lab=SN_p}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l78 lab=rst}
C {devices/lab_pin.sym} 1820 180 0 0 {name=l79 lab=q}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l80 lab=VDD}
T {series pull-up, twice the pull-down} 1840 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MSNna L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l81 lab=q}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l82 lab=n3}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l84 lab=VSS}
T {output pull-down for a few flop inputs and wire} 2040 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MSNnb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l85 lab=q}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l86 lab=rst}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l88 lab=VSS}
T {output pull-down for a few flop inputs and wire} 2040 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MQBp L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 0 {name=l89 lab=VDD}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l90 lab=q}
C {devices/lab_pin.sym} 1820 430 0 0 {name=l91 lab=qb}
C {devices/lab_pin.sym} 1820 400 0 0 {name=l92 lab=VDD}
T {divider feedback only} 1840 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 550 0 0 {name=MQBn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 520 0 0 {name=l93 lab=qb}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l94 lab=q}
C {devices/lab_pin.sym} 1820 580 0 0 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l96 lab=VSS}
T {divider feedback only} 1840 510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MSKp1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l98 lab=q}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l99 lab=SK_p}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l100 lab=VDD}
T {minimum keeper, off while its gate is written} 2240 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 150 0 0 {name=MSKp2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 120 0 0 {name=l101 lab=SK_p}
C {devices/lab_pin.sym} 2180 150 0 0 {name=l102 lab=ckd}
C {devices/lab_pin.sym} 2220 180 0 0 {name=l103 lab=n3}
C {devices/lab_pin.sym} 2220 150 0 0 {name=l104 lab=VDD}
T {minimum keeper, off while its gate is written} 2240 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MSKn2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 270 0 0 {name=l105 lab=n3}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l106 lab=ckb}
C {devices/lab_pin.sym} 2220 330 0 0 {name=l107 lab=SK_n}
C {devices/lab_pin.sym} 2220 300 0 0 {name=l108 lab=VSS}
T {minimum keeper, off while its gate is written} 2240 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 450 0 0 {name=MSKn1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 420 0 0 {name=l109 lab=SK_n}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l110 lab=q}
C {devices/lab_pin.sym} 2220 480 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2220 450 0 0 {name=l112 lab=VSS}
T {minimum keeper, off while its gate is written} 2240 410 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 100 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -400 200 0 0 {name=p3 lab=rstb}
C {devices/opin.sym} -400 300 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 400 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -400 500 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 600 0 0 {name=p7 lab=VSS}
