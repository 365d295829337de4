Haskew rxclk, corrector deck: the deskew line's last pair and stage, the duty corrector and its loads, trimmed by the training rule

* The rxclk bench (haskew.rxclk) runs this deck after the pad and line decks. A behavioural source,
* which the bench puts before the control section, replays one steady period of x31, the input of
* the line's last pair, from the line deck, repeated every nanosecond, so that the corrector sees
* the clock that the forwarded clock lane, the channel, the clock receiver and the deskew line at
* code 128 give it. The last pair and stage run here as well as in the line deck, so that the
* corrector's own load on ck_d acts on them here and reaches x31 only through two stages there. A run given no input duty error by sign-off sweeps every code at zero input;
* otherwise it simulates only the codes that the training visits, so the table is partial, and the
* walk's own result goes to rxclk_walk.txt for the bench to check.

.include spice/rx_deskew.spice

* haskew.rxclk gives sweep_all after the corner's header
.param sweep_all=0
.csparam full={sweep_all}
.csparam vdd_code={vdd}

.options klu

vdd VDD 0 {vdd}
vss VSS 0 0

* the deskew line's last pair and last stage, with the off units at that end of the line and the
* load on ck_d, as in the line
xp31 x31 m31 x32 VDD VSS rx_dsk_pb
xdm31 m31 VSS VDD VDD VSS rx_dsk_place4
xdx31 x32 VSS VDD VDD VSS rx_dsk_place4
xlast x32 ck_d VDD VSS rx_dsk_last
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
* The first code is read from 5 ns, after the replayed clock has passed the last stage and the
* corrector three times and the first code has settled; sixty-four codes at most follow, each
* read within 5 ns of the one before.
let first_read = 5n
let t_max = first_read + 64 * 5n
* At 5 ps a step with ngspice's default tolerance and no device bypass, fed from the pad deck at
* 2.5 ps and the line deck at 5 ps, the pair's duty read within 0.04 ps of one transient of the whole
* path at 2.5 ps at ss codes +28 to +31 and 0.15 ps low at sf code -31 with +0.1 UI (make
* rxclk-steps); in one transient of the whole path, 10 ps with bypass=1 and reltol=3e-3 read up to
* 3.7 ps off.
stop when time > 50p
tran 5p $&t_max
.include benches/rxclk_walk.spice
.endc
