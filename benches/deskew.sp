Haskew deskew: rx_deskew stepping one code a word under a running 1 GHz clock
* python3 -m haskew.deskew bench runs four copies, codes 0 to 64, 64 to 128, 128 to 192 and 192 to
* 255, two at once while a core is free

.include spice/rx_deskew.spice
.include benches/clkbuf_input.spice

.options klu bypass=1 reltol=3e-3

.param tedge=70p
* A code is read from 2.2 ns after it changes, and a word of 3.25 ns changes it at four phases of
* the clock in turn. With this word, reltol 3e-3 and the buffer's input stage as the load, codes 0
* to 32 at tt read within 0.23 ps of a 4 ns word, the default reltol and the whole extracted
* buffer, with the largest and smallest steps within 0.12 ps, in 40% of the CPU time.
.param word=3.25n
.param first=6n
* first code, a multiple of 64, and number of codes; bits 6 and 7 start at the first code's values
.param start_code=0
.param codes=256
.param high6={start_code == 64 || start_code == 192 ? 1 : 0}
.param high7={start_code >= 128 ? 1 : 0}
* bit 7 rises at code 128 in a run that starts below it
.param rise7={start_code < 128 ? 127 - start_code : 127}
* code start_code + n holds from first + (n - 1) * word for one word
.csparam stop_time={first + (codes - 1) * word}
.csparam mid_from={first + (128 - start_code) * word + 1n}
.csparam mid_to={first + (128 - start_code) * word + 3n}
* only the run that holds code 129 reads the energy there
.csparam reads_mid={start_code <= 128 && start_code + codes > 129 ? 1 : 0}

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

* code counts up by one a word from start_code, held until first
vbit0 bit0 0 pulse(0 {vdd} {first + 0*word} 60p 60p {1*word - 60p} {2*word})
rbit0 bit0 dsk0 1k
vbit1 bit1 0 pulse(0 {vdd} {first + 1*word} 60p 60p {2*word - 60p} {4*word})
rbit1 bit1 dsk1 1k
vbit2 bit2 0 pulse(0 {vdd} {first + 3*word} 60p 60p {4*word - 60p} {8*word})
rbit2 bit2 dsk2 1k
vbit3 bit3 0 pulse(0 {vdd} {first + 7*word} 60p 60p {8*word - 60p} {16*word})
rbit3 bit3 dsk3 1k
vbit4 bit4 0 pulse(0 {vdd} {first + 15*word} 60p 60p {16*word - 60p} {32*word})
rbit4 bit4 dsk4 1k
vbit5 bit5 0 pulse(0 {vdd} {first + 31*word} 60p 60p {32*word - 60p} {64*word})
rbit5 bit5 dsk5 1k
vbit6 bit6 0 pulse({high6 * vdd} {(1 - high6) * vdd} {first + 63*word} 60p 60p {64*word - 60p} {128*word})
rbit6 bit6 dsk6 1k
vbit7 bit7 0 pulse({high7 * vdd} {vdd} {first + rise7*word} 60p 60p {128*word - 60p} {256*word})
rbit7 bit7 dsk7 1k

* own supply, so that its energy at mid code can be read
xdut ck_in dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 ck_d VLINE VSS rx_deskew

* next stage: the lane clock buffer's input stage
xload ck_d VDD VSS clkbuf_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ck_in ck_d vdd vline vline#branch dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7

* At most 10 ps a step. With 20 ps the edges through 60 stages came out up to 15 ps apart from one
* clock cycle to the next at a fixed code, and the finer step converges in fewer iterations.
tran 10p $&stop_time

* two clock cycles at code 129, two bits a cycle, where the run holds it
if reads_mid = 1
  let line_power = -v(vline) * i(vline)
  meas tran power_mid avg line_power from=$&mid_from to=$&mid_to
  let energy = power_mid / 2e9 * 1e12
  echo "energy_mid_pj_per_bit = $&energy"
end
wrdata deskew_record.txt ck_in ck_d vdd dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7

* CPU seconds of this ngspice process, read from /proc because the control language has no such vector
shell python3 -c "import os; tick = os.sysconf('SC_CLK_TCK'); pid = os.getppid(); stat = open('/proc/%d/stat' % pid).read(); pid = pid if 'ngspice' in stat.split()[1] else int(stat.split()[3]); stat = open('/proc/%d/stat' % pid).read().split(); print('%scpu_s %s %.1f' % (chr(10), chr(61), (int(stat[13]) + int(stat[14])) / tick))"
.endc

.end
