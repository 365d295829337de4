* Transmit lane: serialiser, 2:1 mux and driver

.include spice/tx_ser.spice
.include spice/tx_drv.spice

.subckt tx_lane d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstb seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 pad VDD VSS
xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstb d_even d_odd VDD VSS tx_ser
xmux d_even d_odd ck1g q VDD VSS tx_mux2
xdrv q seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 pad VDD VSS tx_drv

* wire loads
* serialiser to mux, about 30 um each
cde d_even VSS 5f
cdo d_odd VSS 5f
* mux to driver, about 50 um of m2
cq q VSS 8f
* ck1g branch from the lane entry to the mux, about 50 um
cck ck1g VSS 8f
.ends tx_lane
