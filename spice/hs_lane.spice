* Haskew data lane with its share of the forwarded clock, transmit pads to slicers
* Each energy group has its own supply port so that the lane bench can meter it.
.include spice/tx_ser.spice
.include spice/tx_drv.spice
.include spice/channel.spice
.include spice/rx_deskew.spice
.include spice/rx_deser.spice

.subckt hs_lane d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstb_tx rstb_rx
+ seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7
+ dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7
+ dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 tap0 tap1 tap2 tap3
+ agg_a agg_b rx_in vref ck_pad ck_s ckb_s q0 q1 q2 q3 q4 q5 q6 q7 wck
+ vdd_ser vdd_drv vdd_ctx vdd_crx vdd_dsk vdd_buf vdd_rx vdd_ref vss

* data lane, transmit side
xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstb_tx d_even d_odd vdd_ser vss tx_ser
xmux d_even d_odd ck1g q vdd_ser vss tx_mux2
xdrv q seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 drv vdd_drv vss tx_drv
xpad_tx tx_pad drv vdd_drv vss pad_esd
* 40 um from serialiser to mux, 60 um from mux to the driver's pre-drivers
c_even d_even vss 6f
c_odd d_odd vss 6f
c_q q vss 10f
* 100 um of wide metal from the driver to the bump
c_drv drv vss 20f

* package: victim between two neighbours driven by the bench
xchan agg_a tx_pad agg_b agg_a_far rx_pad agg_b_far channel3
xpad_a agg_a_far agg_a_core vdd_rx vss pad_esd
xpad_b agg_b_far agg_b_core vdd_rx vss pad_esd
* the neighbours' own slicer inputs
c_agg_a agg_a_core vss 30f
c_agg_b agg_b_core vss 30f

* data lane, receive side
xpad_rx rx_pad rx_in vdd_rx vss pad_esd
xref tap0 tap1 tap2 tap3 vref vdd_ref vss rx_ladder
xrise rx_in vref ck_s rise_q rise_qb vdd_rx vss rx_slicer
xfall rx_in vref ckb_s fall_q fall_qb vdd_rx vss rx_slicer
xdes rise_q fall_q ck_s ckb_s rstb_rx q0 q1 q2 q3 q4 q5 q6 q7 wck vdd_rx vss rx_deser
* 100 um from the bump to both slicer inputs, 60 um of reference route
c_rx_in rx_in vss 20f
c_vref vref vss 12f
c_rise rise_q vss 4f
c_fall fall_q vss 4f
c_words_0 q0 vss 5f
c_words_1 q1 vss 5f
c_words_2 q2 vss 5f
c_words_3 q3 vss 5f
c_words_4 q4 vss 5f
c_words_5 q5 vss 5f
c_words_6 q6 vss 5f
c_words_7 q7 vss 5f
c_wck wck vss 5f

* forwarded clock lane
* Its serialiser's inputs are tied to 1 and 0, so its outputs are constants and the mux inputs are
* tied to the rails here instead. The serialiser's clock inputs stay as 22 fF on ck1g, the charge of
* one ck1g rising edge into tx_ser measured at tt.
xcmux vdd_ctx vss ck1g ck_q vdd_ctx vss tx_mux2
c_ck1g_ser ck1g vss 22f
xcdrv ck_q vdd_ctx vdd_ctx vdd_ctx vdd_ctx vdd_ctx vdd_ctx vss vss ck_drv vdd_ctx vss tx_drv
xcpad_tx ck_tx_pad ck_drv vdd_ctx vss pad_esd
xdiv ck1g rstb_tx ck250 ck125 vdd_ctx vss tx_clkdiv
c_ck_q ck_q vss 10f
c_ck_drv ck_drv vss 20f
* logic clock trees at the gearboxes, taken as 100 fF each
c_ck250 ck250 vss 100f
c_ck125 ck125 vss 100f
xcline ck_tx_pad ck_rx_pad channel1
xcpad_rx ck_rx_pad ck_pad vdd_crx vss pad_esd
xclkrx ck_pad ck_rx vdd_crx vss rx_clkrx
* clock spine over 16 lanes: 800 um of metal, 160 fF, and the other 15 deskew inputs
c_spine ck_rx vss 160f
c_lanes ck_rx vss 135f

* lane clock path
xdsk ck_rx dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 ck_d vdd_dsk vss rx_deskew
xbuf ck_d dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 ck_s ckb_s vdd_buf vss rx_clkbuf
* 40 um from the line to the buffer, 80 um from the buffer to each slicer
c_ck_d ck_d vss 6f
c_ck_s ck_s vss 12f
c_ckb_s ckb_s vss 12f
.ends hs_lane
