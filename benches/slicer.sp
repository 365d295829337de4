* rx_slicer offset search, decision time and kickback

.param vin=0 vsq=0 rsrc=40k

* reference: mid-rail through the ladder's own source resistance, onto its 2 pF
vvref vrefsrc 0 {vdd/2}
rvref vrefsrc vref {rsrc}
cvref vref 0 2p

* input through the line impedance and the pad, vsq flips its sign every period
vinp inpsrc 0 pulse({vdd/2+vin-vsq} {vdd/2+vin+vsq} 0.7n 30p 30p 970p 2n)
rinp inpsrc inp 50
cpad inp 0 200f

* clock from the lane clock buffer, 1 GHz with 30 ps edges
vck cksrc 0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
rck cksrc ck 150

vsup VDD 0 {vdd}
xdut inp vref ck q qb VDD 0 rx_slicer

* next stage: a deserialiser flop on each output
xloadq q ckload qload VDD 0 rx_des_dff
xloadqb qb ckload qbload VDD 0 rx_des_dff
vckload ckload 0 pulse(0 {vdd} 0.9n 30p 30p 470p 1n)
cwq q 0 8f
cwqb qb 0 8f

.control
set num_threads=1

* bisection on the input, q read at the end of the third decision
let low = -0.08
let high = 0.08
let step = 0
while step < 12
  let middle = (low + high) / 2
  alterparam vin = $&middle
  reset
  tran 5p 2.65n
  meas tran qend find v(q) at=2.6n
  if qend gt v(VDD)[0] / 2
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset = (low + high) / 2
let offset_mv = offset * 1000
echo "offset_mv = $&offset_mv"

* 10 mV beyond the offset, alternating sign, so q toggles every decision
alterparam vin = $&offset
alterparam vsq = 0.01
reset
tran 2p 6.4n
let halfrail = v(VDD)[0] / 2
meas tran trise trig v(ck) val=$&halfrail rise=1 td=3n targ v(q) val=$&halfrail rise=1 td=3n
meas tran tfall trig v(ck) val=$&halfrail rise=1 td=4n targ v(q) val=$&halfrail fall=1 td=4n
let decision_ps = 1e12 * max(trise, tfall)
echo "decision_ps = $&decision_ps"

meas tran vrefmax max v(vref) from=4.2n to=6.2n
meas tran vrefmin min v(vref) from=4.2n to=6.2n
let kickback_mv = 1000 * (vrefmax - vrefmin)
echo "kickback_mv = $&kickback_mv"

* CPU seconds of this ngspice process (benches/cpu_seconds.py)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
