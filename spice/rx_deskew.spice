* Haskew per-lane deskew line, 16 rows of 16 switched unit loads in binary groups

.subckt rx_deskew ck_in dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 ck_d VDD VSS

* row decoder
xhigh dsk4 dsk5 dsk6 dsk7 hi0_n hi1_n hi2_n hi3_n hi4_n hi5_n hi6_n hi7_n hi8_n hi9_n hi10_n hi11_n hi12_n hi13_n hi14_n VDD VSS rx_dsk_therm

* low bits, inverted once to drive all 16 rows
xbit0 dsk0 b0_n VDD VSS rx_dsk_inv
xbit1 dsk1 b1_n VDD VSS rx_dsk_inv
xbit2 dsk2 b2_n VDD VSS rx_dsk_inv
xbit3 dsk3 b3_n VDD VSS rx_dsk_inv

* a row line runs between two neighbouring rows, about 30 um
chi0 hi0_n VSS 3f
chi1 hi1_n VSS 3f
chi2 hi2_n VSS 3f
chi3 hi3_n VSS 3f
chi4 hi4_n VSS 3f
chi5 hi5_n VSS 3f
chi6 hi6_n VSS 3f
chi7 hi7_n VSS 3f
chi8 hi8_n VSS 3f
chi9 hi9_n VSS 3f
chi10 hi10_n VSS 3f
chi11 hi11_n VSS 3f
chi12 hi12_n VSS 3f
chi13 hi13_n VSS 3f
chi14 hi14_n VSS 3f
* a bit line runs past all 16 rows, about 130 um
cbit0 b0_n VSS 12f
cbit1 b1_n VSS 12f
cbit2 b2_n VSS 12f
cbit3 b3_n VSS 12f

* input and output buffers
xhead ck_in head VDD VSS rx_dsk_inv
xtail row15 ck_d VDD VSS rx_dsk_inv

* rows (row 0 has no row before it, and row 15 is never full)
xrow0 head hi0_n VSS b0_n b1_n b2_n b3_n row0 VDD VSS rx_dsk_row
xrow1 row0 hi1_n hi0_n b0_n b1_n b2_n b3_n row1 VDD VSS rx_dsk_row
xrow2 row1 hi2_n hi1_n b0_n b1_n b2_n b3_n row2 VDD VSS rx_dsk_row
xrow3 row2 hi3_n hi2_n b0_n b1_n b2_n b3_n row3 VDD VSS rx_dsk_row
xrow4 row3 hi4_n hi3_n b0_n b1_n b2_n b3_n row4 VDD VSS rx_dsk_row
xrow5 row4 hi5_n hi4_n b0_n b1_n b2_n b3_n row5 VDD VSS rx_dsk_row
xrow6 row5 hi6_n hi5_n b0_n b1_n b2_n b3_n row6 VDD VSS rx_dsk_row
xrow7 row6 hi7_n hi6_n b0_n b1_n b2_n b3_n row7 VDD VSS rx_dsk_row
xrow8 row7 hi8_n hi7_n b0_n b1_n b2_n b3_n row8 VDD VSS rx_dsk_row
xrow9 row8 hi9_n hi8_n b0_n b1_n b2_n b3_n row9 VDD VSS rx_dsk_row
xrow10 row9 hi10_n hi9_n b0_n b1_n b2_n b3_n row10 VDD VSS rx_dsk_row
xrow11 row10 hi11_n hi10_n b0_n b1_n b2_n b3_n row11 VDD VSS rx_dsk_row
xrow12 row11 hi12_n hi11_n b0_n b1_n b2_n b3_n row12 VDD VSS rx_dsk_row
xrow13 row12 hi13_n hi12_n b0_n b1_n b2_n b3_n row13 VDD VSS rx_dsk_row
xrow14 row13 hi14_n hi13_n b0_n b1_n b2_n b3_n row14 VDD VSS rx_dsk_row
xrow15 row14 VDD hi14_n b0_n b1_n b2_n b3_n row15 VDD VSS rx_dsk_row

* each row node carries about 60 um of wire along its 16 units
crow0 row0 VSS 6f
crow1 row1 VSS 6f
crow2 row2 VSS 6f
crow3 row3 VSS 6f
crow4 row4 VSS 6f
crow5 row5 VSS 6f
crow6 row6 VSS 6f
crow7 row7 VSS 6f
crow8 row8 VSS 6f
crow9 row9 VSS 6f
crow10 row10 VSS 6f
crow11 row11 VSS 6f
crow12 row12 VSS 6f
crow13 row13 VSS 6f
crow14 row14 VSS 6f
crow15 row15 VSS 6f

* buffer wires, about 20 um in and 50 um out
chead head VSS 2f
ctail ck_d VSS 5f
.ends rx_deskew
