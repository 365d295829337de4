* Haskew per-lane deskew line: a tapped inverter chain, 4:1 switch trees and an 8-slice phase interpolator

* Code dsk[7:3] picks a pair of neighbouring taps and dsk[2:0] interpolates between them in eighths.
* Taps sit every two chain stages. Tap k goes to tree A when k is even and to tree B when k is odd,
* so segment k runs from A to B when k is even and from B to A when k is odd, and the slices that
* follow B are those below the low code, or above it in odd segments. At a segment's end every slice
* follows one tree, and the other tree changes taps with no weight on it, so the line is monotonic
* by construction. Tree A is two trees one even tap apart, the upper one taken in odd segments;
* at the start of an even segment A goes back to the lower tree while both change taps.

* one chain stage with the tap buffer on its input; every node carries one, so the stages are alike
.subckt rx_dsk_stage in out tap VDD VSS
xinv in out VDD VSS rx_dsk_chain
xtap in tap VDD VSS rx_dsk_tap
* about 5 um of wire from the stage before
cw in VSS 0.5f
.ends rx_dsk_stage

* four stages, taps on the even nodes
.subckt rx_dsk_quad in out t0 t2 VDD VSS
x0 in n1 t0 VDD VSS rx_dsk_stage
x1 n1 n2 spare1 VDD VSS rx_dsk_stage
x2 n2 n3 t2 VDD VSS rx_dsk_stage
x3 n3 out spare3 VDD VSS rx_dsk_stage
.ends rx_dsk_quad

* 4:1 switch level with the inverter that restores the edge
.subckt rx_dsk_mux4 in0 in1 in2 in3 s0 s1 s2 s3 s0_n s1_n s2_n s3_n out VDD VSS
x0 in0 node s0 s0_n VDD VSS rx_dsk_tg
x1 in1 node s1 s1_n VDD VSS rx_dsk_tg
x2 in2 node s2 s2_n VDD VSS rx_dsk_tg
x3 in3 node s3 s3_n VDD VSS rx_dsk_tg
cw node VSS 1f
xinv node out VDD VSS rx_dsk_inv
.ends rx_dsk_mux4

* 16:1 tree of two levels, leaf i picked by i = 4 * (level 1 select) + (level 0 select)
.subckt rx_dsk_tree16 l0 l1 l2 l3 l4 l5 l6 l7 l8 l9 l10 l11 l12 l13 l14 l15
+ p0 p1 p2 p3 p0_n p1_n p2_n p3_n q0 q1 q2 q3 q0_n q1_n q2_n q3_n out VDD VSS
xa l0 l1 l2 l3 p0 p1 p2 p3 p0_n p1_n p2_n p3_n g0 VDD VSS rx_dsk_mux4
xb l4 l5 l6 l7 p0 p1 p2 p3 p0_n p1_n p2_n p3_n g1 VDD VSS rx_dsk_mux4
xc l8 l9 l10 l11 p0 p1 p2 p3 p0_n p1_n p2_n p3_n g2 VDD VSS rx_dsk_mux4
xd l12 l13 l14 l15 p0 p1 p2 p3 p0_n p1_n p2_n p3_n g3 VDD VSS rx_dsk_mux4
xe g0 g1 g2 g3 q0 q1 q2 q3 q0_n q1_n q2_n q3_n out VDD VSS rx_dsk_mux4
* about 20 um between the two levels
cg0 g0 VSS 2f
cg1 g1 VSS 2f
cg2 g2 VSS 2f
cg3 g3 VSS 2f
.ends rx_dsk_tree16

* one-hot select of a 4:1 level from two code bits, both polarities
.subckt rx_dsk_dec4 a b s0 s1 s2 s3 s0_n s1_n s2_n s3_n VDD VSS
xan a a_n VDD VSS rx_dsk_inv
xbn b b_n VDD VSS rx_dsk_inv
x0 a b s0 VDD VSS rx_dsk_nor2
x1 a_n b s1 VDD VSS rx_dsk_nor2
x2 a b_n s2 VDD VSS rx_dsk_nor2
x3 a_n b_n s3 VDD VSS rx_dsk_nor2
x0n s0 s0_n VDD VSS rx_dsk_inv
x1n s1 s1_n VDD VSS rx_dsk_inv
x2n s2 s2_n VDD VSS rx_dsk_inv
x3n s3 s3_n VDD VSS rx_dsk_inv
.ends rx_dsk_dec4

* slice select: follows tree B when (low code > slice) differs from the segment's parity
.subckt rx_dsk_sel t t_n h h_n sel sel_n VDD VSS
xs0 t sel h_n h VDD VSS rx_dsk_tg
xs1 t_n sel h h_n VDD VSS rx_dsk_tg
xn0 t_n sel_n h_n h VDD VSS rx_dsk_tg
xn1 t sel_n h h_n VDD VSS rx_dsk_tg
.ends rx_dsk_sel

.subckt rx_deskew ck_in dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 ck_d VDD VSS

* segment parity
xh0n dsk3 h_n VDD VSS rx_dsk_inv
xh0 h_n h VDD VSS rx_dsk_inv

* tree selects from dsk[7:4]
xdec0 dsk4 dsk5 y0 y1 y2 y3 y0_n y1_n y2_n y3_n VDD VSS rx_dsk_dec4
xdec1 dsk6 dsk7 z0 z1 z2 z3 z0_n z1_n z2_n z3_n VDD VSS rx_dsk_dec4

* low code as a thermometer, t_j high when dsk[2:0] > j
x12 dsk1 dsk2 t1_n VDD VSS rx_dsk_nor2
x1 t1_n t1 VDD VSS rx_dsk_inv
x0n dsk0 t1 t0_n VDD VSS rx_dsk_nor2
x0 t0_n t0 VDD VSS rx_dsk_inv
xa01n dsk0 dsk1 a01_n VDD VSS rx_dsk_nand2
xa01 a01_n a01 VDD VSS rx_dsk_inv
x2n dsk2 a01 t2_n VDD VSS rx_dsk_nor2
x2 t2_n t2 VDD VSS rx_dsk_inv
x3n dsk2 t3_n VDD VSS rx_dsk_inv
x3 t3_n t3 VDD VSS rx_dsk_inv
xo01n dsk0 dsk1 o01_n VDD VSS rx_dsk_nor2
xo01 o01_n o01 VDD VSS rx_dsk_inv
x4n dsk2 o01 t4_n VDD VSS rx_dsk_nand2
x4 t4_n t4 VDD VSS rx_dsk_inv
x5n dsk2 dsk1 t5_n VDD VSS rx_dsk_nand2
x5 t5_n t5 VDD VSS rx_dsk_inv
x6n dsk2 a01 t6_n VDD VSS rx_dsk_nand2
x6 t6_n t6 VDD VSS rx_dsk_inv

* slice selects; slice 7 follows B exactly in odd segments
xs0 t0 t0_n h h_n s0 s0_n VDD VSS rx_dsk_sel
xs1 t1 t1_n h h_n s1 s1_n VDD VSS rx_dsk_sel
xs2 t2 t2_n h h_n s2 s2_n VDD VSS rx_dsk_sel
xs3 t3 t3_n h h_n s3 s3_n VDD VSS rx_dsk_sel
xs4 t4 t4_n h h_n s4 s4_n VDD VSS rx_dsk_sel
xs5 t5 t5_n h h_n s5 s5_n VDD VSS rx_dsk_sel
xs6 t6 t6_n h h_n s6 s6_n VDD VSS rx_dsk_sel

* input buffer and chain, 33 taps two stages apart
xhead ck_in c0 VDD VSS rx_dsk_head
xq0 c0 c4 u0 u2 VDD VSS rx_dsk_quad
xq1 c4 c8 u4 u6 VDD VSS rx_dsk_quad
xq2 c8 c12 u8 u10 VDD VSS rx_dsk_quad
xq3 c12 c16 u12 u14 VDD VSS rx_dsk_quad
xq4 c16 c20 u16 u18 VDD VSS rx_dsk_quad
xq5 c20 c24 u20 u22 VDD VSS rx_dsk_quad
xq6 c24 c28 u24 u26 VDD VSS rx_dsk_quad
xq7 c28 c32 u28 u30 VDD VSS rx_dsk_quad
xq8 c32 c36 u32 u34 VDD VSS rx_dsk_quad
xq9 c36 c40 u36 u38 VDD VSS rx_dsk_quad
xq10 c40 c44 u40 u42 VDD VSS rx_dsk_quad
xq11 c44 c48 u44 u46 VDD VSS rx_dsk_quad
xq12 c48 c52 u48 u50 VDD VSS rx_dsk_quad
xq13 c52 c56 u52 u54 VDD VSS rx_dsk_quad
xq14 c56 c60 u56 u58 VDD VSS rx_dsk_quad
xq15 c60 c64 u60 u62 VDD VSS rx_dsk_quad
* the last tap's node is loaded as the others
xend c64 c65 u64 VDD VSS rx_dsk_stage

* Every tap drives two tree leaves. Even taps other than the ends feed both A trees,
* so the odd taps and the two end taps get an idle leaf, open and tied off on its far side.
xi0 u0 VSS VSS VDD VDD VSS rx_dsk_tg
xi2 u2 VSS VSS VDD VDD VSS rx_dsk_tg
xi6 u6 VSS VSS VDD VDD VSS rx_dsk_tg
xi10 u10 VSS VSS VDD VDD VSS rx_dsk_tg
xi14 u14 VSS VSS VDD VDD VSS rx_dsk_tg
xi18 u18 VSS VSS VDD VDD VSS rx_dsk_tg
xi22 u22 VSS VSS VDD VDD VSS rx_dsk_tg
xi26 u26 VSS VSS VDD VDD VSS rx_dsk_tg
xi30 u30 VSS VSS VDD VDD VSS rx_dsk_tg
xi34 u34 VSS VSS VDD VDD VSS rx_dsk_tg
xi38 u38 VSS VSS VDD VDD VSS rx_dsk_tg
xi42 u42 VSS VSS VDD VDD VSS rx_dsk_tg
xi46 u46 VSS VSS VDD VDD VSS rx_dsk_tg
xi50 u50 VSS VSS VDD VDD VSS rx_dsk_tg
xi54 u54 VSS VSS VDD VDD VSS rx_dsk_tg
xi58 u58 VSS VSS VDD VDD VSS rx_dsk_tg
xi62 u62 VSS VSS VDD VDD VSS rx_dsk_tg
xi64 u64 VSS VSS VDD VDD VSS rx_dsk_tg

* tree A: the even tap at the segment's start in even segments (lower tree) and at its end in odd
* segments (upper tree, one even tap ahead)
xea u0 u4 u8 u12 u16 u20 u24 u28 u32 u36 u40 u44 u48 u52 u56 u60
+ y0 y1 y2 y3 y0_n y1_n y2_n y3_n z0 z1 z2 z3 z0_n z1_n z2_n z3_n ea VDD VSS rx_dsk_tree16
xeb u4 u8 u12 u16 u20 u24 u28 u32 u36 u40 u44 u48 u52 u56 u60 u64
+ y0 y1 y2 y3 y0_n y1_n y2_n y3_n z0 z1 z2 z3 z0_n z1_n z2_n z3_n eb VDD VSS rx_dsk_tree16
xa0 ea ma h_n h VDD VSS rx_dsk_tg
xa1 eb ma h h_n VDD VSS rx_dsk_tg

* tree B: the odd tap in the segment, through a closed switch and beside an open one, as A
xo u2 u6 u10 u14 u18 u22 u26 u30 u34 u38 u42 u46 u50 u54 u58 u62
+ y0 y1 y2 y3 y0_n y1_n y2_n y3_n z0 z1 z2 z3 z0_n z1_n z2_n z3_n ob VDD VSS rx_dsk_tree16
xb0 ob mb VDD VSS VDD VSS rx_dsk_tg
xb1 VSS mb VSS VDD VDD VSS rx_dsk_tg

cma ma VSS 1f
cmb mb VSS 1f
xda ma a VDD VSS rx_dsk_drv
xdb mb b VDD VSS rx_dsk_drv
* each runs past the eight slices, about 30 um
ca a VSS 3f
cb b VSS 3f

* interpolator
xp0 a b s0 s0_n pi VDD VSS rx_dsk_slice
xp1 a b s1 s1_n pi VDD VSS rx_dsk_slice
xp2 a b s2 s2_n pi VDD VSS rx_dsk_slice
xp3 a b s3 s3_n pi VDD VSS rx_dsk_slice
xp4 a b s4 s4_n pi VDD VSS rx_dsk_slice
xp5 a b s5 s5_n pi VDD VSS rx_dsk_slice
xp6 a b s6 s6_n pi VDD VSS rx_dsk_slice
xp7 a b h h_n pi VDD VSS rx_dsk_slice
xlpi pi VDD VSS rx_dsk_load

* The mirror has the slices' edge asymmetry the other way round, and its node is loaded to match.
xm pi po VDD VSS rx_dsk_mirror
xlpo0 po VDD VSS rx_dsk_load
xlpo1 po VDD VSS rx_dsk_load
xlpo2 po VDD VSS rx_dsk_load
xlpo3 po VDD VSS rx_dsk_load
xout po ck_d VDD VSS rx_dsk_out
.ends rx_deskew
