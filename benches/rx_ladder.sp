* rx_ladder taps, vref at every code and supply current

vlad VDD 0 {vdd}
vsup VDDS 0 {vdd}

* register bits count through codes 0 to 15, one code every 8 us
* At ss, 1.71 V and -20 C the tap switches near mid-rail are barely on. vref at tap 10 is then
* still 7 mV short 1 us after a change and within 0.2 mV after 8 us, so each code is held 8 us.
vtap0 tap0src 0 pulse(0 {vdd} 8u 1n 1n 8u 16u)
vtap1 tap1src 0 pulse(0 {vdd} 16u 1n 1n 16u 32u)
vtap2 tap2src 0 pulse(0 {vdd} 32u 1n 1n 32u 64u)
vtap3 tap3src 0 pulse(0 {vdd} 64u 1n 1n 64u 128u)
rtap0 tap0src tap0 1k
rtap1 tap1src tap1 1k
rtap2 tap2src tap2 1k
rtap3 tap3src tap3 1k

xdut tap0 tap1 tap2 tap3 vref VDD 0 rx_ladder

* the two slicers of the lane, precharged, on their own supply
vin inp 0 {vdd/2}
vck ck 0 0
xrise inp vref ck qr qbr VDDS 0 rx_slicer
xfall inp vref ck qf qbf VDDS 0 rx_slicer

.control
set num_threads=1
tran 10n 128u

* vref near the end of each code, and the steps between neighbours
let levels = vector(16)
let early = vector(16)
let code = 0
while code < 16
  let settled = (code + 1) * 8e-6 - 20e-9
  meas tran vcode find v(vref) at=$&settled
  let levels[code] = vcode
  let vref_mv = 1000 * vcode
  echo "code $&code: vref $&vref_mv mV"
  let after_1us = code * 8e-6 + 1e-6
  meas tran vearly find v(vref) at=$&after_1us
  let early[code] = vearly
  let code = code + 1
end
let steps = 1000 * (levels[1,15] - levels[0,14])
let step_min_mv = vecmin(steps)
let step_max_mv = vecmax(steps)
echo "step_min_mv = $&step_min_mv"
echo "step_max_mv = $&step_max_mv"

* distance still to go 1 us after a code change
let settle_1us_mv = 1000 * vecmax(abs(levels - early))
echo "settle_1us_mv = $&settle_1us_mv"

* default code 8
let halfrail = v(VDD)[0] / 2
let tap8_error_mv = 1000 * (levels[8] - halfrail)
echo "tap8_error_mv = $&tap8_error_mv"
meas tran iladder avg i(vlad) from=71.5u to=71.98u
let ladder_ua = -1e6 * iladder
echo "ladder_ua = $&ladder_ua"
let ladder_pj_bit = ladder_ua * 1e-6 * v(VDD)[0] * 0.5e-9 * 1e12
echo "ladder_pj_bit = $&ladder_pj_bit"

* CPU seconds of this ngspice process (benches/cpu_seconds.py)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
