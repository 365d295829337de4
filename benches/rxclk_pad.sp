Haskew rxclk, first deck: the forwarded clock lane and channel to the receive clock pad, trimmed to the input duty error

* The rxclk bench (haskew.rxclk) runs this deck first. It trims ck1g so that the receive pad
* carries the run's input duty error and writes the pad's waveform, from which the line deck
* replays one steady period into the clock receiver.

.include spice/tx_drv.spice
.include spice/channel.spice

* haskew.rxclk gives the input duty error after the corner's header
.param dcd_in_ui=0
.csparam dcd_in={dcd_in_ui}
.csparam vdd_pad={vdd_tx}

.options klu
.param tedge=60p

* supplies: the transmitting die's clock lane on vtx, the receiving die on VDD
vdd VDD 0 {vdd}
vss VSS 0 0
vtx VTX 0 {vdd_tx}

* ck1g, 50 ohm source, 60 ps edges. Its high time is v(thigh) in ns, which the control section
* trims so that the receive pad carries the input duty error.
vthigh thigh 0 {0.5 + dcd_in_ui * 0.5}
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

* The pad's load: the shared clock receiver with the spine over 16 lanes, the other 15 deskew
* inputs and this lane's deskew head, as in the line deck. The head's output carries 5 fF for the
* first pair's input, which the line deck holds in full; through the head's 1 fF of gate to drain
* it moves ck_rx, and so the pad, by far less than the receiver's 295 fF of spine and lanes.
xclkrx ck_pad ck_rx VDD VSS rx_clkrx
c_spine ck_rx VSS 160f
c_lanes ck_rx VSS 135f
xhead ck_rx x0 VDD VSS rx_dsk_head
c_x0 x0 VSS 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The pad follows ck1g about 0.7 ns later at ss. Its high time is read from 1.2 ns, in its second
* period, and the source's high time moved by the error at 2.9 ns, while ck1g is low; then twice
* more the pad is read in the second period after the change, from 4.2 and 7.2 ns, and the source
* moved by a secant step at 5.9 and 8.9 ns. The first period after a change of high time passes it
* on 1.1 times over at ss, and the second lies within 0.02 ps of the later ones, so each reading is
* of a settled period. The pad is read a last time from 10.2 ns, and the line deck replays its
* period from 12 to 13 ns.
let t_end = 13n
let vh_pad = vdd_pad / 2
let high_wanted = 500p + dcd_in * 500p

stop when time > 2.9n
* In runs by hand at sf the same source gave the pad 0.07 ps less high time at 5 ps than at 2.5 ps,
* and the deck is cheap beside the other two, so it runs at 2.5 ps with ngspice's default tolerance.
tran 2.5p $&t_end
let pad_rise = -1
let pad_high = -1
meas tran pad_rise when v(ck_pad)=$&vh_pad rise=1 td=1.2n
meas tran pad_high trig v(ck_pad) val=$&vh_pad td=1.2n rise=1 targ v(ck_pad) val=$&vh_pad td=$&pad_rise fall=1
let source_before = @vthigh[dc]
let high_before = pad_high
let source_high = source_before + (high_wanted - pad_high) / 1n
alter vthigh dc = $&source_high
let trims = 0
while trims < 2
  let t_stop = 5.9n + 3n * trims
  let t_from = t_stop - 1.7n
  delete all
  stop when time > $&t_stop
  resume
  let pad_once = -1
  meas tran pad_rise when v(ck_pad)=$&vh_pad rise=1 td=$&t_from
  meas tran pad_once trig v(ck_pad) val=$&vh_pad td=$&t_from rise=1 targ v(ck_pad) val=$&vh_pad td=$&pad_rise fall=1
  if abs(pad_once - high_before) > 0.01p
    let source_next = source_high + (high_wanted - pad_once) * (source_high - source_before) / (pad_once - high_before)
    let source_before = source_high
    let high_before = pad_once
    let source_high = source_next
    alter vthigh dc = $&source_high
  end
  let trims = trims + 1
end
delete all
resume
let pad_trimmed = -1
meas tran pad_rise when v(ck_pad)=$&vh_pad rise=1 td=10.2n
meas tran pad_trimmed trig v(ck_pad) val=$&vh_pad td=10.2n rise=1 targ v(ck_pad) val=$&vh_pad td=$&pad_rise fall=1
echo "rxclk_pad $&high_wanted $&pad_trimmed $&pad_high" > rxclk_pad.txt
* the source's last high time, in ns
print source_high
wrdata rxclk_pad_wave.txt v(ck_pad)
.endc
.end
