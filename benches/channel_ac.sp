Haskew channel: S21 and crosstalk between 50-ohm ends
.include spice/channel.spice

* Victim driven, neighbours terminated
vvic vic_src 0 dc 0 ac 1
rvic_tx vic_src vic_tx 50
xvic a1_tx vic_tx b1_tx a1_rx vic_rx b1_rx channel3
rvic_rx vic_rx 0 50
ra1_tx a1_tx 0 50
ra1_rx a1_rx 0 50
rb1_tx b1_tx 0 50
rb1_rx b1_rx 0 50

* Neighbour a driven, victim and b terminated
vagg agg_src 0 dc 0 ac 1
ragg_tx agg_src agg_tx 50
xagg agg_tx quiet_tx b2_tx agg_rx quiet_rx b2_rx channel3
ragg_rx agg_rx 0 50
rquiet_tx quiet_tx 0 50
rquiet_rx quiet_rx 0 50
rb2_tx b2_tx 0 50
rb2_rx b2_rx 0 50

* Clock line
vclk clk_src 0 dc 0 ac 1
rclk_tx clk_src clk_tx 50
xclk clk_tx clk_rx channel1
rclk_rx clk_rx 0 50

.control
set num_threads=1
set wr_singlescale
ac lin 4000 25meg 100g
wrdata channel_victim.txt v(vic_src) v(vic_rx)
wrdata channel_clock.txt v(clk_src) v(clk_rx)
wrdata channel_next.txt v(agg_src) v(quiet_tx)
wrdata channel_fext.txt v(agg_src) v(quiet_rx)
let s21_db = db(2 * v(vic_rx) / v(vic_src))
meas ac victim_loss_db find s21_db at=1g
let clk_db = db(2 * v(clk_rx) / v(clk_src))
meas ac clock_loss_db find clk_db at=1g
.endc
.end
