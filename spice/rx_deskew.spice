* Haskew per-lane deskew line: 16 loaded inverter stages with 255 switched unit loads

.subckt rx_deskew ck_in dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 ck_d VDD VSS

* code decoders
xlow dsk0 dsk1 dsk2 dsk3 lo0_n lo1_n lo2_n lo3_n lo4_n lo5_n lo6_n lo7_n lo8_n lo9_n lo10_n lo11_n lo12_n lo13_n lo14_n VDD VSS rx_dsk_therm
xhigh dsk4 dsk5 dsk6 dsk7 hi0_n hi1_n hi2_n hi3_n hi4_n hi5_n hi6_n hi7_n hi8_n hi9_n hi10_n hi11_n hi12_n hi13_n hi14_n VDD VSS rx_dsk_therm

* code lines: a row line reaches 32 units over about 160 um, a column line 16 rows over about 130 um
chi0 hi0_n VSS 15f
chi1 hi1_n VSS 15f
chi2 hi2_n VSS 15f
chi3 hi3_n VSS 15f
chi4 hi4_n VSS 15f
chi5 hi5_n VSS 15f
chi6 hi6_n VSS 15f
chi7 hi7_n VSS 15f
chi8 hi8_n VSS 15f
chi9 hi9_n VSS 15f
chi10 hi10_n VSS 15f
chi11 hi11_n VSS 15f
chi12 hi12_n VSS 15f
chi13 hi13_n VSS 15f
chi14 hi14_n VSS 15f
clo0 lo0_n VSS 12f
clo1 lo1_n VSS 12f
clo2 lo2_n VSS 12f
clo3 lo3_n VSS 12f
clo4 lo4_n VSS 12f
clo5 lo5_n VSS 12f
clo6 lo6_n VSS 12f
clo7 lo7_n VSS 12f
clo8 lo8_n VSS 12f
clo9 lo9_n VSS 12f
clo10 lo10_n VSS 12f
clo11 lo11_n VSS 12f
clo12 lo12_n VSS 12f
clo13 lo13_n VSS 12f
clo14 lo14_n VSS 12f

* input and output buffers
xhead ck_in head VDD VSS rx_dsk_inv
xtail row15 ck_d VDD VSS rx_dsk_inv

* each row node (crow) carries about 60 um of wire along its 16 units

* row 0
xstage0 head row0 VDD VSS rx_dsk_inv
xunit0_0 hi0_n VSS lo0_n row0 VDD VSS rx_dsk_unit
xunit0_1 hi0_n VSS lo1_n row0 VDD VSS rx_dsk_unit
xunit0_2 hi0_n VSS lo2_n row0 VDD VSS rx_dsk_unit
xunit0_3 hi0_n VSS lo3_n row0 VDD VSS rx_dsk_unit
xunit0_4 hi0_n VSS lo4_n row0 VDD VSS rx_dsk_unit
xunit0_5 hi0_n VSS lo5_n row0 VDD VSS rx_dsk_unit
xunit0_6 hi0_n VSS lo6_n row0 VDD VSS rx_dsk_unit
xunit0_7 hi0_n VSS lo7_n row0 VDD VSS rx_dsk_unit
xunit0_8 hi0_n VSS lo8_n row0 VDD VSS rx_dsk_unit
xunit0_9 hi0_n VSS lo9_n row0 VDD VSS rx_dsk_unit
xunit0_10 hi0_n VSS lo10_n row0 VDD VSS rx_dsk_unit
xunit0_11 hi0_n VSS lo11_n row0 VDD VSS rx_dsk_unit
xunit0_12 hi0_n VSS lo12_n row0 VDD VSS rx_dsk_unit
xunit0_13 hi0_n VSS lo13_n row0 VDD VSS rx_dsk_unit
xunit0_14 hi0_n VSS lo14_n row0 VDD VSS rx_dsk_unit
xunit0_15 hi0_n VSS VDD row0 VDD VSS rx_dsk_unit
crow0 row0 VSS 6f

* row 1
xstage1 row0 row1 VDD VSS rx_dsk_inv
xunit1_0 hi1_n hi0_n lo0_n row1 VDD VSS rx_dsk_unit
xunit1_1 hi1_n hi0_n lo1_n row1 VDD VSS rx_dsk_unit
xunit1_2 hi1_n hi0_n lo2_n row1 VDD VSS rx_dsk_unit
xunit1_3 hi1_n hi0_n lo3_n row1 VDD VSS rx_dsk_unit
xunit1_4 hi1_n hi0_n lo4_n row1 VDD VSS rx_dsk_unit
xunit1_5 hi1_n hi0_n lo5_n row1 VDD VSS rx_dsk_unit
xunit1_6 hi1_n hi0_n lo6_n row1 VDD VSS rx_dsk_unit
xunit1_7 hi1_n hi0_n lo7_n row1 VDD VSS rx_dsk_unit
xunit1_8 hi1_n hi0_n lo8_n row1 VDD VSS rx_dsk_unit
xunit1_9 hi1_n hi0_n lo9_n row1 VDD VSS rx_dsk_unit
xunit1_10 hi1_n hi0_n lo10_n row1 VDD VSS rx_dsk_unit
xunit1_11 hi1_n hi0_n lo11_n row1 VDD VSS rx_dsk_unit
xunit1_12 hi1_n hi0_n lo12_n row1 VDD VSS rx_dsk_unit
xunit1_13 hi1_n hi0_n lo13_n row1 VDD VSS rx_dsk_unit
xunit1_14 hi1_n hi0_n lo14_n row1 VDD VSS rx_dsk_unit
xunit1_15 hi1_n hi0_n VDD row1 VDD VSS rx_dsk_unit
crow1 row1 VSS 6f

* row 2
xstage2 row1 row2 VDD VSS rx_dsk_inv
xunit2_0 hi2_n hi1_n lo0_n row2 VDD VSS rx_dsk_unit
xunit2_1 hi2_n hi1_n lo1_n row2 VDD VSS rx_dsk_unit
xunit2_2 hi2_n hi1_n lo2_n row2 VDD VSS rx_dsk_unit
xunit2_3 hi2_n hi1_n lo3_n row2 VDD VSS rx_dsk_unit
xunit2_4 hi2_n hi1_n lo4_n row2 VDD VSS rx_dsk_unit
xunit2_5 hi2_n hi1_n lo5_n row2 VDD VSS rx_dsk_unit
xunit2_6 hi2_n hi1_n lo6_n row2 VDD VSS rx_dsk_unit
xunit2_7 hi2_n hi1_n lo7_n row2 VDD VSS rx_dsk_unit
xunit2_8 hi2_n hi1_n lo8_n row2 VDD VSS rx_dsk_unit
xunit2_9 hi2_n hi1_n lo9_n row2 VDD VSS rx_dsk_unit
xunit2_10 hi2_n hi1_n lo10_n row2 VDD VSS rx_dsk_unit
xunit2_11 hi2_n hi1_n lo11_n row2 VDD VSS rx_dsk_unit
xunit2_12 hi2_n hi1_n lo12_n row2 VDD VSS rx_dsk_unit
xunit2_13 hi2_n hi1_n lo13_n row2 VDD VSS rx_dsk_unit
xunit2_14 hi2_n hi1_n lo14_n row2 VDD VSS rx_dsk_unit
xunit2_15 hi2_n hi1_n VDD row2 VDD VSS rx_dsk_unit
crow2 row2 VSS 6f

* row 3
xstage3 row2 row3 VDD VSS rx_dsk_inv
xunit3_0 hi3_n hi2_n lo0_n row3 VDD VSS rx_dsk_unit
xunit3_1 hi3_n hi2_n lo1_n row3 VDD VSS rx_dsk_unit
xunit3_2 hi3_n hi2_n lo2_n row3 VDD VSS rx_dsk_unit
xunit3_3 hi3_n hi2_n lo3_n row3 VDD VSS rx_dsk_unit
xunit3_4 hi3_n hi2_n lo4_n row3 VDD VSS rx_dsk_unit
xunit3_5 hi3_n hi2_n lo5_n row3 VDD VSS rx_dsk_unit
xunit3_6 hi3_n hi2_n lo6_n row3 VDD VSS rx_dsk_unit
xunit3_7 hi3_n hi2_n lo7_n row3 VDD VSS rx_dsk_unit
xunit3_8 hi3_n hi2_n lo8_n row3 VDD VSS rx_dsk_unit
xunit3_9 hi3_n hi2_n lo9_n row3 VDD VSS rx_dsk_unit
xunit3_10 hi3_n hi2_n lo10_n row3 VDD VSS rx_dsk_unit
xunit3_11 hi3_n hi2_n lo11_n row3 VDD VSS rx_dsk_unit
xunit3_12 hi3_n hi2_n lo12_n row3 VDD VSS rx_dsk_unit
xunit3_13 hi3_n hi2_n lo13_n row3 VDD VSS rx_dsk_unit
xunit3_14 hi3_n hi2_n lo14_n row3 VDD VSS rx_dsk_unit
xunit3_15 hi3_n hi2_n VDD row3 VDD VSS rx_dsk_unit
crow3 row3 VSS 6f

* row 4
xstage4 row3 row4 VDD VSS rx_dsk_inv
xunit4_0 hi4_n hi3_n lo0_n row4 VDD VSS rx_dsk_unit
xunit4_1 hi4_n hi3_n lo1_n row4 VDD VSS rx_dsk_unit
xunit4_2 hi4_n hi3_n lo2_n row4 VDD VSS rx_dsk_unit
xunit4_3 hi4_n hi3_n lo3_n row4 VDD VSS rx_dsk_unit
xunit4_4 hi4_n hi3_n lo4_n row4 VDD VSS rx_dsk_unit
xunit4_5 hi4_n hi3_n lo5_n row4 VDD VSS rx_dsk_unit
xunit4_6 hi4_n hi3_n lo6_n row4 VDD VSS rx_dsk_unit
xunit4_7 hi4_n hi3_n lo7_n row4 VDD VSS rx_dsk_unit
xunit4_8 hi4_n hi3_n lo8_n row4 VDD VSS rx_dsk_unit
xunit4_9 hi4_n hi3_n lo9_n row4 VDD VSS rx_dsk_unit
xunit4_10 hi4_n hi3_n lo10_n row4 VDD VSS rx_dsk_unit
xunit4_11 hi4_n hi3_n lo11_n row4 VDD VSS rx_dsk_unit
xunit4_12 hi4_n hi3_n lo12_n row4 VDD VSS rx_dsk_unit
xunit4_13 hi4_n hi3_n lo13_n row4 VDD VSS rx_dsk_unit
xunit4_14 hi4_n hi3_n lo14_n row4 VDD VSS rx_dsk_unit
xunit4_15 hi4_n hi3_n VDD row4 VDD VSS rx_dsk_unit
crow4 row4 VSS 6f

* row 5
xstage5 row4 row5 VDD VSS rx_dsk_inv
xunit5_0 hi5_n hi4_n lo0_n row5 VDD VSS rx_dsk_unit
xunit5_1 hi5_n hi4_n lo1_n row5 VDD VSS rx_dsk_unit
xunit5_2 hi5_n hi4_n lo2_n row5 VDD VSS rx_dsk_unit
xunit5_3 hi5_n hi4_n lo3_n row5 VDD VSS rx_dsk_unit
xunit5_4 hi5_n hi4_n lo4_n row5 VDD VSS rx_dsk_unit
xunit5_5 hi5_n hi4_n lo5_n row5 VDD VSS rx_dsk_unit
xunit5_6 hi5_n hi4_n lo6_n row5 VDD VSS rx_dsk_unit
xunit5_7 hi5_n hi4_n lo7_n row5 VDD VSS rx_dsk_unit
xunit5_8 hi5_n hi4_n lo8_n row5 VDD VSS rx_dsk_unit
xunit5_9 hi5_n hi4_n lo9_n row5 VDD VSS rx_dsk_unit
xunit5_10 hi5_n hi4_n lo10_n row5 VDD VSS rx_dsk_unit
xunit5_11 hi5_n hi4_n lo11_n row5 VDD VSS rx_dsk_unit
xunit5_12 hi5_n hi4_n lo12_n row5 VDD VSS rx_dsk_unit
xunit5_13 hi5_n hi4_n lo13_n row5 VDD VSS rx_dsk_unit
xunit5_14 hi5_n hi4_n lo14_n row5 VDD VSS rx_dsk_unit
xunit5_15 hi5_n hi4_n VDD row5 VDD VSS rx_dsk_unit
crow5 row5 VSS 6f

* row 6
xstage6 row5 row6 VDD VSS rx_dsk_inv
xunit6_0 hi6_n hi5_n lo0_n row6 VDD VSS rx_dsk_unit
xunit6_1 hi6_n hi5_n lo1_n row6 VDD VSS rx_dsk_unit
xunit6_2 hi6_n hi5_n lo2_n row6 VDD VSS rx_dsk_unit
xunit6_3 hi6_n hi5_n lo3_n row6 VDD VSS rx_dsk_unit
xunit6_4 hi6_n hi5_n lo4_n row6 VDD VSS rx_dsk_unit
xunit6_5 hi6_n hi5_n lo5_n row6 VDD VSS rx_dsk_unit
xunit6_6 hi6_n hi5_n lo6_n row6 VDD VSS rx_dsk_unit
xunit6_7 hi6_n hi5_n lo7_n row6 VDD VSS rx_dsk_unit
xunit6_8 hi6_n hi5_n lo8_n row6 VDD VSS rx_dsk_unit
xunit6_9 hi6_n hi5_n lo9_n row6 VDD VSS rx_dsk_unit
xunit6_10 hi6_n hi5_n lo10_n row6 VDD VSS rx_dsk_unit
xunit6_11 hi6_n hi5_n lo11_n row6 VDD VSS rx_dsk_unit
xunit6_12 hi6_n hi5_n lo12_n row6 VDD VSS rx_dsk_unit
xunit6_13 hi6_n hi5_n lo13_n row6 VDD VSS rx_dsk_unit
xunit6_14 hi6_n hi5_n lo14_n row6 VDD VSS rx_dsk_unit
xunit6_15 hi6_n hi5_n VDD row6 VDD VSS rx_dsk_unit
crow6 row6 VSS 6f

* row 7
xstage7 row6 row7 VDD VSS rx_dsk_inv
xunit7_0 hi7_n hi6_n lo0_n row7 VDD VSS rx_dsk_unit
xunit7_1 hi7_n hi6_n lo1_n row7 VDD VSS rx_dsk_unit
xunit7_2 hi7_n hi6_n lo2_n row7 VDD VSS rx_dsk_unit
xunit7_3 hi7_n hi6_n lo3_n row7 VDD VSS rx_dsk_unit
xunit7_4 hi7_n hi6_n lo4_n row7 VDD VSS rx_dsk_unit
xunit7_5 hi7_n hi6_n lo5_n row7 VDD VSS rx_dsk_unit
xunit7_6 hi7_n hi6_n lo6_n row7 VDD VSS rx_dsk_unit
xunit7_7 hi7_n hi6_n lo7_n row7 VDD VSS rx_dsk_unit
xunit7_8 hi7_n hi6_n lo8_n row7 VDD VSS rx_dsk_unit
xunit7_9 hi7_n hi6_n lo9_n row7 VDD VSS rx_dsk_unit
xunit7_10 hi7_n hi6_n lo10_n row7 VDD VSS rx_dsk_unit
xunit7_11 hi7_n hi6_n lo11_n row7 VDD VSS rx_dsk_unit
xunit7_12 hi7_n hi6_n lo12_n row7 VDD VSS rx_dsk_unit
xunit7_13 hi7_n hi6_n lo13_n row7 VDD VSS rx_dsk_unit
xunit7_14 hi7_n hi6_n lo14_n row7 VDD VSS rx_dsk_unit
xunit7_15 hi7_n hi6_n VDD row7 VDD VSS rx_dsk_unit
crow7 row7 VSS 6f

* row 8
xstage8 row7 row8 VDD VSS rx_dsk_inv
xunit8_0 hi8_n hi7_n lo0_n row8 VDD VSS rx_dsk_unit
xunit8_1 hi8_n hi7_n lo1_n row8 VDD VSS rx_dsk_unit
xunit8_2 hi8_n hi7_n lo2_n row8 VDD VSS rx_dsk_unit
xunit8_3 hi8_n hi7_n lo3_n row8 VDD VSS rx_dsk_unit
xunit8_4 hi8_n hi7_n lo4_n row8 VDD VSS rx_dsk_unit
xunit8_5 hi8_n hi7_n lo5_n row8 VDD VSS rx_dsk_unit
xunit8_6 hi8_n hi7_n lo6_n row8 VDD VSS rx_dsk_unit
xunit8_7 hi8_n hi7_n lo7_n row8 VDD VSS rx_dsk_unit
xunit8_8 hi8_n hi7_n lo8_n row8 VDD VSS rx_dsk_unit
xunit8_9 hi8_n hi7_n lo9_n row8 VDD VSS rx_dsk_unit
xunit8_10 hi8_n hi7_n lo10_n row8 VDD VSS rx_dsk_unit
xunit8_11 hi8_n hi7_n lo11_n row8 VDD VSS rx_dsk_unit
xunit8_12 hi8_n hi7_n lo12_n row8 VDD VSS rx_dsk_unit
xunit8_13 hi8_n hi7_n lo13_n row8 VDD VSS rx_dsk_unit
xunit8_14 hi8_n hi7_n lo14_n row8 VDD VSS rx_dsk_unit
xunit8_15 hi8_n hi7_n VDD row8 VDD VSS rx_dsk_unit
crow8 row8 VSS 6f

* row 9
xstage9 row8 row9 VDD VSS rx_dsk_inv
xunit9_0 hi9_n hi8_n lo0_n row9 VDD VSS rx_dsk_unit
xunit9_1 hi9_n hi8_n lo1_n row9 VDD VSS rx_dsk_unit
xunit9_2 hi9_n hi8_n lo2_n row9 VDD VSS rx_dsk_unit
xunit9_3 hi9_n hi8_n lo3_n row9 VDD VSS rx_dsk_unit
xunit9_4 hi9_n hi8_n lo4_n row9 VDD VSS rx_dsk_unit
xunit9_5 hi9_n hi8_n lo5_n row9 VDD VSS rx_dsk_unit
xunit9_6 hi9_n hi8_n lo6_n row9 VDD VSS rx_dsk_unit
xunit9_7 hi9_n hi8_n lo7_n row9 VDD VSS rx_dsk_unit
xunit9_8 hi9_n hi8_n lo8_n row9 VDD VSS rx_dsk_unit
xunit9_9 hi9_n hi8_n lo9_n row9 VDD VSS rx_dsk_unit
xunit9_10 hi9_n hi8_n lo10_n row9 VDD VSS rx_dsk_unit
xunit9_11 hi9_n hi8_n lo11_n row9 VDD VSS rx_dsk_unit
xunit9_12 hi9_n hi8_n lo12_n row9 VDD VSS rx_dsk_unit
xunit9_13 hi9_n hi8_n lo13_n row9 VDD VSS rx_dsk_unit
xunit9_14 hi9_n hi8_n lo14_n row9 VDD VSS rx_dsk_unit
xunit9_15 hi9_n hi8_n VDD row9 VDD VSS rx_dsk_unit
crow9 row9 VSS 6f

* row 10
xstage10 row9 row10 VDD VSS rx_dsk_inv
xunit10_0 hi10_n hi9_n lo0_n row10 VDD VSS rx_dsk_unit
xunit10_1 hi10_n hi9_n lo1_n row10 VDD VSS rx_dsk_unit
xunit10_2 hi10_n hi9_n lo2_n row10 VDD VSS rx_dsk_unit
xunit10_3 hi10_n hi9_n lo3_n row10 VDD VSS rx_dsk_unit
xunit10_4 hi10_n hi9_n lo4_n row10 VDD VSS rx_dsk_unit
xunit10_5 hi10_n hi9_n lo5_n row10 VDD VSS rx_dsk_unit
xunit10_6 hi10_n hi9_n lo6_n row10 VDD VSS rx_dsk_unit
xunit10_7 hi10_n hi9_n lo7_n row10 VDD VSS rx_dsk_unit
xunit10_8 hi10_n hi9_n lo8_n row10 VDD VSS rx_dsk_unit
xunit10_9 hi10_n hi9_n lo9_n row10 VDD VSS rx_dsk_unit
xunit10_10 hi10_n hi9_n lo10_n row10 VDD VSS rx_dsk_unit
xunit10_11 hi10_n hi9_n lo11_n row10 VDD VSS rx_dsk_unit
xunit10_12 hi10_n hi9_n lo12_n row10 VDD VSS rx_dsk_unit
xunit10_13 hi10_n hi9_n lo13_n row10 VDD VSS rx_dsk_unit
xunit10_14 hi10_n hi9_n lo14_n row10 VDD VSS rx_dsk_unit
xunit10_15 hi10_n hi9_n VDD row10 VDD VSS rx_dsk_unit
crow10 row10 VSS 6f

* row 11
xstage11 row10 row11 VDD VSS rx_dsk_inv
xunit11_0 hi11_n hi10_n lo0_n row11 VDD VSS rx_dsk_unit
xunit11_1 hi11_n hi10_n lo1_n row11 VDD VSS rx_dsk_unit
xunit11_2 hi11_n hi10_n lo2_n row11 VDD VSS rx_dsk_unit
xunit11_3 hi11_n hi10_n lo3_n row11 VDD VSS rx_dsk_unit
xunit11_4 hi11_n hi10_n lo4_n row11 VDD VSS rx_dsk_unit
xunit11_5 hi11_n hi10_n lo5_n row11 VDD VSS rx_dsk_unit
xunit11_6 hi11_n hi10_n lo6_n row11 VDD VSS rx_dsk_unit
xunit11_7 hi11_n hi10_n lo7_n row11 VDD VSS rx_dsk_unit
xunit11_8 hi11_n hi10_n lo8_n row11 VDD VSS rx_dsk_unit
xunit11_9 hi11_n hi10_n lo9_n row11 VDD VSS rx_dsk_unit
xunit11_10 hi11_n hi10_n lo10_n row11 VDD VSS rx_dsk_unit
xunit11_11 hi11_n hi10_n lo11_n row11 VDD VSS rx_dsk_unit
xunit11_12 hi11_n hi10_n lo12_n row11 VDD VSS rx_dsk_unit
xunit11_13 hi11_n hi10_n lo13_n row11 VDD VSS rx_dsk_unit
xunit11_14 hi11_n hi10_n lo14_n row11 VDD VSS rx_dsk_unit
xunit11_15 hi11_n hi10_n VDD row11 VDD VSS rx_dsk_unit
crow11 row11 VSS 6f

* row 12
xstage12 row11 row12 VDD VSS rx_dsk_inv
xunit12_0 hi12_n hi11_n lo0_n row12 VDD VSS rx_dsk_unit
xunit12_1 hi12_n hi11_n lo1_n row12 VDD VSS rx_dsk_unit
xunit12_2 hi12_n hi11_n lo2_n row12 VDD VSS rx_dsk_unit
xunit12_3 hi12_n hi11_n lo3_n row12 VDD VSS rx_dsk_unit
xunit12_4 hi12_n hi11_n lo4_n row12 VDD VSS rx_dsk_unit
xunit12_5 hi12_n hi11_n lo5_n row12 VDD VSS rx_dsk_unit
xunit12_6 hi12_n hi11_n lo6_n row12 VDD VSS rx_dsk_unit
xunit12_7 hi12_n hi11_n lo7_n row12 VDD VSS rx_dsk_unit
xunit12_8 hi12_n hi11_n lo8_n row12 VDD VSS rx_dsk_unit
xunit12_9 hi12_n hi11_n lo9_n row12 VDD VSS rx_dsk_unit
xunit12_10 hi12_n hi11_n lo10_n row12 VDD VSS rx_dsk_unit
xunit12_11 hi12_n hi11_n lo11_n row12 VDD VSS rx_dsk_unit
xunit12_12 hi12_n hi11_n lo12_n row12 VDD VSS rx_dsk_unit
xunit12_13 hi12_n hi11_n lo13_n row12 VDD VSS rx_dsk_unit
xunit12_14 hi12_n hi11_n lo14_n row12 VDD VSS rx_dsk_unit
xunit12_15 hi12_n hi11_n VDD row12 VDD VSS rx_dsk_unit
crow12 row12 VSS 6f

* row 13
xstage13 row12 row13 VDD VSS rx_dsk_inv
xunit13_0 hi13_n hi12_n lo0_n row13 VDD VSS rx_dsk_unit
xunit13_1 hi13_n hi12_n lo1_n row13 VDD VSS rx_dsk_unit
xunit13_2 hi13_n hi12_n lo2_n row13 VDD VSS rx_dsk_unit
xunit13_3 hi13_n hi12_n lo3_n row13 VDD VSS rx_dsk_unit
xunit13_4 hi13_n hi12_n lo4_n row13 VDD VSS rx_dsk_unit
xunit13_5 hi13_n hi12_n lo5_n row13 VDD VSS rx_dsk_unit
xunit13_6 hi13_n hi12_n lo6_n row13 VDD VSS rx_dsk_unit
xunit13_7 hi13_n hi12_n lo7_n row13 VDD VSS rx_dsk_unit
xunit13_8 hi13_n hi12_n lo8_n row13 VDD VSS rx_dsk_unit
xunit13_9 hi13_n hi12_n lo9_n row13 VDD VSS rx_dsk_unit
xunit13_10 hi13_n hi12_n lo10_n row13 VDD VSS rx_dsk_unit
xunit13_11 hi13_n hi12_n lo11_n row13 VDD VSS rx_dsk_unit
xunit13_12 hi13_n hi12_n lo12_n row13 VDD VSS rx_dsk_unit
xunit13_13 hi13_n hi12_n lo13_n row13 VDD VSS rx_dsk_unit
xunit13_14 hi13_n hi12_n lo14_n row13 VDD VSS rx_dsk_unit
xunit13_15 hi13_n hi12_n VDD row13 VDD VSS rx_dsk_unit
crow13 row13 VSS 6f

* row 14
xstage14 row13 row14 VDD VSS rx_dsk_inv
xunit14_0 hi14_n hi13_n lo0_n row14 VDD VSS rx_dsk_unit
xunit14_1 hi14_n hi13_n lo1_n row14 VDD VSS rx_dsk_unit
xunit14_2 hi14_n hi13_n lo2_n row14 VDD VSS rx_dsk_unit
xunit14_3 hi14_n hi13_n lo3_n row14 VDD VSS rx_dsk_unit
xunit14_4 hi14_n hi13_n lo4_n row14 VDD VSS rx_dsk_unit
xunit14_5 hi14_n hi13_n lo5_n row14 VDD VSS rx_dsk_unit
xunit14_6 hi14_n hi13_n lo6_n row14 VDD VSS rx_dsk_unit
xunit14_7 hi14_n hi13_n lo7_n row14 VDD VSS rx_dsk_unit
xunit14_8 hi14_n hi13_n lo8_n row14 VDD VSS rx_dsk_unit
xunit14_9 hi14_n hi13_n lo9_n row14 VDD VSS rx_dsk_unit
xunit14_10 hi14_n hi13_n lo10_n row14 VDD VSS rx_dsk_unit
xunit14_11 hi14_n hi13_n lo11_n row14 VDD VSS rx_dsk_unit
xunit14_12 hi14_n hi13_n lo12_n row14 VDD VSS rx_dsk_unit
xunit14_13 hi14_n hi13_n lo13_n row14 VDD VSS rx_dsk_unit
xunit14_14 hi14_n hi13_n lo14_n row14 VDD VSS rx_dsk_unit
xunit14_15 hi14_n hi13_n VDD row14 VDD VSS rx_dsk_unit
crow14 row14 VSS 6f

* row 15
xstage15 row14 row15 VDD VSS rx_dsk_inv
xunit15_0 VDD hi14_n lo0_n row15 VDD VSS rx_dsk_unit
xunit15_1 VDD hi14_n lo1_n row15 VDD VSS rx_dsk_unit
xunit15_2 VDD hi14_n lo2_n row15 VDD VSS rx_dsk_unit
xunit15_3 VDD hi14_n lo3_n row15 VDD VSS rx_dsk_unit
xunit15_4 VDD hi14_n lo4_n row15 VDD VSS rx_dsk_unit
xunit15_5 VDD hi14_n lo5_n row15 VDD VSS rx_dsk_unit
xunit15_6 VDD hi14_n lo6_n row15 VDD VSS rx_dsk_unit
xunit15_7 VDD hi14_n lo7_n row15 VDD VSS rx_dsk_unit
xunit15_8 VDD hi14_n lo8_n row15 VDD VSS rx_dsk_unit
xunit15_9 VDD hi14_n lo9_n row15 VDD VSS rx_dsk_unit
xunit15_10 VDD hi14_n lo10_n row15 VDD VSS rx_dsk_unit
xunit15_11 VDD hi14_n lo11_n row15 VDD VSS rx_dsk_unit
xunit15_12 VDD hi14_n lo12_n row15 VDD VSS rx_dsk_unit
xunit15_13 VDD hi14_n lo13_n row15 VDD VSS rx_dsk_unit
xunit15_14 VDD hi14_n lo14_n row15 VDD VSS rx_dsk_unit
* never enabled, so that row 15 carries the same parasitics as the others
xunit15_15 VDD hi14_n VDD row15 VDD VSS rx_dsk_unit
crow15 row15 VSS 6f

* buffer wires, about 20 um in and 50 um out
chead head VSS 2f
ctail ck_d VSS 5f
.ends rx_deskew
