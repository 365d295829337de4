Haskew rxclk: the forwarded clock lane, channel, clock receiver, deskew line and duty corrector, trimmed by the training rule

.include spice/tx_drv.spice
.include spice/channel.spice
.include spice/rx_deskew.spice

* A run given no input duty error by sign-off keeps the value -1, which stands for a full sweep of
* every code at zero input; a later .param from sign-off wins.
.param dcd_in_ui=-1
.param dcd={dcd_in_ui < -0.5 ? 0 : dcd_in_ui}
.csparam dcd_in={dcd}
.csparam sweep_all={dcd_in_ui < -0.5 ? 1 : 0}
.csparam vdd_code={vdd}
.csparam vdd_pad={vdd_tx}

.options klu
.param tedge=60p

* supplies: the transmitting die's clock lane on vtx, the receiving die on VDD
vdd VDD 0 {vdd}
vss VSS 0 0
vtx VTX 0 {vdd_tx}

* ck1g, 50 ohm source, 60 ps edges. Its high time is v(thigh) in ns, which the control section
* trims so that the receive pad carries the input duty error.
vthigh thigh 0 {0.5 + dcd * 0.5}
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

* Given no input we sweep every code at zero input for range and step. Otherwise only the codes
* that the training visits are simulated, so the table is partial and the walk's own result goes
* to rxclk_walk.txt for the post script to check.
let full = sweep_all

let polarity = 1
let limit = 31
* the training's quantum of 12 ps, in femtoseconds
let quantum_fs = 12000
let code = 0
if full = 1
  let code = -limit
end
let phase = 0
let step = 0
let start_sign = 0
let previous = 0
let first = 0
let last = 0
let low = 0
let high = 0
let result = 0
let out_of_range = 0
let finished = 0
let count = 0

* One transient runs through every code that the walk visits. The receive pad's high time is read
* over its second period and the source's high time moved by its error at 2.9 ns, while ck1g is low,
* then read again and moved by a secant step at 4.9 ns, and read once more from 6.2 ns for the post
* script; the first period differs from the later ones by up to 9 ps, the second by 0.02 ps, and one
* step left up to 1.7 ps at ss, where the transmit lane passes a change of high time 1.1 times over.
* The first code is read at 14 ns: at ss an edge reaches ck_s about 7.8 ns after it leaves the
* source, and from a start the pair's duty holds within 0.1 ps from the third rise of ck_s. Each
* later code is set by altering the code sources while the run stops, and is read from the first
* rise of ck_s at least its settling time after the change. The edges read at ck_s left the starved
* nodes about a nanosecond earlier, so at ss with the extracted buffer a change of bit 0 alone still
* moved the cycle 1.5 ns after it by 9 ps and read within 0.13 ps from 2.5 ns, and the carry from
* -16 to -15 read within 0.01 ps from 2.4 ns.
let t_trim = 2.9n
let t_trim2 = 4.9n
let t_check = 6.2n
let t_check_end = 7.9n
let first_read = 14n
let settle_short = 2.5n
let settle_long = 3n
let vh = vdd_code / 2
let vh_pad = vdd_pad / 2
let high_wanted = 500p + dcd_in * 500p
let t_change = 0
let t_max = first_read + 64 * (settle_long + 2n)

* input duty error at the receive pad
stop when time > $&t_trim
* At 5 ps a step with ngspice's default tolerance and no device bypass the pair's duty read within
* 0.12 ps of a 2.5 ps step at every code at ss, and within 0.14 ps at code -31 at sf with +0.1 UI
* (make rxclk-steps); at ss 7 and 10 ps read up to 0.32 and 0.66 ps off, and 10 ps with bypass=1 and
* reltol=3e-3 up to 3.7 ps.
tran 5p $&t_max
let pad_rise = -1
let pad_high = -1
meas tran pad_rise when v(ck_pad)=$&vh_pad rise=1 td=1.2n
meas tran pad_high trig v(ck_pad) val=$&vh_pad td=1.2n rise=1 targ v(ck_pad) val=$&vh_pad td=$&pad_rise fall=1
let source_first = @vthigh[dc]
let source_high = source_first + (high_wanted - pad_high) / 1n
alter vthigh dc = $&source_high
delete all
stop when time > $&t_trim2
resume
let pad_once = -1
meas tran pad_rise when v(ck_pad)=$&vh_pad rise=1 td=3.2n
meas tran pad_once trig v(ck_pad) val=$&vh_pad td=3.2n rise=1 targ v(ck_pad) val=$&vh_pad td=$&pad_rise fall=1
if abs(pad_once - pad_high) > 0.1p
  let source_high = source_high + (high_wanted - pad_once) * (source_high - source_first) / (pad_once - pad_high)
  alter vthigh dc = $&source_high
end
delete all
stop when time > $&t_check_end
resume
let pad_trimmed = -1
meas tran pad_rise when v(ck_pad)=$&vh_pad rise=1 td=$&t_check
meas tran pad_trimmed trig v(ck_pad) val=$&vh_pad td=$&t_check rise=1 targ v(ck_pad) val=$&vh_pad td=$&pad_rise fall=1
echo "rxclk_pad $&high_wanted $&pad_trimmed $&pad_high" > rxclk_pad.txt
delete all
* end of the pad trim

let last0 = -1
let last1 = -1
let last2 = -1
let last3 = -1
let last4 = -1
let last5 = -1

while count < 63
  let size = abs(code)
  let sign = 0
  if code < 0
    let sign = 1
  end
  let bit0 = vdd_code * (size - 2 * floor(size / 2))
  let bit1 = vdd_code * (floor(size / 2) - 2 * floor(size / 4))
  let bit2 = vdd_code * (floor(size / 4) - 2 * floor(size / 8))
  let bit3 = vdd_code * (floor(size / 8) - 2 * floor(size / 16))
  let bit4 = vdd_code * (floor(size / 16) - 2 * floor(size / 32))
  let bit5 = vdd_code * sign
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vb4 dc = $&bit4
  alter vb5 dc = $&bit5
  * ne, not <>, which the control language reads as a redirection
  let changed = (bit0 ne last0) + (bit1 ne last1) + (bit2 ne last2) + (bit3 ne last3) + (bit4 ne last4) + (bit5 ne last5)
  let t_read = t_change + settle_short
  if changed > 2
    let t_read = t_change + settle_long
  end
  if count = 0
    let t_read = first_read
  end
  let last0 = bit0
  let last1 = bit1
  let last2 = bit2
  let last3 = bit3
  let last4 = bit4
  let last5 = bit5
  * The run stops where ck_s is low from t_read on, again just past the rise of ck_s that follows,
  * and last just past the next rise of ckb_s, where the reading is complete and the next code is
  * set at once. A fixed window after t_read left most of a nanosecond unread. The conditions of one
  * stop must all hold; those already met are deleted first, or every resume would stop at once.
  delete all
  stop when time > $&t_read when v(ck_s) < $&vh
  resume
  delete all
  stop when v(ck_s) > $&vh
  resume
  delete all
  if v(ckb_s)[length(time) - 1] > vh
    stop when v(ckb_s) < $&vh
    resume
    delete all
  end
  stop when v(ckb_s) > $&vh
  resume
  * A run that reached its end without those edges would read the later codes from a stopped
  * clock, so it leaves a line that the post script can't read.
  let t_now = time[length(time) - 1]
  if t_now > t_max - 10p
    echo "rxclk_error the run ended at $&t_now before the edges of code $&code" >> rxclk_duty.txt
    break
  end
  let rise_s = -1
  let span = -1
  meas tran rise_s when v(ck_s)=$&vh td=$&t_read rise=1
  * The time of a 'when' measure keeps seven digits, 0.1 ps late in the run, so the duty comes
  * from a trig and targ measure, whose difference keeps its precision.
  meas tran span trig v(ck_s) val=$&vh td=$&t_read rise=1 targ v(ckb_s) val=$&vh td=$&rise_s rise=1
  let t_change = t_now
  let duty = span - 500p
  * The duty is kept in whole femtoseconds, which print exactly, so that the post script reads
  * the numbers that the walk used: a duty printed with six digits can round onto a boundary of
  * the quantum (a mismatch sample at tt read 6E-12 here and 5.99999 ps in the walk).
  let duty_fs = floor(duty * 1e15 + 0.5)
  let duty = duty_fs * 1e-15
  echo "rxclk_code $&code $&duty" >> rxclk_duty.txt
  let count = count + 1

  * reading, halves away from zero
  let reading = floor((abs(duty_fs) + quantum_fs / 2) / quantum_fs)
  if duty < 0
    let reading = -reading
  end

  let next = code

  * full sweep
  if full = 1
    let next = code + 1
    if next > limit
      let finished = 1
    end
  end

  * first reading at code 0
  if full = 0 & phase = 0
    if reading = 0
      let phase = 1
      let next = -1
    else
      let start_sign = 1
      if reading < 0
        let start_sign = -1
      end
      let step = -polarity * start_sign
      let previous = reading
      let phase = 2
      let next = step
    end
  else
    * zero at code 0, down side of its run
    if full = 0 & phase = 1
      if reading = 0
        let low = code
      end
      if reading = 0 & code > -limit
        let next = code - 1
      else
        let phase = 3
        let next = 1
      end
    else
      * zero at code 0, up side of its run
      if full = 0 & phase = 3
        if reading = 0
          let high = code
        end
        if reading = 0 & code < limit
          let next = code + 1
        else
          let result = floor((low + high) / 2)
          let finished = 1
        end
      else
        * walk toward a smaller reading
        if full = 0 & phase = 2
          if reading = 0
            let first = code
            let last = code
            let phase = 4
            let next = code + step
            if abs(next) > limit
              let result = code
              let finished = 1
            end
          else
            if reading * start_sign < 0
              * stepped over zero, keep the smaller side
              let result = code - step
              if abs(reading) < abs(previous)
                let result = code
              end
              let finished = 1
            else
              let previous = reading
              let next = code + step
              if abs(next) > limit
                let result = code
                let out_of_range = 1
                let finished = 1
              end
            end
          end
        else
          * through the zero run
          if full = 0 & phase = 4
            if reading = 0
              let last = code
            end
            let next = code + step
            if reading <> 0 | abs(next) > limit
              let result = floor((first + last) / 2)
              let finished = 1
            end
          end
        end
      end
    end
  end

  if finished = 1
    break
  end
  let code = next
end

if full = 0 & finished = 1
  echo "rxclk_walk $&result $&out_of_range" > rxclk_walk.txt
end
* CPU seconds of this ngspice process (benches/cpu_seconds.py)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
