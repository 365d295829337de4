Haskew rxclk_rx: duty that the clock receiver adds to a clean 1 GHz clock with channel-like edges

* About 200 ps edges at the pad, as the clock line's loss gives them, from a 50 ohm source.
.param tedge=200p

vdd VDD 0 {vdd}
vss VSS 0 0
vcentre centre 0 {vdd_tx / 2}

vck src 0 pulse(0 {vdd_tx} 200p {tedge} {tedge} {500p - tedge} 1n)
rsrc src pad 50
cpad pad 0 200f

xrx pad ck_in VDD VSS rx_clkrx
* spine wire over 16 lanes and the other 15 deskew inputs, as in the lane
cspine ck_in 0 295f

.control
set num_threads=1
tran 5p 60n
let half = v(vdd)[0] / 2
let centre = v(centre)[0]
meas tran pad_high trig v(pad) val=$&centre rise=50 targ v(pad) val=$&centre fall=50
meas tran out_high trig v(ck_in) val=$&half rise=50 targ v(ck_in) val=$&half fall=50
let added = (out_high - pad_high) * 1e12
echo "clkrx_duty_ps = $&added"

* CPU seconds of this ngspice process (benches/cpu_seconds.py)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
