Haskew channel: victim pulse response between 50-ohm ends
.include spice/channel.spice

* 500 ps between 50% points, 30 ps edges
vvic vic_src 0 pulse(0 1 100p 30p 30p 470p 40n)
rvic_tx vic_src vic_tx 50
xvic a_tx vic_tx b_tx a_rx vic_rx b_rx channel3
rvic_rx vic_rx 0 50
ra_tx a_tx 0 50
ra_rx a_rx 0 50
rb_tx b_tx 0 50
rb_rx b_rx 0 50

.control
set num_threads=1
set wr_singlescale
tran 1p 6n 0 1p
wrdata channel_pulse.txt v(vic_src) v(vic_rx)
meas tran pulse_peak max v(vic_rx)
.endc
.end
