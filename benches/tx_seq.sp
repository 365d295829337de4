Transmit lane word order through the pad

.include spice/tx_lane.spice

vdd vdd 0 {vdd_tx}
rmid1 vdd vmid 10k
rmid2 vmid 0 10k

* 1 GHz clock, rising edges at 0.25 ns + k ns
vck cks 0 pulse(0 {vdd_tx} 0.235n 30p 30p 470p 1n)
rck cks ck1g 50

* rstb seen on the 5.75 ns falling edge, so R0 is 6.25 ns
vrst rsts 0 pwl(0 0 5.3n 0 5.35n {vdd_tx})
rrst rsts rstb 1k

* words 01 80 A5 3C FF 00 5A C3, each changed at R1 + 4k (7.25 ns + 4k)
vd0 ds0 0 pwl(0 0 7.25n 0 7.3n {vdd_tx} 11.25n {vdd_tx} 11.3n 0 15.25n 0 15.3n {vdd_tx} 19.25n {vdd_tx} 19.3n 0 23.25n 0 23.3n {vdd_tx} 27.25n {vdd_tx} 27.3n 0 35.25n 0 35.3n {vdd_tx})
rd0 ds0 d0 200
vd1 ds1 0 pwl(0 0 23.25n 0 23.3n {vdd_tx} 27.25n {vdd_tx} 27.3n 0 31.25n 0 31.3n {vdd_tx})
rd1 ds1 d1 200
vd2 ds2 0 pwl(0 0 15.25n 0 15.3n {vdd_tx} 27.25n {vdd_tx} 27.3n 0)
rd2 ds2 d2 200
vd3 ds3 0 pwl(0 0 19.25n 0 19.3n {vdd_tx} 27.25n {vdd_tx} 27.3n 0 31.25n 0 31.3n {vdd_tx} 35.25n {vdd_tx} 35.3n 0)
rd3 ds3 d3 200
vd4 ds4 0 pwl(0 0 19.25n 0 19.3n {vdd_tx} 27.25n {vdd_tx} 27.3n 0 31.25n 0 31.3n {vdd_tx} 35.25n {vdd_tx} 35.3n 0)
rd4 ds4 d4 200
vd5 ds5 0 pwl(0 0 15.25n 0 15.3n {vdd_tx} 27.25n {vdd_tx} 27.3n 0)
rd5 ds5 d5 200
vd6 ds6 0 pwl(0 0 23.25n 0 23.3n {vdd_tx} 27.25n {vdd_tx} 27.3n 0 31.25n 0 31.3n {vdd_tx})
rd6 ds6 d6 200
vd7 ds7 0 pwl(0 0 11.25n 0 11.3n {vdd_tx} 19.25n {vdd_tx} 19.3n 0 23.25n 0 23.3n {vdd_tx} 27.25n {vdd_tx} 27.3n 0 35.25n 0 35.3n {vdd_tx})
rd7 ds7 d7 200

* six segments on
rsegon vdd segon 1k
rsegoff segoff 0 1k

* shared logic clocks on their own supply, loaded by a stand-in for the logic clock tree
vddc vddc 0 {vdd_tx}
xclk ck1g rstb ck250 ck125 vddc 0 tx_clkdiv
cck250 ck250 0 50f
cck125 ck125 0 50f

xtx d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstb segon segon segon segon segon segon segoff segoff pad vdd 0 tx_lane

* pad and 10 mm line, unterminated far end
cpad pad 0 200f
tline pad 0 far 0 z0=50 td=65p
cfar far 0 200f

.control
set num_threads=1
tran 10p 47n

* delay to the end of d0 of word 01 at R7.5 (13.75 ns), at the far end of the line
* The pipeline holds no word before the first capture, so the bits ahead of word 01 are
* whatever the operating point left. The falling edge of its lone 1 is the first clean marker.
meas tran t_first when v(far)=v(vmid) fall=1 td=13.7n
let tx_line_delay_ps = (t_first - 13.75n) * 1e12
print tx_line_delay_ps

* shared ck250 against the lane divider, first rise after R0 (R1 is 7.25 ns)
meas tran t_logic when v(ck250)=v(vmid) rise=1
meas tran t_lane when v(xtx.xser.ck250)=v(vmid) rise=1
let tx_ck250_after_r1_ps = (t_logic - 7.25n) * 1e12
let tx_ck250_skew_ps = (t_lane - t_logic) * 1e12
print tx_ck250_after_r1_ps tx_ck250_skew_ps

* lane energy over the 64 bits of the sequence
meas tran charge integ i(vdd) from=13.25n to=45.25n
let tx_energy_pj_per_bit = -charge * mean(v(vdd)) / 64 * 1e12
print tx_energy_pj_per_bit

* sample every bit on the pad at its middle, counted from the marker
compose expect values 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 1 0 0 1 0 1 0 0 1 1 1 1 0 0 1 1 1 1 1 1 1 1 0 0 0 0 0 0 0 0 0 1 0 1 1 0 1 0 1 1 0 0 0 0 1 1
let vhalf = mean(v(vmid))
let tx_seq_errors = 0
let tx_seq_bits = 0
let word = 0
let k = 0
while k < 64
  let tsample = t_first - 0.25n + 0.5n * k
  meas tran vbit find v(pad) at=$&tsample
  let got = vbit gt vhalf
  let word = word + got * 2 ^ (k % 8)
  if got ne expect[k]
    let tx_seq_errors = tx_seq_errors + 1
  end
  let tx_seq_bits = tx_seq_bits + 1
  if k % 8 eq 7
    echo "tx_word = $&word"
    let word = 0
  end
  let k = k + 1
end
print tx_seq_bits
print tx_seq_errors

* CPU seconds of this ngspice process (benches/cpu_seconds.py)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
