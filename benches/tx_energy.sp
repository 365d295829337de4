Transmit energy by block over the word sequence

.include spice/tx_ser.spice
.include spice/tx_drv.spice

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

* the lane split by supply, with the wire loads of tx_lane
vser vser 0 {vdd_tx}
vmux vmux 0 {vdd_tx}
vdrv vdrv 0 {vdd_tx}
xser d0 d1 d2 d3 d4 d5 d6 d7 ck1g rstb d_even d_odd vser 0 tx_ser
xmux d_even d_odd ck1g q vmux 0 tx_mux2
xdrv q segon segon segon segon segon segon segoff segoff pad vdrv 0 tx_drv
cde d_even 0 5f
cdo d_odd 0 5f
cq q 0 8f
cck ck1g 0 8f

* pad and 10 mm line, unterminated far end
cpad pad 0 200f
tline pad 0 far 0 z0=50 td=65p
cfar far 0 200f

.control
set num_threads=1
tran 10p 46n

* 64 bits from R7 (13.25 ns) with 22 transitions, against 32 for random data
meas tran qser integ i(vser) from=13.25n to=45.25n
meas tran qmux integ i(vmux) from=13.25n to=45.25n
meas tran qdrv integ i(vdrv) from=13.25n to=45.25n
let tx_ser_pj_per_bit = -qser * mean(v(vdd)) / 64 * 1e12
let tx_mux_pj_per_bit = -qmux * mean(v(vdd)) / 64 * 1e12
let tx_drv_pj_per_bit = -qdrv * mean(v(vdd)) / 64 * 1e12
print tx_ser_pj_per_bit tx_mux_pj_per_bit tx_drv_pj_per_bit

* CPU seconds of this ngspice process (benches/cpu_seconds.py)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
