* Haskew package channel: 10 mm, 50-ohm microstrip as a 20-section RLGC ladder

* Section values. Each section is 1/20 of the 10 mm line, 3.25 ps of the 65 ps delay.
* 50 ohm x 3.25 ps, less the skin branches' own inductance at 1 GHz
.param channel_lext = 57.6p
* conductor resistance at DC, trimmed in ngspice for 3.0 dB at 1 GHz between 50-ohm ends.
* That is 32 ohm over 10 mm, as on fine-line routing, so most of the 3 dB is already there at DC
* (2.4 dB). A wide trace would need a loss tangent above 1 to lose 3 dB in 65 ps.
.param channel_rdc = 1.62
* skin branches: least-squares fit of rdc * (sqrt(1 + f / 2 GHz) - 1) from 10 MHz to 20 GHz, corners 0.5, 2.5 and 12 GHz
.param channel_rs1 = 0.323 channel_ls1 = 102.8p
.param channel_rs2 = 0.704 channel_ls2 = 44.8p
.param channel_rs3 = 3.468 channel_ls3 = 46.0p
* 3.25 ps / 50 ohm, less the dielectric branch's 1.3 fF at 1 GHz
.param channel_cg = 63.7f
* dielectric branch: loss tangent 0.02 at 1 GHz (cd = 2 x 0.02 x 65 fF), corner at 1 GHz
.param channel_cd = 2.6f channel_rd = 61.2k
* coupling to each neighbour
.param channel_kl = 0.12 channel_kc = 0.08
.param channel_cm = {channel_kc * channel_cg}

* Conductor of one section less its outer inductance, which stays in the
* coupled section so that K elements can reach it
.subckt channel_skin in out
r0 in s1 {channel_rdc}
rs1 s1 s2 {channel_rs1}
ls1 s1 s2 {channel_ls1}
rs2 s2 s3 {channel_rs2}
ls2 s2 s3 {channel_ls2}
rs3 s3 out {channel_rs3}
ls3 s3 out {channel_ls3}
.ends channel_skin

.subckt channel_dielectric node
rd node d1 {channel_rd}
cd d1 0 {channel_cd}
.ends channel_dielectric

* Lone section
.subckt channel_cell1 in out
xs in m channel_skin
l1 m out {channel_lext}
cg out 0 {channel_cg}
xd out channel_dielectric
.ends channel_cell1

* Coupled section, victim v between neighbours a and b
* Ground capacitance is reduced by the mutual capacitance, so every line keeps
* the lone line's total capacitance and its 50 ohm when the neighbours are quiet.
.subckt channel_cell3 a_in v_in b_in a_out v_out b_out
xsa a_in a_m channel_skin
xsv v_in v_m channel_skin
xsb b_in b_m channel_skin
la a_m a_out {channel_lext}
lv v_m v_out {channel_lext}
lb b_m b_out {channel_lext}
kav la lv {channel_kl}
kbv lb lv {channel_kl}

ca a_out 0 {channel_cg - channel_cm}
cv v_out 0 {channel_cg - 2 * channel_cm}
cb b_out 0 {channel_cg - channel_cm}
cav a_out v_out {channel_cm}
cbv b_out v_out {channel_cm}
xda a_out channel_dielectric
xdv v_out channel_dielectric
xdb b_out channel_dielectric
.ends channel_cell3

* Three coupled lanes, neighbours not coupled to each other
.subckt channel3 a_tx v_tx b_tx a_rx v_rx b_rx
x1 a_tx v_tx b_tx a1 v1 b1 channel_cell3
x2 a1 v1 b1 a2 v2 b2 channel_cell3
x3 a2 v2 b2 a3 v3 b3 channel_cell3
x4 a3 v3 b3 a4 v4 b4 channel_cell3
x5 a4 v4 b4 a5 v5 b5 channel_cell3
x6 a5 v5 b5 a6 v6 b6 channel_cell3
x7 a6 v6 b6 a7 v7 b7 channel_cell3
x8 a7 v7 b7 a8 v8 b8 channel_cell3
x9 a8 v8 b8 a9 v9 b9 channel_cell3
x10 a9 v9 b9 a10 v10 b10 channel_cell3
x11 a10 v10 b10 a11 v11 b11 channel_cell3
x12 a11 v11 b11 a12 v12 b12 channel_cell3
x13 a12 v12 b12 a13 v13 b13 channel_cell3
x14 a13 v13 b13 a14 v14 b14 channel_cell3
x15 a14 v14 b14 a15 v15 b15 channel_cell3
x16 a15 v15 b15 a16 v16 b16 channel_cell3
x17 a16 v16 b16 a17 v17 b17 channel_cell3
x18 a17 v17 b17 a18 v18 b18 channel_cell3
x19 a18 v18 b18 a19 v19 b19 channel_cell3
x20 a19 v19 b19 a_rx v_rx b_rx channel_cell3
.ends channel3

* Forwarded-clock line
.subckt channel1 tx rx
x1 tx n1 channel_cell1
x2 n1 n2 channel_cell1
x3 n2 n3 channel_cell1
x4 n3 n4 channel_cell1
x5 n4 n5 channel_cell1
x6 n5 n6 channel_cell1
x7 n6 n7 channel_cell1
x8 n7 n8 channel_cell1
x9 n8 n9 channel_cell1
x10 n9 n10 channel_cell1
x11 n10 n11 channel_cell1
x12 n11 n12 channel_cell1
x13 n12 n13 channel_cell1
x14 n13 n14 channel_cell1
x15 n14 n15 channel_cell1
x16 n15 n16 channel_cell1
x17 n16 n17 channel_cell1
x18 n17 n18 channel_cell1
x19 n18 n19 channel_cell1
x20 n19 rx channel_cell1
.ends channel1
