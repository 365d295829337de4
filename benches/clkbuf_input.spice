* The lane clock buffer's input inverter and the gates it drives, with the drawn buffer's wire on
* ck_d and n1 from its extraction (build/layout/rx_clkbuf.mag), as the deskew line's load. The rest
* of the buffer does not reach ck_d and would cost a quarter of a deskew run.
.subckt clkbuf_input ck_d VDD VSS
xload_p n1 ck_d VDD VDD sky130_fd_pr__pfet_01v8 ad=1.4364 pd=6.18 as=1.4364 ps=6.18 w=2.52 l=0.15
xload_n n1 ck_d VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7182 pd=3.66 as=0.7182 ps=3.66 w=1.26 l=0.15
xnext_p s1 n1 VDD VDD sky130_fd_pr__pfet_01v8 ad=2.28 pd=9.14 as=2.28 ps=9.14 w=4 l=0.15
xnext_n s1 n1 VSS VSS sky130_fd_pr__nfet_01v8 ad=1.14 pd=5.14 as=1.14 ps=5.14 w=2 l=0.15
cwire_ck_d ck_d VSS 1.36f
cwire_n1 n1 VSS 1.64f
cwire_s1 s1 VSS 20f
.ends
