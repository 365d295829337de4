Haskew deskew_short: codes 0 to 15 of rx_deskew, an even and an odd interpolator segment, under a running 1 GHz clock

.include spice/rx_deskew.spice
.include benches/clkbuf_input.spice

* word, tolerance and load as in the deskew bench
.options klu bypass=1 reltol=3e-3

.param tedge=70p
.param word=3.25n
.param first=6n

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* forwarded clock from the transmitting die, 50 ohm source, into the pad
vck src 0 pulse(0 {vdd_tx} 200p {tedge} {tedge} {500p - tedge} 1n)
rsrc src pad 50
cpad pad 0 200f

* shared clock receiver with the other 15 lanes' inputs (about 9 fF each) and 130 fF of spine wire
xrx pad ck_in VDD VSS rx_clkrx
cspine ck_in 0 265f

* code counts up by one a word, code 0 until first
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
vbit6 bit6 0 pulse(0 {vdd} {first + 63*word} 60p 60p {64*word - 60p} {128*word})
rbit6 bit6 dsk6 1k
vbit7 bit7 0 pulse(0 {vdd} {first + 127*word} 60p 60p {128*word - 60p} {256*word})
rbit7 bit7 dsk7 1k

xdut ck_in dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 ck_d VDD VSS rx_deskew

* next stage: the lane clock buffer's input stage
xload ck_d VDD VSS clkbuf_input

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save ck_in ck_d vdd dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7

* a 10 ps step, as in the deskew bench
tran 10p 55n

wrdata deskew_short_record.txt ck_in ck_d vdd dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7

* CPU seconds of this ngspice process, read from /proc because the control language has no such vector
shell python3 -c "import os; tick = os.sysconf('SC_CLK_TCK'); pid = os.getppid(); stat = open('/proc/%d/stat' % pid).read(); pid = pid if 'ngspice' in stat.split()[1] else int(stat.split()[3]); stat = open('/proc/%d/stat' % pid).read().split(); print('%scpu_s %s %.1f' % (chr(10), chr(61), (int(stat[13]) + int(stat[14])) / tick))"
.endc

.end
