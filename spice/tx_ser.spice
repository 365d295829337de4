* 8:2 latch serialiser with its own dividers
*
* Timing for the lane above. R0 is the first ck1g rising edge after the ck1g falling edge that
* sees rstb high, and Rn is the nth rising edge after R0. Keep rstb steady for 200 ps either
* side of ck1g falling edges (this window was not swept).
*   Bit order: d0 leaves first, then d1 up to d7. d_even carries d0 d2 d4 d6 and d_odd d1 d3 d5 d7.
*   Dividers: ck500 starts on R0 and ck250 on R1, here and in tx_clkdiv alike. The ck250 edge
*   comes 0.63 ns after its ck1g edge at tt and 0.83 ns at ss.
*   Capture: d[7:0] is taken on the falling edge of ck250, R3 + 4k plus that delay. The logic's
*   own ck250 rising edge is 2 ns from either capture, so a bench changes d[7:0] there
*   (R1 + 4k plus the delay).
*   Latency: the word captured after R3 + 4k puts d0 out from R7 + 4k plus 0.53 ns at tt
*   (0.64 ns at ss), measured at the far end of a 65 ps line, then one bit every 500 ps.
*   Forwarded clock: tie d0 d2 d4 d6 high and d1 d3 d5 d7 low, and the pad is high while ck1g is high.

.subckt tx_ser d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstb d_even d_odd VDD VSS

* lane dividers
xdiv ck1g rstb ck500 ck250 VDD VSS tx_div

* capture on the falling edge of ck250
xw0 d0 ck250 w0 VDD VSS tx_dffn
xw1 d1 ck250 w1 VDD VSS tx_dffn
xw2 d2 ck250 w2 VDD VSS tx_dffn
xw3 d3 ck250 w3 VDD VSS tx_dffn
xw4 d4 ck250 w4 VDD VSS tx_dffn
xw5 d5 ck250 w5 VDD VSS tx_dffn
xw6 d6 ck250 w6 VDD VSS tx_dffn
xw7 d7 ck250 w7 VDD VSS tx_dffn

* 8:4 at 250 MHz
xe0 w0 w4 ck250 e0 VDD VSS tx_lmux
xe1 w2 w6 ck250 e1 VDD VSS tx_lmux
xo0 w1 w5 ck250 o0 VDD VSS tx_lmux
xo1 w3 w7 ck250 o1 VDD VSS tx_lmux

* 4:2 at 500 MHz
xev e0 e1 ck500 ev VDD VSS tx_lmux
xod o0 o1 ck500 od VDD VSS tx_lmux

* retime to ck1g
* The even bit is held while ck1g is high and the odd bit while it is low, which gives
* tx_mux2 a whole half period of setup on both inputs.
xle ev ck1g d_even VDD VSS tx_latchn
xlo od ck1g odl VDD VSS tx_latchn
xlp odl ck1g d_odd VDD VSS tx_latch

* wire loads
* ck250 spans 8 flops and 4 muxes, about 120 um of m2
cck250 ck250 VSS 20f
* ck500 to 2 muxes, about 40 um
cck500 ck500 VSS 6f
* ck1g inside the serialiser, about 60 um
cck1g ck1g VSS 10f
* local data nets, about 20 um each
cw0 w0 VSS 3f
cw1 w1 VSS 3f
cw2 w2 VSS 3f
cw3 w3 VSS 3f
cw4 w4 VSS 3f
cw5 w5 VSS 3f
cw6 w6 VSS 3f
cw7 w7 VSS 3f
ce0 e0 VSS 3f
ce1 e1 VSS 3f
co0 o0 VSS 3f
co1 o1 VSS 3f
cev ev VSS 3f
cod od VSS 3f
codl odl VSS 2f
.ends tx_ser
