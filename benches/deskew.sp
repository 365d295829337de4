Haskew deskew: rx_deskew under a running 1 GHz clock, its code stepped by the bench's sequence
* python3 -m haskew.deskew bench writes the code bits and the run's times into four copies of this
* deck, codes 0 to 64, 64 to 128, 128 to 192 and 192 to 255, and reads every chain node.

.include spice/rx_deskew.spice
.include benches/clkbuf_input.spice

.options klu bypass=1 reltol=3e-3

.param tedge=70p
.csparam stop_time=100n
.csparam mid_from=0
.csparam mid_to=0
.csparam reads_mid=0

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0
vline VLINE 0 {vdd}

* forwarded clock from the transmitting die, 50 ohm source, into the pad
vck src 0 pulse(0 {vdd_tx} 200p {tedge} {tedge} {500p - tedge} 1n)
rsrc src pad 50
cpad pad 0 200f

* shared clock receiver with the other 15 lanes' inputs (about 9 fF each) and 130 fF of spine wire
xrx pad ck_in VDD VSS rx_clkrx
cspine ck_in 0 265f

* code bits, 60 ps edges through 1 kohm, written by the bench
* bits

* own supply, so that its energy at mid code can be read
xdut ck_in dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 ck_d VLINE VSS rx_deskew

* next stage: the lane clock buffer's input stage
xload ck_d VDD VSS clkbuf_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ck_in ck_d vdd vline vline#branch dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 xdut.x0 xdut.m0 xdut.x1 xdut.m1 xdut.x2 xdut.m2 xdut.x3 xdut.m3 xdut.x4 xdut.m4 xdut.x5 xdut.m5 xdut.x6 xdut.m6 xdut.x7 xdut.m7 xdut.x8 xdut.m8 xdut.x9 xdut.m9 xdut.x10 xdut.m10 xdut.x11 xdut.m11 xdut.x12 xdut.m12 xdut.x13 xdut.m13 xdut.x14 xdut.m14 xdut.x15 xdut.m15 xdut.x16 xdut.m16 xdut.x17 xdut.m17 xdut.x18 xdut.m18 xdut.x19 xdut.m19 xdut.x20 xdut.m20 xdut.x21 xdut.m21 xdut.x22 xdut.m22 xdut.x23 xdut.m23 xdut.x24 xdut.m24 xdut.x25 xdut.m25 xdut.x26 xdut.m26 xdut.x27 xdut.m27 xdut.x28 xdut.m28 xdut.x29 xdut.m29 xdut.x30 xdut.m30 xdut.x31 xdut.m31 xdut.x32

* At most 10 ps a step. With 20 ps the edges through 60 stages of the earlier tapped line came out
* up to 15 ps apart from one clock cycle to the next at a fixed code.
tran 10p $&stop_time

* two clock cycles at mid code, two bits a cycle, where the run holds it
if reads_mid = 1
  let line_power = -v(vline) * i(vline)
  meas tran power_mid avg line_power from=$&mid_from to=$&mid_to
  let energy = power_mid / 2e9 * 1e12
  echo "energy_mid_pj_per_bit = $&energy"
end
wrdata deskew_record.txt ck_in ck_d vdd dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 xdut.x0 xdut.m0 xdut.x1 xdut.m1 xdut.x2 xdut.m2 xdut.x3 xdut.m3 xdut.x4 xdut.m4 xdut.x5 xdut.m5 xdut.x6 xdut.m6 xdut.x7 xdut.m7 xdut.x8 xdut.m8 xdut.x9 xdut.m9 xdut.x10 xdut.m10 xdut.x11 xdut.m11 xdut.x12 xdut.m12 xdut.x13 xdut.m13 xdut.x14 xdut.m14 xdut.x15 xdut.m15 xdut.x16 xdut.m16 xdut.x17 xdut.m17 xdut.x18 xdut.m18 xdut.x19 xdut.m19 xdut.x20 xdut.m20 xdut.x21 xdut.m21 xdut.x22 xdut.m22 xdut.x23 xdut.m23 xdut.x24 xdut.m24 xdut.x25 xdut.m25 xdut.x26 xdut.m26 xdut.x27 xdut.m27 xdut.x28 xdut.m28 xdut.x29 xdut.m29 xdut.x30 xdut.m30 xdut.x31 xdut.m31 xdut.x32

* CPU seconds of this ngspice process (benches/cpu_seconds.py)
shell python3 $ROOT/benches/cpu_seconds.py
.endc

.end
