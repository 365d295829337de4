Haskew pad and ESD: capacitance at the pad at mid-rail
xpad pad core vdd_rx 0 pad_esd
vsupply vdd_rx 0 {vdd}
vpad pad 0 dc {vdd / 2} ac 1

.control
set num_threads=1
ac lin 1 100meg 100meg
let pad_cap_ff = -imag(i(vpad)) / (2 * pi * 100e6) * 1e15
print pad_cap_ff

* CPU seconds of this ngspice process (benches/cpu_seconds.py)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
