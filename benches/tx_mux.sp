Duty error added by the 2:1 mux and driver

.include spice/tx_drv.spice

vdd vdd 0 {vdd_tx}
rmid1 vdd vmid 10k
rmid2 vmid 0 10k

* 1 GHz clock with exactly 500 ps high at the source
vck cks 0 pulse(0 {vdd_tx} 0.235n 30p 30p 470p 1n)
rck cks ck1g 50

* static selects: clock pattern on one mux, its complement on the other
rhi vdd hi 1k
rlo lo 0 1k

* true pattern, even high
xm1 hi lo ck1g q1 vdd 0 tx_mux2
xd1 q1 hi hi hi hi hi hi lo lo pad1 vdd 0 tx_drv
cp1 pad1 0 200f
t1 pad1 0 far1 0 z0=50 td=65p
cf1 far1 0 200f

* complement, odd high
xm2 lo hi ck1g q2 vdd 0 tx_mux2
xd2 q2 hi hi hi hi hi hi lo lo pad2 vdd 0 tx_drv
cp2 pad2 0 200f
t2 pad2 0 far2 0 z0=50 td=65p
cf2 far2 0 200f

.control
set num_threads=1
tran 2p 8n

* high times at mid-rail, after four settling cycles
* The line is taken at its far end, because the near-end step of a series-terminated
* driver stops close to mid-rail until the reflection returns.
meas tran ck_rise when v(ck1g)=v(vmid) rise=5
meas tran ck_fall when v(ck1g)=v(vmid) fall=5
meas tran q1_rise when v(q1)=v(vmid) rise=5
meas tran q1_fall when v(q1)=v(vmid) fall=5
meas tran p1_rise when v(far1)=v(vmid) rise=5
meas tran p1_fall when v(far1)=v(vmid) fall=5
meas tran q2_fall when v(q2)=v(vmid) fall=5
meas tran q2_rise when v(q2)=v(vmid) rise=5
meas tran p2_fall when v(far2)=v(vmid) fall=5
meas tran p2_rise when v(far2)=v(vmid) rise=5

* duty error added, as high time less that of ck1g
let ck_high = ck_fall - ck_rise
let tx_mux_duty_ps = ((q1_fall - q1_rise) - ck_high) * 1e12
let tx_line_duty_ps = ((p1_fall - p1_rise) - ck_high) * 1e12
let tx_mux_duty_inv_ps = ((q2_rise - q2_fall) - ck_high) * 1e12
let tx_line_duty_inv_ps = ((p2_rise - p2_fall) - ck_high) * 1e12
let tx_mux_delay_ps = (q1_rise - ck_rise) * 1e12
let tx_line_delay_ps = (p1_rise - ck_rise) * 1e12
* split into the part that follows the clock phase and the part that follows the edge direction
let tx_mux_phase_error_ps = (tx_mux_duty_ps + tx_mux_duty_inv_ps) / 2
let tx_mux_edge_error_ps = (tx_mux_duty_ps - tx_mux_duty_inv_ps) / 2
print tx_mux_phase_error_ps tx_mux_edge_error_ps
print tx_mux_duty_ps tx_line_duty_ps tx_mux_duty_inv_ps tx_line_duty_inv_ps
print tx_mux_delay_ps tx_line_delay_ps

* CPU seconds of this ngspice process (benches/cpu_seconds.py)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
