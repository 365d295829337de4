Haskew rxclk reference: the forwarded clock from ck1g to the sampling clocks in one transient

* The rxclk step study (haskew.rxclk_step) runs this deck by hand, never in CI, as the reference
* for the rxclk bench, which runs the same path as three decks, each fed with one steady period of
* the one before it. Here every device of the path runs in one transient at the study's step, with
* ck1g's high time fixed at the one that the bench's pad deck trimmed, and the corrector codes
* walked or swept by the same control loop as the bench's corrector deck.

.include spice/tx_drv.spice
.include spice/channel.spice
.include spice/rx_deskew.spice

* The study gives ck1g's high time in ns, the one that the bench's pad deck trimmed, and whether
* to sweep every code (1) or walk as the training does (0).
.param source_high_ns=0.5
.param sweep_all=0
.csparam full={sweep_all}
.csparam vdd_code={vdd}

.options klu
.param tedge=60p

* supplies: the transmitting die's clock lane on vtx, the receiving die on VDD
vdd VDD 0 {vdd}
vss VSS 0 0
vtx VTX 0 {vdd_tx}

* ck1g, 50 ohm source, 60 ps edges, its high time v(thigh) in ns
vthigh thigh 0 {source_high_ns}
bck ck_src 0 v = {vdd_tx} * max(0, min(1, min((time - 1n * floor(time / 1n)) / {tedge},
+ (v(thigh) * 1n + {tedge} - (time - 1n * floor(time / 1n))) / {tedge})))
rck ck_src ck1g 50

* forwarded clock lane as in hs_lane, its serialiser a load on ck1g
xcmux VTX VSS ck1g ck_q VTX VSS tx_mux2
c_ck1g_ser ck1g VSS 22f
xcdrv ck_q VTX VTX VTX VTX VTX VTX VSS VSS ck_drv VTX VSS tx_drv
xcpad_tx ck_tx_pad ck_drv VTX VSS pad_esd
c_ck_q ck_q VSS 10f
c_ck_drv ck_drv VSS 20f
xcline ck_tx_pad ck_rx_pad channel1
xcpad_rx ck_rx_pad ck_pad VDD VSS pad_esd
* held at rest only while the operating point is found, as in the lane
.ic v(ck_q)=0

* shared clock receiver, spine over 16 lanes and the other 15 deskew inputs
xclkrx ck_pad ck_rx VDD VSS rx_clkrx
c_spine ck_rx VSS 160f
c_lanes ck_rx VSS 135f

* deskew line at code 128
vd0 dsk0 0 0
vd1 dsk1 0 0
vd2 dsk2 0 0
vd3 dsk3 0 0
vd4 dsk4 0 0
vd5 dsk5 0 0
vd6 dsk6 0 0
vd7 dsk7 0 {vdd}
xdsk ck_rx dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 ck_d VDD VSS rx_deskew
c_ck_d ck_d VSS 6f

* corrector code, sign on dcc5 and size on dcc4..dcc0, set by the control section before each
* stretch of the run
vb0 dcc0 0 0
vb1 dcc1 0 0
vb2 dcc2 0 0
vb3 dcc3 0 0
vb4 dcc4 0 0
vb5 dcc5 0 0
xbuf ck_d dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 ck_s ckb_s VDD VSS rx_clkbuf
c_ck_s ck_s VSS 12f
c_ckb_s ckb_s VSS 12f

* both slicers, inputs 100 mV either side of the reference so that neither hangs
vref vref 0 {vdd / 2}
vhigh in_high 0 {vdd / 2 + 0.1}
vlow in_low 0 {vdd / 2 - 0.1}
xrise in_high vref ck_s rise_q rise_qb VDD VSS rx_slicer
xfall in_low vref ckb_s fall_q fall_qb VDD VSS rx_slicer
c_rise rise_q VSS 4f
c_fall fall_q VSS 4f

* the deserialiser's clock inputs: its divider flop on ck_s and the retiming flop on ckb_s
vrstb rstb 0 {vdd}
xdiv5 c5_b ck_s rstb c5 c5_b VDD VSS rx_des_dffr
xrt rise_q ckb_s rr VDD VSS rx_des_dff

.control
set num_threads=1
* The first code is read from 14 ns: at ss an edge reaches ck_s about 7.8 ns after it leaves the
* source, and from a start the pair's duty holds within 0.1 ps from the third rise of ck_s.
let first_read = 14n
let t_max = first_read + 64 * 5n
stop when time > 50p
tran 5p $&t_max
.include benches/rxclk_walk.spice
.endc
