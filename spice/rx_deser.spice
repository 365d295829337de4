* rx_deser: 2:8 deserialiser of the rising (r) and falling (f) slicer outputs
*
* The line carries r(n), f(n), r(n+1), f(n+1), ... where r(n) is decided at ck_s
* rising edge n and f(n) at the ckb_s rising edge half a period later. Each word
* holds eight consecutive line bits with the earliest at q0:
*
*   q0 r(n)  q1 f(n)  q2 r(n+1)  q3 f(n+1)  q4 r(n+2)  q5 f(n+2)  q6 r(n+3)  q7 f(n+3)
*
* q[7:0] change together just after wck falls and are stable at the wck rising
* edge, where the next stage must sample them. Which line bit lands on q0 depends
* on the ck_s edge at which rstb is released, and the gearbox's bit slip takes
* care of it.
*
* r is retimed on ckb_s, half a period after it settles, so both streams then
* change just after a ckb_s edge, f a little later through two inverters. c5
* divides ck_s by two, so its edges come half a period after the streams change,
* and the 1:2 stages take both streams on c5 and its inverse. The divider flop's
* delay tracks the retiming flop's over corners, which keeps these captures near
* the middle of their windows. c25 divides c5 by two, and the 2:4 stages take the
* pairs, which change after c5 falling edges, on c25 edges, which follow c5
* rising edges. The word at the wck rising edge just after ck_s edge m starts
* with r(m - 8), as the rx_deser_order testbench checks.

.subckt rx_deser r f ck_s ckb_s rstb q0 q1 q2 q3 q4 q5 q6 q7 wck VDD VSS

* dividers
xdiv5 c5_b ck_s rstb c5 c5_b VDD VSS rx_des_dffr
xinv5 c5 c5n VDD VSS rx_des_inv
xdiv25 c25_b c5 rstb c25 c25_b VDD VSS rx_des_dffr
xinv25 c25 c25n VDD VSS rx_des_inv
xinvw c25n wck VDD VSS rx_des_inv

* rising slicer retimed half a period later
xrt r ckb_s rr VDD VSS rx_des_dff

* The falling slicer settles sooner than the retiming flop, so its stream is delayed by two
* inverters to bring its captures nearer the middle of their windows (xfb's hold at ss_cold
* was 182 ps without them, 264 ps with them).
xfd1 f fn VDD VSS rx_des_inv
xfd2 fn fd VDD VSS rx_des_inv

* falling slicer, 1:2 at 500 MHz
xfa fd c5 fa VDD VSS rx_des_dff
xfb fd c5n fb VDD VSS rx_des_dff
xfa2 fa c5n fa2 VDD VSS rx_des_dff

* rising slicer, 1:2 at 500 MHz
xra rr c5 ra VDD VSS rx_des_dff
xrb rr c5n rb VDD VSS rx_des_dff
xra2 ra c5n ra2 VDD VSS rx_des_dff

* falling slicer, 2:4 at 250 MHz
xfp fa2 c25 fp VDD VSS rx_des_dff
xfq fb c25 fq VDD VSS rx_des_dff
xfp2 fp c25n q1 VDD VSS rx_des_dff
xfq2 fq c25n q3 VDD VSS rx_des_dff
xfr fa2 c25n q5 VDD VSS rx_des_dff
xfs fb c25n q7 VDD VSS rx_des_dff

* rising slicer, 2:4 at 250 MHz
xrp ra2 c25 rp VDD VSS rx_des_dff
xrq rb c25 rq VDD VSS rx_des_dff
xrp2 rp c25n q0 VDD VSS rx_des_dff
xrq2 rq c25n q2 VDD VSS rx_des_dff
xrr ra2 c25n q4 VDD VSS rx_des_dff
xrs rb c25n q6 VDD VSS rx_des_dff

* wire loads, metal 2 at about 0.15 fF/um
* c5: 40 um to two flops, the inverter and the next divider
cw5 c5 VSS 6f
* c5n: 40 um to four flops
cw5n c5n VSS 6f
* rr and fd: 20 um to two flops each
cwrr rr VSS 3f
cwfd fd VSS 3f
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
