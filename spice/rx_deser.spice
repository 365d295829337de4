* rx_deser: 2:8 deserialiser of the rising (r) and falling (f) slicer outputs
*
* The line carries r(n), f(n), r(n+1), f(n+1), ... where r(n) is decided at ck_s
* rising edge n and f(n) at the ckb_s rising edge half a period later. Each word
* holds eight consecutive line bits with the earliest at q0:
*
*   q0 r(n)  q1 f(n)  q2 r(n+1)  q3 f(n+1)  q4 r(n+2)  q5 f(n+2)  q6 r(n+3)  q7 f(n+3)
*
* q[7:0] change together just after wck falls and are stable at the wck rising
* edge, where the next stage must sample them. That edge is ck_s edge n+8 moved by
* the divider delay (-0.09 ns at tt, +0.17 ns at ss, -0.28 ns at ff in the
* rx_deser_order testbench), so a word reaches wck about 8 ns after the decision
* of its q0. Which line bit lands on q0 depends on the ck_s edge at which rstb is
* released, and the gearbox's bit slip takes care of it.
*
* c5a divides ck_s by two on its rising edge, c5b is c5a retimed on the falling
* edge, and c25 divides c5a by two. We sample f on c5a edges and r on c5b edges.
* Each slicer output is then taken about 0.55 ns after it settles and about 0.35 ns
* before it next changes (tt, ss and ff).

.subckt rx_deser r f ck_s rstb q0 q1 q2 q3 q4 q5 q6 q7 wck VDD VSS

* dividers
xckn ck_s ckn VDD VSS rx_des_inv
xdiv5a c5a_b ck_s rstb c5a c5a_b VDD VSS rx_des_dffr
xdiv5b c5a ckn rstb c5b c5b_b VDD VSS rx_des_dffr
xdiv25 c25_b c5a rstb c25 c25_b VDD VSS rx_des_dffr
xinv5a c5a c5an VDD VSS rx_des_inv
xinv5b c5b c5bn VDD VSS rx_des_inv
xinv25 c25 c25n VDD VSS rx_des_inv
xinvw c25n wck VDD VSS rx_des_inv

* falling slicer, 1:2 at 500 MHz
xfa f c5a fa VDD VSS rx_des_dff
xfb f c5an fb VDD VSS rx_des_dff
xfa2 fa c5an fa2 VDD VSS rx_des_dff

* falling slicer, 2:4 at 250 MHz
xfp fa2 c25 fp VDD VSS rx_des_dff
xfq fb c25 fq VDD VSS rx_des_dff
xfp2 fp c25n q1 VDD VSS rx_des_dff
xfq2 fq c25n q3 VDD VSS rx_des_dff
xfr fa2 c25n q5 VDD VSS rx_des_dff
xfs fb c25n q7 VDD VSS rx_des_dff

* rising slicer, 1:2 at 500 MHz
xra r c5bn ra VDD VSS rx_des_dff
xrb r c5b rb VDD VSS rx_des_dff
xra2 ra c5b ra2 VDD VSS rx_des_dff

* rising slicer, 2:4 at 250 MHz
xrp ra2 c25 rp VDD VSS rx_des_dff
xrq rb c25 rq VDD VSS rx_des_dff
xrp2 rp c25n q0 VDD VSS rx_des_dff
xrq2 rq c25n q2 VDD VSS rx_des_dff
xrr ra2 c25n q4 VDD VSS rx_des_dff
xrs rb c25n q6 VDD VSS rx_des_dff

* wire loads, metal 2 at about 0.15 fF/um
* c5a: 40 um to three flops and two inverters
cw5a c5a VSS 6f
* c5an: 25 um to two flops
cw5an c5an VSS 4f
* c5b: 25 um to two flops and an inverter
cw5b c5b VSS 4f
* c5bn: 20 um to one flop
cw5bn c5bn VSS 3f
* c25: 40 um to four flops and an inverter
cw25 c25 VSS 6f
* c25n: 65 um to eight flops and the wck buffer
cw25n c25n VSS 10f
* 20 um from each 500 MHz output to the 250 MHz flops
cwfa2 fa2 VSS 3f
cwfb fb VSS 3f
cwra2 ra2 VSS 3f
cwrb rb VSS 3f
.ends
