Haskew rx_capture: setup and hold margin of every capture from the slicers to the word outputs

* haskew.capture finds every flop of rx_deser in its netlist and reads its D and clock pins from
* rx_capture.txt, so every inner net that such a pin sits on must be saved and written below.

.param tdata=3n
.param trst=3n
.param thigh=400p
.param vlow={vdd/2 - 0.625} vhigh={vdd/2 + 0.625}
.param vlow_wide={vdd/2 - 0.77} vhigh_wide={vdd/2 + 0.77}
.csparam vdd_code={vdd}

vsup VDD 0 {vdd}

* The lane clock comes from the deskew line's last stage, driven by 100 ps ramps through 500 ohm
* in place of the line's last pair, and the drawn buffer at corrector code 0. The buffer's own duty
* error is taken out at the source instead, so that ckb_s rises half a period after ck_s, as in
* the trained lane.
vck ck_src 0 pulse(0 {vdd} 0 100p 100p {thigh} 1n)
rck ck_src ck_line 500
c_ck_line ck_line 0 10f
xlast ck_line ck_d VDD 0 rx_dsk_last
xbuf ck_d 0 0 0 0 0 0 ck_s ckb_s VDD 0 rx_clkbuf
* 40 um from the line to the buffer, 80 um from the buffer to each slicer
c_ck_d ck_d 0 6f
c_ck_s ck_s 0 12f
c_ckb_s ckb_s 0 12f

* PRBS7 from a 50 ohm source into the pad and 100 um of wire, with 120 ps ramps, so that each
* slicer decides on a settled level. The lane's slicer-input eye is 1.25 to 1.54 V high over the
* corners. The first 140 bits swing 1.25 V about the reference, where the slicers decide slowest
* (the setup side), and the rest 1.54 V, where they decide fastest (the hold side), so each swing
* carries one whole repetition. The control block centres bit 2k on ck_s rising edge k and bit
* 2k + 1 on the ckb_s edge after it.
* The corners below are written by haskew.capture.pwl_text(prbs.prbs7(280)), and tests/test_capture.py
* reads them back as PRBS7.
vdata data_src 0 pwl(
+ 0p {vlow} 2940p {vlow} 3060p {vhigh} 3440p {vhigh} 3560p {vlow} 5940p {vlow}
+ 6060p {vhigh} 6940p {vhigh} 7060p {vlow} 8940p {vlow} 9060p {vhigh} 9440p {vhigh}
+ 9560p {vlow} 9940p {vlow} 10060p {vhigh} 10440p {vhigh} 10560p {vlow} 11940p {vlow}
+ 12060p {vhigh} 13940p {vhigh} 14060p {vlow} 14940p {vlow} 15060p {vhigh} 15440p {vhigh}
+ 15560p {vlow} 16940p {vlow} 17060p {vhigh} 17440p {vhigh} 17560p {vlow} 17940p {vlow}
+ 18060p {vhigh} 18940p {vhigh} 19060p {vlow} 19940p {vlow} 20060p {vhigh} 21440p {vhigh}
+ 21560p {vlow} 21940p {vlow} 22060p {vhigh} 22440p {vhigh} 22560p {vlow} 22940p {vlow}
+ 23060p {vhigh} 23440p {vhigh} 23560p {vlow} 24440p {vlow} 24560p {vhigh} 26940p {vhigh}
+ 27060p {vlow} 27440p {vlow} 27560p {vhigh} 27940p {vhigh} 28060p {vlow} 29940p {vlow}
+ 30060p {vhigh} 31440p {vhigh} 31560p {vlow} 32940p {vlow} 33060p {vhigh} 33440p {vhigh}
+ 33560p {vlow} 34440p {vlow} 34560p {vhigh} 34940p {vhigh} 35060p {vlow} 35940p {vlow}
+ 36060p {vhigh} 36940p {vhigh} 37060p {vlow} 37440p {vlow} 37560p {vhigh} 38440p {vhigh}
+ 38560p {vlow} 38940p {vlow} 39060p {vhigh} 39440p {vhigh} 39560p {vlow} 39940p {vlow}
+ 40060p {vhigh} 40940p {vhigh} 41060p {vlow} 41440p {vlow} 41560p {vhigh} 43440p {vhigh}
+ 43560p {vlow} 43940p {vlow} 44060p {vhigh} 44940p {vhigh} 45060p {vlow} 46440p {vlow}
+ 46560p {vhigh} 47440p {vhigh} 47560p {vlow} 47940p {vlow} 48060p {vhigh} 48440p {vhigh}
+ 48560p {vlow} 49440p {vlow} 49560p {vhigh} 49940p {vhigh} 50060p {vlow} 50440p {vlow}
+ 50560p {vhigh} 51940p {vhigh} 52060p {vlow} 52440p {vlow} 52560p {vhigh} 53940p {vhigh}
+ 54060p {vlow} 54940p {vlow} 55060p {vhigh} 55940p {vhigh} 56060p {vlow} 56940p {vlow}
+ 57060p {vhigh} 57440p {vhigh} 57560p {vlow} 57940p {vlow} 58060p {vhigh} 58440p {vhigh}
+ 58560p {vlow} 58940p {vlow} 59060p {vhigh} 59440p {vhigh} 59560p {vlow} 59940p {vlow}
+ 60060p {vhigh} 63440p {vhigh} 63560p {vlow} 66440p {vlow} 66560p {vhigh} 66940p {vhigh}
+ 67060p {vlow} 69440p {vlow} 69560p {vhigh} 69940p {vhigh} 70060p {vhigh_wide} 70440p {vhigh_wide}
+ 70560p {vlow_wide} 72440p {vlow_wide} 72560p {vhigh_wide} 72940p {vhigh_wide} 73060p {vlow_wide} 73440p {vlow_wide}
+ 73560p {vhigh_wide} 73940p {vhigh_wide} 74060p {vlow_wide} 75440p {vlow_wide} 75560p {vhigh_wide} 77440p {vhigh_wide}
+ 77560p {vlow_wide} 78440p {vlow_wide} 78560p {vhigh_wide} 78940p {vhigh_wide} 79060p {vlow_wide} 80440p {vlow_wide}
+ 80560p {vhigh_wide} 80940p {vhigh_wide} 81060p {vlow_wide} 81440p {vlow_wide} 81560p {vhigh_wide} 82440p {vhigh_wide}
+ 82560p {vlow_wide} 83440p {vlow_wide} 83560p {vhigh_wide} 84940p {vhigh_wide} 85060p {vlow_wide} 85440p {vlow_wide}
+ 85560p {vhigh_wide} 85940p {vhigh_wide} 86060p {vlow_wide} 86440p {vlow_wide} 86560p {vhigh_wide} 86940p {vhigh_wide}
+ 87060p {vlow_wide} 87940p {vlow_wide} 88060p {vhigh_wide} 90440p {vhigh_wide} 90560p {vlow_wide} 90940p {vlow_wide}
+ 91060p {vhigh_wide} 91440p {vhigh_wide} 91560p {vlow_wide} 93440p {vlow_wide} 93560p {vhigh_wide} 94940p {vhigh_wide}
+ 95060p {vlow_wide} 96440p {vlow_wide} 96560p {vhigh_wide} 96940p {vhigh_wide} 97060p {vlow_wide} 97940p {vlow_wide}
+ 98060p {vhigh_wide} 98440p {vhigh_wide} 98560p {vlow_wide} 99440p {vlow_wide} 99560p {vhigh_wide} 100440p {vhigh_wide}
+ 100560p {vlow_wide} 100940p {vlow_wide} 101060p {vhigh_wide} 101940p {vhigh_wide} 102060p {vlow_wide} 102440p {vlow_wide}
+ 102560p {vhigh_wide} 102940p {vhigh_wide} 103060p {vlow_wide} 103440p {vlow_wide} 103560p {vhigh_wide} 104440p {vhigh_wide}
+ 104560p {vlow_wide} 104940p {vlow_wide} 105060p {vhigh_wide} 106940p {vhigh_wide} 107060p {vlow_wide} 107440p {vlow_wide}
+ 107560p {vhigh_wide} 108440p {vhigh_wide} 108560p {vlow_wide} 109940p {vlow_wide} 110060p {vhigh_wide} 110940p {vhigh_wide}
+ 111060p {vlow_wide} 111440p {vlow_wide} 111560p {vhigh_wide} 111940p {vhigh_wide} 112060p {vlow_wide} 112940p {vlow_wide}
+ 113060p {vhigh_wide} 113440p {vhigh_wide} 113560p {vlow_wide} 113940p {vlow_wide} 114060p {vhigh_wide} 115440p {vhigh_wide}
+ 115560p {vlow_wide} 115940p {vlow_wide} 116060p {vhigh_wide} 117440p {vhigh_wide} 117560p {vlow_wide} 118440p {vlow_wide}
+ 118560p {vhigh_wide} 119440p {vhigh_wide} 119560p {vlow_wide} 120440p {vlow_wide} 120560p {vhigh_wide} 120940p {vhigh_wide}
+ 121060p {vlow_wide} 121440p {vlow_wide} 121560p {vhigh_wide} 121940p {vhigh_wide} 122060p {vlow_wide} 122440p {vlow_wide}
+ 122560p {vhigh_wide} 122940p {vhigh_wide} 123060p {vlow_wide} 123440p {vlow_wide} 123560p {vhigh_wide} 126940p {vhigh_wide}
+ 127060p {vlow_wide} 129940p {vlow_wide} 130060p {vhigh_wide} 130440p {vhigh_wide} 130560p {vlow_wide} 132940p {vlow_wide}
+ 133060p {vhigh_wide} 133940p {vhigh_wide} 134060p {vlow_wide} 135940p {vlow_wide} 136060p {vhigh_wide} 136440p {vhigh_wide}
+ 136560p {vlow_wide} 136940p {vlow_wide} 137060p {vhigh_wide} 137440p {vhigh_wide} 137560p {vlow_wide} 138940p {vlow_wide}
+ 139060p {vhigh_wide}
+ ) td={tdata}
rdata data_src inp 50
cpad inp 0 200f
c_rx_in inp 0 20f

* An ideal mid-rail reference behind the ladder's 2 pF stands in for the ladder, which only sets
* vref here. The slicers kick it by a few millivolts (rx_deser_order), nothing beside 625 mV.
vvref vref_src 0 {vdd/2}
rvref vref_src vref 5k
c_vref vref 0 2p

* the lane's receive side, as in hs_lane
xrise inp vref ck_s r r_b VDD 0 rx_slicer
xfall inp vref ckb_s f f_b VDD 0 rx_slicer
xdes r f ck_s ckb_s rstb q0 q1 q2 q3 q4 q5 q6 q7 wck VDD 0 rx_deser
c_rise r 0 4f
c_fall f 0 4f
c_words_0 q0 0 5f
c_words_1 q1 0 5f
c_words_2 q2 0 5f
c_words_3 q3 0 5f
c_words_4 q4 0 5f
c_words_5 q5 0 5f
c_words_6 q6 0 5f
c_words_7 q7 0 5f
c_wck wck 0 5f

* reset released in the middle of a ck_s high phase
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 40p} {vdd})
rrst rst_src rstb 1k

.include spice/rx_deser.spice

.option klu bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let halfrail = vdd_code / 2

* The buffer's duty at code 0, taken out at the source. A longer high time at the source gives
* a shorter one at ck_s, one for one.
tran 5p 4n
meas tran trise when v(ck_s)=$&halfrail rise=1 td=2n
meas tran tfall when v(ck_s)=$&halfrail fall=1 td=$&trise
let thigh_new = 400p + (tfall - trise - 500p)
alterparam thigh = $&thigh_new
reset

* The clock's phase, on which the data and the reset's release are placed. The data source leads
* by the 11 ps of its 50 ohm into the pad and wire.
tran 5p 4n
meas tran tphase when v(ck_s)=$&halfrail rise=1 td=2n
let tdata_new = tphase + 1n - 250p - 11p
let trst_new = tphase + 250p
let tstop = tdata_new + 147n
alterparam tdata = $&tdata_new
alterparam trst = $&trst_new
reset

save v(vdd) v(ck_s) v(ckb_s) v(inp) v(r) v(f) v(rstb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(wck) v(xdes.c5) v(xdes.c5_b) v(xdes.c5n) v(xdes.c25) v(xdes.c25_b) v(xdes.c25n) v(xdes.rr) v(xdes.fd) v(xdes.fa) v(xdes.fb) v(xdes.fa2) v(xdes.ra) v(xdes.rb) v(xdes.ra2) v(xdes.fp) v(xdes.fq) v(xdes.rp) v(xdes.rq)
tran 5p $&tstop
wrdata rx_capture.txt v(vdd) v(ck_s) v(ckb_s) v(inp) v(r) v(f) v(rstb) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(wck) v(xdes.c5) v(xdes.c5_b) v(xdes.c5n) v(xdes.c25) v(xdes.c25_b) v(xdes.c25n) v(xdes.rr) v(xdes.fd) v(xdes.fa) v(xdes.fb) v(xdes.fa2) v(xdes.ra) v(xdes.rb) v(xdes.ra2) v(xdes.fp) v(xdes.fq) v(xdes.rp) v(xdes.rq)

* CPU seconds of this ngspice process (benches/cpu_seconds.py)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
