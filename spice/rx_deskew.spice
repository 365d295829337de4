* Haskew per-lane deskew line: 64 inverters of switched MOS gate loads, two unary segments

* Code 16r + c turns on r coarse groups of 16 units and c fine units. A unit is an nMOS and a pMOS
* gate on a chain node whose channels are driven from a thermometer line, at the rail where it
* loads the node when on and at the other rail when off. No switch stands in the clock's path.

* pair of chain inverters with their wire, kind A leaning one way and kind B the other
.subckt rx_dsk_pa in mid out VDD VSS
xp in mid out VDD VSS rx_dsk_pair_a
cwm mid VSS 1f
cwo out VSS 1f
.ends rx_dsk_pa

.subckt rx_dsk_pb in mid out VDD VSS
xp in mid out VDD VSS rx_dsk_pair_b
cwm mid VSS 1f
cwo out VSS 1f
.ends rx_dsk_pb

* four units of one coarse line on one node, 0.2 fF of wire a unit
.subckt rx_dsk_place4 node on on_n VDD VSS
xg node on on_n VDD VSS rx_dsk_group
cw node VSS 0.8f
.ends rx_dsk_place4

* one fine unit
.subckt rx_dsk_place1 node on on_n VDD VSS
xu node on on_n VDD VSS rx_dsk_unit
cw node VSS 0.2f
.ends rx_dsk_place1

* 4-bit thermometer, tk_n low when the bits are at least k; every output is three gates from the bits
.subckt rx_dsk_therm b0 b1 b2 b3 t1_n t2_n t3_n t4_n t5_n t6_n t7_n t8_n t9_n t10_n t11_n t12_n t13_n t14_n t15_n VDD VSS
xb1 b1 b1_n VDD VSS rx_dsk_inv
xb2 b2 b2_n VDD VSS rx_dsk_inv
xb3 b3 b3_n VDD VSS rx_dsk_inv

* two low bits, inverted: at least 1, 2 (b1_n) and 3
xg1 b1 b0 g1_n VDD VSS rx_dsk_nor2
xg3 b1 b0 g3_n VDD VSS rx_dsk_nand2

* three low bits at least k, two gates from the bits like the delayed b3
xh1 b2_n g1_n h1 VDD VSS rx_dsk_nand2
xh2 b2_n b1_n h2 VDD VSS rx_dsk_nand2
xh3 b2_n g3_n h3 VDD VSS rx_dsk_nand2
xh4 b2_n h4 VDD VSS rx_dsk_inv
xh5 b2_n g1_n h5 VDD VSS rx_dsk_nor2
xh6 b2_n b1_n h6 VDD VSS rx_dsk_nor2
xh7 b2_n g3_n h7 VDD VSS rx_dsk_nor2
xd3 b3_n b3_d VDD VSS rx_dsk_inv

* outputs: below 8 an OR with b3, above 8 an AND
xt1 b3_d h1 t1_n VDD VSS rx_dsk_nor2
xt2 b3_d h2 t2_n VDD VSS rx_dsk_nor2
xt3 b3_d h3 t3_n VDD VSS rx_dsk_nor2
xt4 b3_d h4 t4_n VDD VSS rx_dsk_nor2
xt5 b3_d h5 t5_n VDD VSS rx_dsk_nor2
xt6 b3_d h6 t6_n VDD VSS rx_dsk_nor2
xt7 b3_d h7 t7_n VDD VSS rx_dsk_nor2
xt8 b3_d t8_n VDD VSS rx_dsk_inv
xt9 b3_d h1 t9_n VDD VSS rx_dsk_nand2
xt10 b3_d h2 t10_n VDD VSS rx_dsk_nand2
xt11 b3_d h3 t11_n VDD VSS rx_dsk_nand2
xt12 b3_d h4 t12_n VDD VSS rx_dsk_nand2
xt13 b3_d h5 t13_n VDD VSS rx_dsk_nand2
xt14 b3_d h6 t14_n VDD VSS rx_dsk_nand2
xt15 b3_d h7 t15_n VDD VSS rx_dsk_nand2
.ends rx_dsk_therm

.subckt rx_deskew ck_in dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 ck_d VDD VSS

* decoders, once for the line
xfine dsk0 dsk1 dsk2 dsk3 fs1 fs2 fs3 fs4 fs5 fs6 fs7 fs8 fs9 fs10 fs11 fs12 fs13 fs14 fs15 VDD VSS rx_dsk_therm
xcoarse dsk4 dsk5 dsk6 dsk7 cs1 cs2 cs3 cs4 cs5 cs6 cs7 cs8 cs9 cs10 cs11 cs12 cs13 cs14 cs15 VDD VSS rx_dsk_therm

* line drivers, one size for every line, and 0.5 fF of wire a unit
xcd1 cs1 c1 c1_n VDD VSS rx_dsk_ldrv
cwc1 c1 VSS 8f
cwc1_n c1_n VSS 8f
xcd2 cs2 c2 c2_n VDD VSS rx_dsk_ldrv
cwc2 c2 VSS 8f
cwc2_n c2_n VSS 8f
xcd3 cs3 c3 c3_n VDD VSS rx_dsk_ldrv
cwc3 c3 VSS 8f
cwc3_n c3_n VSS 8f
xcd4 cs4 c4 c4_n VDD VSS rx_dsk_ldrv
cwc4 c4 VSS 8f
cwc4_n c4_n VSS 8f
xcd5 cs5 c5 c5_n VDD VSS rx_dsk_ldrv
cwc5 c5 VSS 8f
cwc5_n c5_n VSS 8f
xcd6 cs6 c6 c6_n VDD VSS rx_dsk_ldrv
cwc6 c6 VSS 8f
cwc6_n c6_n VSS 8f
xcd7 cs7 c7 c7_n VDD VSS rx_dsk_ldrv
cwc7 c7 VSS 8f
cwc7_n c7_n VSS 8f
xcd8 cs8 c8 c8_n VDD VSS rx_dsk_ldrv
cwc8 c8 VSS 8f
cwc8_n c8_n VSS 8f
xcd9 cs9 c9 c9_n VDD VSS rx_dsk_ldrv
cwc9 c9 VSS 8f
cwc9_n c9_n VSS 8f
xcd10 cs10 c10 c10_n VDD VSS rx_dsk_ldrv
cwc10 c10 VSS 8f
cwc10_n c10_n VSS 8f
xcd11 cs11 c11 c11_n VDD VSS rx_dsk_ldrv
cwc11 c11 VSS 8f
cwc11_n c11_n VSS 8f
xcd12 cs12 c12 c12_n VDD VSS rx_dsk_ldrv
cwc12 c12 VSS 8f
cwc12_n c12_n VSS 8f
xcd13 cs13 c13 c13_n VDD VSS rx_dsk_ldrv
cwc13 c13 VSS 8f
cwc13_n c13_n VSS 8f
xcd14 cs14 c14 c14_n VDD VSS rx_dsk_ldrv
cwc14 c14 VSS 8f
cwc14_n c14_n VSS 8f
xcd15 cs15 c15 c15_n VDD VSS rx_dsk_ldrv
cwc15 c15 VSS 8f
cwc15_n c15_n VSS 8f
xfd1 fs1 f1 f1_n VDD VSS rx_dsk_ldrv
cwf1 f1 VSS 0.5f
cwf1_n f1_n VSS 0.5f
xfd2 fs2 f2 f2_n VDD VSS rx_dsk_ldrv
cwf2 f2 VSS 0.5f
cwf2_n f2_n VSS 0.5f
xfd3 fs3 f3 f3_n VDD VSS rx_dsk_ldrv
cwf3 f3 VSS 0.5f
cwf3_n f3_n VSS 0.5f
xfd4 fs4 f4 f4_n VDD VSS rx_dsk_ldrv
cwf4 f4 VSS 0.5f
cwf4_n f4_n VSS 0.5f
xfd5 fs5 f5 f5_n VDD VSS rx_dsk_ldrv
cwf5 f5 VSS 0.5f
cwf5_n f5_n VSS 0.5f
xfd6 fs6 f6 f6_n VDD VSS rx_dsk_ldrv
cwf6 f6 VSS 0.5f
cwf6_n f6_n VSS 0.5f
xfd7 fs7 f7 f7_n VDD VSS rx_dsk_ldrv
cwf7 f7 VSS 0.5f
cwf7_n f7_n VSS 0.5f
xfd8 fs8 f8 f8_n VDD VSS rx_dsk_ldrv
cwf8 f8 VSS 0.5f
cwf8_n f8_n VSS 0.5f
xfd9 fs9 f9 f9_n VDD VSS rx_dsk_ldrv
cwf9 f9 VSS 0.5f
cwf9_n f9_n VSS 0.5f
xfd10 fs10 f10 f10_n VDD VSS rx_dsk_ldrv
cwf10 f10 VSS 0.5f
cwf10_n f10_n VSS 0.5f
xfd11 fs11 f11 f11_n VDD VSS rx_dsk_ldrv
cwf11 f11 VSS 0.5f
cwf11_n f11_n VSS 0.5f
xfd12 fs12 f12 f12_n VDD VSS rx_dsk_ldrv
cwf12 f12 VSS 0.5f
cwf12_n f12_n VSS 0.5f
xfd13 fs13 f13 f13_n VDD VSS rx_dsk_ldrv
cwf13 f13 VSS 0.5f
cwf13_n f13_n VSS 0.5f
xfd14 fs14 f14 f14_n VDD VSS rx_dsk_ldrv
cwf14 f14 VSS 0.5f
cwf14_n f14_n VSS 0.5f
xfd15 fs15 f15 f15_n VDD VSS rx_dsk_ldrv
cwf15 f15 VSS 0.5f
cwf15_n f15_n VSS 0.5f

* chain: head, 32 pairs from x0 to x32, last stage
xhead ck_in x0 VDD VSS rx_dsk_head
xp0 x0 m0 x1 VDD VSS rx_dsk_pa
xp1 x1 m1 x2 VDD VSS rx_dsk_pb
xp2 x2 m2 x3 VDD VSS rx_dsk_pa
xp3 x3 m3 x4 VDD VSS rx_dsk_pb
xp4 x4 m4 x5 VDD VSS rx_dsk_pa
xp5 x5 m5 x6 VDD VSS rx_dsk_pb
xp6 x6 m6 x7 VDD VSS rx_dsk_pa
xp7 x7 m7 x8 VDD VSS rx_dsk_pb
xp8 x8 m8 x9 VDD VSS rx_dsk_pa
xp9 x9 m9 x10 VDD VSS rx_dsk_pb
xp10 x10 m10 x11 VDD VSS rx_dsk_pa
xp11 x11 m11 x12 VDD VSS rx_dsk_pb
xp12 x12 m12 x13 VDD VSS rx_dsk_pa
xp13 x13 m13 x14 VDD VSS rx_dsk_pb
xp14 x14 m14 x15 VDD VSS rx_dsk_pa
xp15 x15 m15 x16 VDD VSS rx_dsk_pb
xp16 x16 m16 x17 VDD VSS rx_dsk_pa
xp17 x17 m17 x18 VDD VSS rx_dsk_pb
xp18 x18 m18 x19 VDD VSS rx_dsk_pa
xp19 x19 m19 x20 VDD VSS rx_dsk_pb
xp20 x20 m20 x21 VDD VSS rx_dsk_pa
xp21 x21 m21 x22 VDD VSS rx_dsk_pb
xp22 x22 m22 x23 VDD VSS rx_dsk_pa
xp23 x23 m23 x24 VDD VSS rx_dsk_pb
xp24 x24 m24 x25 VDD VSS rx_dsk_pa
xp25 x25 m25 x26 VDD VSS rx_dsk_pb
xp26 x26 m26 x27 VDD VSS rx_dsk_pa
xp27 x27 m27 x28 VDD VSS rx_dsk_pb
xp28 x28 m28 x29 VDD VSS rx_dsk_pa
xp29 x29 m29 x30 VDD VSS rx_dsk_pb
xp30 x30 m30 x31 VDD VSS rx_dsk_pa
xp31 x31 m31 x32 VDD VSS rx_dsk_pb
xlast x32 ck_d VDD VSS rx_dsk_last

* The end pairs carry four off units a node, so that no group sits next to the head or the last
* stage, where a unit weighed about 4% less in a scratch run at ss.
xdm0 m0 VSS VDD VDD VSS rx_dsk_place4
xdx0 x1 VSS VDD VDD VSS rx_dsk_place4
xdm31 m31 VSS VDD VDD VSS rx_dsk_place4
xdx31 x32 VSS VDD VDD VSS rx_dsk_place4

* Coarse group r sits on pairs 2r (A) and 2r - 1 (B), four units on each of their four nodes.
* Fine unit j sits on one node of group j, the four kinds of node in turn, so that the fine
* segment is spread over the same nodes as the coarse one and a carry trades 15 fine units for
* 16 coarse ones in the same surroundings.
xc1_m2 m2 c1 c1_n VDD VSS rx_dsk_place4
xc1_x3 x3 c1 c1_n VDD VSS rx_dsk_place4
xc1_m1 m1 c1 c1_n VDD VSS rx_dsk_place4
xc1_x2 x2 c1 c1_n VDD VSS rx_dsk_place4
xf1 m2 f1 f1_n VDD VSS rx_dsk_place1
xc2_m4 m4 c2 c2_n VDD VSS rx_dsk_place4
xc2_x5 x5 c2 c2_n VDD VSS rx_dsk_place4
xc2_m3 m3 c2 c2_n VDD VSS rx_dsk_place4
xc2_x4 x4 c2 c2_n VDD VSS rx_dsk_place4
xf2 x5 f2 f2_n VDD VSS rx_dsk_place1
xc3_m6 m6 c3 c3_n VDD VSS rx_dsk_place4
xc3_x7 x7 c3 c3_n VDD VSS rx_dsk_place4
xc3_m5 m5 c3 c3_n VDD VSS rx_dsk_place4
xc3_x6 x6 c3 c3_n VDD VSS rx_dsk_place4
xf3 m5 f3 f3_n VDD VSS rx_dsk_place1
xc4_m8 m8 c4 c4_n VDD VSS rx_dsk_place4
xc4_x9 x9 c4 c4_n VDD VSS rx_dsk_place4
xc4_m7 m7 c4 c4_n VDD VSS rx_dsk_place4
xc4_x8 x8 c4 c4_n VDD VSS rx_dsk_place4
xf4 x8 f4 f4_n VDD VSS rx_dsk_place1
xc5_m10 m10 c5 c5_n VDD VSS rx_dsk_place4
xc5_x11 x11 c5 c5_n VDD VSS rx_dsk_place4
xc5_m9 m9 c5 c5_n VDD VSS rx_dsk_place4
xc5_x10 x10 c5 c5_n VDD VSS rx_dsk_place4
xf5 m10 f5 f5_n VDD VSS rx_dsk_place1
xc6_m12 m12 c6 c6_n VDD VSS rx_dsk_place4
xc6_x13 x13 c6 c6_n VDD VSS rx_dsk_place4
xc6_m11 m11 c6 c6_n VDD VSS rx_dsk_place4
xc6_x12 x12 c6 c6_n VDD VSS rx_dsk_place4
xf6 x13 f6 f6_n VDD VSS rx_dsk_place1
xc7_m14 m14 c7 c7_n VDD VSS rx_dsk_place4
xc7_x15 x15 c7 c7_n VDD VSS rx_dsk_place4
xc7_m13 m13 c7 c7_n VDD VSS rx_dsk_place4
xc7_x14 x14 c7 c7_n VDD VSS rx_dsk_place4
xf7 m13 f7 f7_n VDD VSS rx_dsk_place1
xc8_m16 m16 c8 c8_n VDD VSS rx_dsk_place4
xc8_x17 x17 c8 c8_n VDD VSS rx_dsk_place4
xc8_m15 m15 c8 c8_n VDD VSS rx_dsk_place4
xc8_x16 x16 c8 c8_n VDD VSS rx_dsk_place4
xf8 x16 f8 f8_n VDD VSS rx_dsk_place1
xc9_m18 m18 c9 c9_n VDD VSS rx_dsk_place4
xc9_x19 x19 c9 c9_n VDD VSS rx_dsk_place4
xc9_m17 m17 c9 c9_n VDD VSS rx_dsk_place4
xc9_x18 x18 c9 c9_n VDD VSS rx_dsk_place4
xf9 m18 f9 f9_n VDD VSS rx_dsk_place1
xc10_m20 m20 c10 c10_n VDD VSS rx_dsk_place4
xc10_x21 x21 c10 c10_n VDD VSS rx_dsk_place4
xc10_m19 m19 c10 c10_n VDD VSS rx_dsk_place4
xc10_x20 x20 c10 c10_n VDD VSS rx_dsk_place4
xf10 x21 f10 f10_n VDD VSS rx_dsk_place1
xc11_m22 m22 c11 c11_n VDD VSS rx_dsk_place4
xc11_x23 x23 c11 c11_n VDD VSS rx_dsk_place4
xc11_m21 m21 c11 c11_n VDD VSS rx_dsk_place4
xc11_x22 x22 c11 c11_n VDD VSS rx_dsk_place4
xf11 m21 f11 f11_n VDD VSS rx_dsk_place1
xc12_m24 m24 c12 c12_n VDD VSS rx_dsk_place4
xc12_x25 x25 c12 c12_n VDD VSS rx_dsk_place4
xc12_m23 m23 c12 c12_n VDD VSS rx_dsk_place4
xc12_x24 x24 c12 c12_n VDD VSS rx_dsk_place4
xf12 x24 f12 f12_n VDD VSS rx_dsk_place1
xc13_m26 m26 c13 c13_n VDD VSS rx_dsk_place4
xc13_x27 x27 c13 c13_n VDD VSS rx_dsk_place4
xc13_m25 m25 c13 c13_n VDD VSS rx_dsk_place4
xc13_x26 x26 c13 c13_n VDD VSS rx_dsk_place4
xf13 m26 f13 f13_n VDD VSS rx_dsk_place1
xc14_m28 m28 c14 c14_n VDD VSS rx_dsk_place4
xc14_x29 x29 c14 c14_n VDD VSS rx_dsk_place4
xc14_m27 m27 c14 c14_n VDD VSS rx_dsk_place4
xc14_x28 x28 c14 c14_n VDD VSS rx_dsk_place4
xf14 x29 f14 f14_n VDD VSS rx_dsk_place1
xc15_m30 m30 c15 c15_n VDD VSS rx_dsk_place4
xc15_x31 x31 c15 c15_n VDD VSS rx_dsk_place4
xc15_m29 m29 c15 c15_n VDD VSS rx_dsk_place4
xc15_x30 x30 c15 c15_n VDD VSS rx_dsk_place4
xf15 m29 f15 f15_n VDD VSS rx_dsk_place1

.ends rx_deskew
