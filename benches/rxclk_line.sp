Haskew rxclk, second deck: the clock receiver and the deskew line at code 128, fed with the pad's steady period

* The rxclk bench (haskew.rxclk) runs this deck after the pad deck. A behavioural source, which
* the bench puts before the control section, replays one period of the trimmed receive pad on
* ck_pad, repeated every nanosecond. The run writes x31, the input of the line's last pair, from
* which the corrector deck replays one steady period into that pair, the line's last stage and the
* corrector.

.include spice/rx_deskew.spice

.options klu

vdd VDD 0 {vdd}
vss VSS 0 0

* shared clock receiver, spine over 16 lanes and the other 15 deskew inputs
xclkrx ck_pad ck_rx VDD VSS rx_clkrx
c_spine ck_rx VSS 160f
c_lanes ck_rx VSS 135f

* deskew line at code 128
vd0 dsk0 0 0
vd1 dsk1 0 0
vd2 dsk2 0 0
vd3 dsk3 0 0
vd4 dsk4 0 0
vd5 dsk5 0 0
vd6 dsk6 0 0
vd7 dsk7 0 {vdd}
xdsk ck_rx dsk0 dsk1 dsk2 dsk3 dsk4 dsk5 dsk6 dsk7 ck_d VDD VSS rx_deskew
c_ck_d ck_d VSS 6f
* The corrector's input inverter, 2.52 and 1.26 um of gate at 0.15 um, with 1.5 fF of its drawn
* wire; the corrector deck holds the corrector itself, with the line's last pair and stage. Its
* load reaches x31, which this deck writes for the bench, only through those two stages' gate to
* drain overlaps. x32 and ck_d are written beside it for reading by hand.
c_buf_in ck_d VSS 7f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* The same step and tolerance as the corrector deck (haskew.rxclk). In a run by hand at ss an edge
* took 4.8 ns from ck_rx to the line's end, and the second period there from its first edge repeated
* the later ones within 0.01 ps; the bench replays x31's period from 8 to 9 ns and checks it against
* the one before.
tran 5p 9n
wrdata rxclk_line_wave.txt v(xdsk.x31) v(xdsk.x32) v(ck_d)
.endc
.end
