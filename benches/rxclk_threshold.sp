Haskew rxclk_threshold: clock receiver switching point against mid-rail and the swing centre

vdd VDD 0 {vdd}
vss VSS 0 0
vcentre centre 0 {vdd_tx / 2}
vpad pad 0 0
xrx pad ck_out VDD VSS rx_clkrx
* 15 deskew inputs and the spine
cspine ck_out 0 200f

.control
set num_threads=1
dc vpad 0 2 1m
let half = v(vdd)[0] / 2
let centre_tx = v(centre)[0]
meas dc threshold when v(ck_out)=$&half
let offset = (threshold - half) * 1000
let swing_offset = (threshold - centre_tx) * 1000
echo "threshold_offset_mv = $&offset"
echo "swing_offset_mv = $&swing_offset"

* CPU seconds of this ngspice process (benches/cpu_seconds.py)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
