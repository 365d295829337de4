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
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MT1n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l18 lab=ckb}
C {devices/lab_pin.sym} 20 630 0 0 {name=l19 lab=d}
C {devices/lab_pin.sym} 20 600 0 0 {name=l20 lab=VSS}
T {minimum nfet, pfet 1.5x, passes both levels} 40 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MT1p L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l21 lab=d}
C {devices/lab_pin.sym} -20 750 0 0 {name=l22 lab=ckd}
C {devices/lab_pin.sym} 20 780 0 0 {name=l23 lab=n1}
C {devices/lab_pin.sym} 20 750 0 0 {name=l24 lab=VDD}
T {minimum nfet, pfet 1.5x, passes both levels} 40 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MMNpa L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 280 0 0 0 {name=l26 lab=n1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l27 lab=n2}
C {devices/lab_pin.sym} 320 0 0 0 {name=l28 lab=VDD}
T {drives the slave gate and keeper} 340 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=MMNpb L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 280 150 0 0 {name=l30 lab=rstb}
C {devices/lab_pin.sym} 320 180 0 0 {name=l31 lab=n2}
C {devices/lab_pin.sym} 320 150 0 0 {name=l32 lab=VDD}
T {drives the slave gate and keeper} 340 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MMNna L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l33 lab=n2}
C {devices/lab_pin.sym} 280 300 0 0 {name=l34 lab=n1}
C {devices/lab_pin.sym} 320 330 0 0 {name=l35 lab=MN_mid}
C {devices/lab_pin.sym} 320 300 0 0 {name=l36 lab=VSS}
T {series pull-down, twice minimum} 340 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MMNnb L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 0 {name=l37 lab=MN_mid}
C {devices/lab_pin.sym} 280 450 0 0 {name=l38 lab=rstb}
C {devices/lab_pin.sym} 320 480 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 450 0 0 {name=l40 lab=VSS}
T {series pull-down, twice minimum} 340 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MMKp1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} 280 600 0 0 {name=l42 lab=n2}
C {devices/lab_pin.sym} 320 630 0 0 {name=l43 lab=MK_p}
C {devices/lab_pin.sym} 320 600 0 0 {name=l44 lab=VDD}
T {minimum keeper, off while its gate is written} 340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 750 0 0 {name=MMKp2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l45 lab=MK_p}
C {devices/lab_pin.sym} 280 750 0 0 {name=l46 lab=ckb}
C {devices/lab_pin.sym} 320 780 0 0 {name=l47 lab=n1}
C {devices/lab_pin.sym} 320 750 0 0 {name=l48 lab=VDD}
T {minimum keeper, off while its gate is written} 340 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MMKn2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l49 lab=n1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l50 lab=ckd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l51 lab=MK_n}
C {devices/lab_pin.sym} 620 0 0 0 {name=l52 lab=VSS}
T {minimum keeper, off while its gate is written} 640 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MMKn1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l53 lab=MK_n}
C {devices/lab_pin.sym} 580 150 0 0 {name=l54 lab=n2}
C {devices/lab_pin.sym} 620 180 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 620 150 0 0 {name=l56 lab=VSS}
T {minimum keeper, off while its gate is written} 640 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MT2n L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l57 lab=n3}
C {devices/lab_pin.sym} 580 300 0 0 {name=l58 lab=ckd}
C {devices/lab_pin.sym} 620 330 0 0 {name=l59 lab=n2}
C {devices/lab_pin.sym} 620 300 0 0 {name=l60 lab=VSS}
T {minimum nfet, pfet 1.5x, passes both levels} 640 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MT2p L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 0 {name=l61 lab=n2}
C {devices/lab_pin.sym} 580 450 0 0 {name=l62 lab=ckb}
C {devices/lab_pin.sym} 620 480 0 0 {name=l63 lab=n3}
C {devices/lab_pin.sym} 620 450 0 0 {name=l64 lab=VDD}
T {minimum nfet, pfet 1.5x, passes both levels} 640 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MRS L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l65 lab=VDD}
C {devices/lab_pin.sym} 580 600 0 0 {name=l66 lab=rstb}
C {devices/lab_pin.sym} 620 630 0 0 {name=l67 lab=n3}
C {devices/lab_pin.sym} 620 600 0 0 {name=l68 lab=VDD}
T {holds the slave high in reset, so q is low whatever the clock; minimum, its keeper's pull-down is cut} 640 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 750 0 0 {name=MOp L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 580 750 0 0 {name=l70 lab=n3}
C {devices/lab_pin.sym} 620 780 0 0 {name=l71 lab=q}
C {devices/lab_pin.sym} 620 750 0 0 {name=l72 lab=VDD}
T {one pull-up in place of a series pair, which took up to 0.84 ns to raise q at ss and -20 C} 640 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MOn L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l73 lab=q}
C {devices/lab_pin.sym} 880 0 0 0 {name=l74 lab=n3}
C {devices/lab_pin.sym} 920 30 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 0 {name=l76 lab=VSS}
T {output pull-down for a few flop inputs and wire} 940 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 150 0 0 {name=MQBp L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 0 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 880 150 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 920 180 0 0 {name=l79 lab=qb}
C {devices/lab_pin.sym} 920 150 0 0 {name=l80 lab=VDD}
T {divider feedback only} 940 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MQBn L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l81 lab=qb}
C {devices/lab_pin.sym} 880 300 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 920 330 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 920 300 0 0 {name=l84 lab=VSS}
T {divider feedback only} 940 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 450 0 0 {name=MSKp1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 0 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 880 450 0 0 {name=l86 lab=q}
C {devices/lab_pin.sym} 920 480 0 0 {name=l87 lab=SK_p}
C {devices/lab_pin.sym} 920 450 0 0 {name=l88 lab=VDD}
T {minimum keeper, off while its gate is written} 940 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MSKp2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 570 0 0 {name=l89 lab=SK_p}
C {devices/lab_pin.sym} 880 600 0 0 {name=l90 lab=ckd}
C {devices/lab_pin.sym} 920 630 0 0 {name=l91 lab=n3}
C {devices/lab_pin.sym} 920 600 0 0 {name=l92 lab=VDD}
T {minimum keeper, off while its gate is written} 940 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 750 0 0 {name=MSKn2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 720 0 0 {name=l93 lab=n3}
C {devices/lab_pin.sym} 880 750 0 0 {name=l94 lab=ckb}
C {devices/lab_pin.sym} 920 780 0 0 {name=l95 lab=SK_n}
C {devices/lab_pin.sym} 920 750 0 0 {name=l96 lab=VSS}
T {minimum keeper, off while its gate is written} 940 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MSKn1 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l97 lab=SK_n}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l98 lab=q}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l99 lab=SK_r}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l100 lab=VSS}
T {minimum keeper, off while its gate is written} 1240 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MSKn3 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l101 lab=SK_r}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l102 lab=rstb}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l104 lab=VSS}
T {cuts the keeper's pull-down in reset, minimum} 1240 110 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -400 100 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -400 200 0 0 {name=p3 lab=rstb}
C {devices/opin.sym} -400 300 0 0 {name=p4 lab=q}
C {devices/opin.sym} -400 400 0 0 {name=p5 lab=qb}
C {devices/iopin.sym} -400 500 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -400 600 0 0 {name=p7 lab=VSS}
