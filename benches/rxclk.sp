Haskew rxclk: clock receiver, deskew stand-in and duty corrector, trimmed by the training rule

* A run given no input duty error by sign-off keeps the value -1, which stands for a full sweep of
* every code at zero input; a later .param from sign-off wins.
.param dcd_in_ui=-1
.param dcd={dcd_in_ui < -0.5 ? 0 : dcd_in_ui}
.csparam dcd_in={dcd}
.csparam sweep_all={dcd_in_ui < -0.5 ? 1 : 0}
.csparam vdd_code={vdd}

.options klu
.param tedge=70p
.param thigh='0.5n + dcd * 500p'

* Stand-in for rx_deskew: 16 inverters with a share of the switched loads at a mid code.
* The real line is not used yet because its leaf cells are not declared to sign-off.
.subckt rxclk_deskew_standin ck_in ck_d VDD VSS
xn1 n1 ck_in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.6 nf=1 ad=0.46 as=0.46 pd=3.78 ps=3.78 nrd=0.18 nrs=0.18 sa=0 sb=0 sd=0
xp1 n1 ck_in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.07 nrs=0.07 sa=0 sb=0 sd=0
c1 n1 VSS 10f
xs2 n1 ck_d VDD VSS rxclk_pair15
.ends
.subckt rxclk_stage in out VDD VSS
xn out in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
xp out in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 sa=0 sb=0 sd=0
c out VSS 10f
.ends

.subckt rxclk_pair15 in out VDD VSS
x1 in a1 VDD VSS rxclk_stage
x2 a1 a2 VDD VSS rxclk_stage
x3 a2 a3 VDD VSS rxclk_stage
x4 a3 a4 VDD VSS rxclk_stage
x5 a4 a5 VDD VSS rxclk_stage
x6 a5 a6 VDD VSS rxclk_stage
x7 a6 a7 VDD VSS rxclk_stage
x8 a7 a8 VDD VSS rxclk_stage
x9 a8 a9 VDD VSS rxclk_stage
x10 a9 a10 VDD VSS rxclk_stage
x11 a10 a11 VDD VSS rxclk_stage
x12 a11 a12 VDD VSS rxclk_stage
x13 a12 a13 VDD VSS rxclk_stage
x14 a13 a14 VDD VSS rxclk_stage
x15 a14 out VDD VSS rxclk_stage
.ends

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0
vhalf half 0 {vdd/2}

* forwarded clock from the transmitting die, 50 ohm source, into the pad
vck src 0 pulse(0 {vdd_tx} 200p {tedge} {tedge} {thigh - tedge} 1n)
rsrc src pad 50
cpad pad 0 200f

* shared clock receiver, 15 other lanes as an estimate
xrx pad ck_out VDD VSS rx_clkrx
* 15 more deskew inputs of about 9 fF each (rx_dsk_head), and 130 fF of spine wire
cspine ck_out 0 265f

xdsk ck_out ck_d VDD VSS rxclk_deskew_standin

* corrector code, sign on dcc5 and size on dcc4..dcc0, set by the control section before each
* stretch of the run
vb0 dcc0 0 0
vb1 dcc1 0 0
vb2 dcc2 0 0
vb3 dcc3 0 0
vb4 dcc4 0 0
vb5 dcc5 0 0
xbuf ck_d dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 ck_s ckb_s VDD VSS rx_clkbuf

* both slicers as the load, inputs 100 mV either side of the reference so that neither hangs
vref vref 0 {vdd / 2}
vhigh in_high 0 {vdd / 2 + 0.1}
vlow in_low 0 {vdd / 2 - 0.1}
xrise in_high vref ck_s rise_q rise_qb VDD VSS rx_slicer
xfall in_low vref ckb_s fall_q fall_qb VDD VSS rx_slicer
* about 30 um of wire to each slicer
cws ck_s 0 5f
cwb ckb_s 0 5f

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

* One transient runs through every code that the walk visits. The first reading starts at 4 ns,
* where the extracted buffer at ss has settled from the operating point; each later code is set by
* altering the code sources while the run stops, and is read from the first rise of ck_s at least
* its settling time after the change. The edges read at ck_s left the starved nodes about a
* nanosecond earlier, so at ss with the extracted buffer a change of bit 0 alone still moved the
* cycle 1.5 ns after it by 9 ps and read within 0.13 ps from 2.5 ns, and the carry from -16 to -15
* read within 0.01 ps from 2.4 ns.
let first_read = 4n
let settle_short = 2.5n
let settle_long = 3n
let vh = vdd_code / 2
let t_change = 0
let t_max = first_read + 64 * (settle_long + 2n)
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
  * At 10 ps a step the full sweep read every code within 0.30 ps of a 5 ps step at tt and 0.53 ps
  * at ss, with range and largest step within 0.2 ps, in 63% of the CPU time.
  if count = 0
    tran 10p $&t_max
  else
    resume
  end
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
