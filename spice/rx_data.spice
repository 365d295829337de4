* rx_data: reference ladder, two slicers and the deserialiser of one lane
.include spice/rx_deser.spice

.subckt rx_data inp ck_s ckb_s tap0 tap1 tap2 tap3 rstb q0 q1 q2 q3 q4 q5 q6 q7 wck VDD VSS
xladder tap0 tap1 tap2 tap3 vref VDD VSS rx_ladder
xrise inp vref ck_s r rb VDD VSS rx_slicer
xfall inp vref ckb_s f fb VDD VSS rx_slicer
xdeser r f ck_s ckb_s rstb q0 q1 q2 q3 q4 q5 q6 q7 wck VDD VSS rx_deser

* wire loads, metal 2 at about 0.15 fF/um
* inp: 100 um from the pad core to both slicers
cwinp inp VSS 15f
* vref: 65 um from the ladder to both slicers
cwvref vref VSS 10f
* r and f: 50 um from each slicer to the deserialiser
cwr r VSS 8f
cwf f VSS 8f
* rb and fb are not used. They get the same wire so that both outputs load alike.
cwrb rb VSS 8f
cwfb fb VSS 8f
.ends
