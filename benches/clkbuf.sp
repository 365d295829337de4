Haskew clkbuf: duty corrector range of the drawn clock buffer alone

.param code=0
.param size='abs(code)' sign='code < 0 ? 1 : 0'
.param tedge=70p

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0
vhalf half 0 {vdd/2}

* 1 GHz clock at 50% through a 50 ohm source and four inverters of 0.84/1.68 um with 10 fF each,
* so that its edges reach the buffer with about the slope of the deskew line's
vck src 0 pulse(0 {vdd} 200p {tedge} {tedge} {500p - tedge} 1n)
rsrc src ck_in 50
xn1 ck_1 ck_in VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
xp1 ck_1 ck_in VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 sa=0 sb=0 sd=0
c1 ck_1 0 10f
xn2 ck_2 ck_1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
xp2 ck_2 ck_1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 sa=0 sb=0 sd=0
c2 ck_2 0 10f
xn3 ck_3 ck_2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
xp3 ck_3 ck_2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 sa=0 sb=0 sd=0
c3 ck_3 0 10f
xn4 ck_d ck_3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35 sa=0 sb=0 sd=0
xp4 ck_d ck_3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 nrd=0.17 nrs=0.17 sa=0 sb=0 sd=0
* 40 um from the line to the buffer
cwd ck_d 0 6f

* corrector code, sign on dcc5 and size on dcc4..dcc0
vb0 dcc0 0 {vdd * (floor(size) - 2 * floor(size / 2))}
vb1 dcc1 0 {vdd * (floor(size / 2) - 2 * floor(size / 4))}
vb2 dcc2 0 {vdd * (floor(size / 4) - 2 * floor(size / 8))}
vb3 dcc3 0 {vdd * (floor(size / 8) - 2 * floor(size / 16))}
vb4 dcc4 0 {vdd * (floor(size / 16) - 2 * floor(size / 32))}
vb5 dcc5 0 {vdd * sign}
xbuf ck_d dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 ck_s ckb_s VDD VSS rx_clkbuf

* both slicers as the load, inputs 100 mV either side of the reference so that neither hangs
vref vref 0 {vdd / 2}
vhigh in_high 0 {vdd / 2 + 0.1}
vlow in_low 0 {vdd / 2 - 0.1}
xrise in_high vref ck_s rise_q rise_qb VDD VSS rx_slicer
xfall in_low vref ckb_s fall_q fall_qb VDD VSS rx_slicer
* 80 um from the buffer to each slicer
cws ck_s 0 12f
cwb ckb_s 0 12f

.control
set num_threads=1

* both ends of the code and the middle; the post script takes the smaller direction
* The first edges after start-up are 25 ps off at ss, so the reading starts at 4 ns.
foreach value -31 0 31
  alterparam code = $value
  reset
  tran 5p 5.9n
  let vh = v(half)[0]
  meas tran rise_s when v(ck_s)=$&vh td=4n rise=1
  meas tran rise_b when v(ckb_s)=$&vh td=$&rise_s rise=1
  let duty = rise_b - rise_s - 500p
  echo "clkbuf_code $value $&duty" >> clkbuf_duty.txt
end

* CPU seconds of this ngspice process (benches/cpu_seconds.py)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
