Driver output impedance at six segments

.include spice/tx_drv.spice

vdd vdd 0 {vdd_tx}
vtt vtt 0 {vdd_tx/2}

* input held through a source resistance, six segments on
vq qs 0 {vdd_tx}
rq qs q 100
xdut q vdd vdd vdd vdd vdd vdd 0 0 pad vdd 0 tx_drv

* 50-ohm termination to mid-rail and a small test current
rterm pad vtt 50

* the receiving die's pad at the far end of the short package line, on its own supply
vrx vrx 0 {vdd}
xfar pad far_core vrx 0 pad_esd
iload 0 pad 0

.control
set num_threads=1

* pull-up: slope of the pad voltage over a 2 mA step, less the termination
dc iload -1m 1m 2m
let rpar = (v(pad)[1] - v(pad)[0]) / 2m
let rout_ohm = rpar * 50 / (50 - rpar)
let vpad_pu = (v(pad)[1] + v(pad)[0]) / 2
print rout_ohm
print vpad_pu

* pull-down
alter vq dc = 0
dc iload -1m 1m 2m
let rpar = (v(pad)[1] - v(pad)[0]) / 2m
let rout_ohm = rpar * 50 / (50 - rpar)
let vpad_pd = (v(pad)[1] + v(pad)[0]) / 2
print rout_ohm
print vpad_pd

* CPU seconds of this ngspice process (benches/cpu_seconds.py)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
