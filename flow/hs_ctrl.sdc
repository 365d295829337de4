# hs_ctrl timing: core and gearbox clocks from one divider, one word clock a lane
set lanes 16
set core_period 8.0
set gearbox_period 4.0
set word_period 4.0

# clocks
create_clock -name core -period $core_period [get_ports clk_i]
create_clock -name ck250 -period $gearbox_period [get_ports ck250_i]
for {set lane 0} {$lane < $lanes} {incr lane} {
  create_clock -name wck_$lane -period $word_period [get_ports "wck_i\[$lane\]"]
}
set word_clocks [get_clocks wck_*]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_transition 1.5 [current_design]

# core side ports
set core_inputs [get_ports {rst_ni reg_we_i reg_addr_i* reg_wdata_i* tx_data_i*}]
set_input_delay -clock core -max 2.0 $core_inputs
set_input_delay -clock core -min 0.2 $core_inputs
set core_outputs [get_ports {reg_rdata_o* tx_ready_o tx_seg_o* fwd_clk_en_o rx_dsk_o* rx_dcc_o* ref_tap_o* rx_data_o* rx_valid_o}]
set_output_delay -clock core -max 2.0 $core_outputs
set_output_delay -clock core -min 0.0 $core_outputs

# The serialiser takes tx_d_o on the falling edge of its own ck250, half a gearbox
# period after the launch.
set_output_delay -clock ck250 -clock_fall -max 0.3 [get_ports tx_d_o*]
set_output_delay -clock ck250 -clock_fall -min 0.0 [get_ports tx_d_o*]

# deserialiser words, each on its own lane's word clock
for {set lane 0} {$lane < $lanes} {incr lane} {
  set bits {}
  for {set bit 0} {$bit < 8} {incr bit} {
    lappend bits "rx_q_i\[[expr {$lane * 8 + $bit}]\]"
  }
  set_input_delay -clock wck_$lane -max 1.0 [get_ports $bits]
  set_input_delay -clock wck_$lane -min 0.2 [get_ports $bits]
}

# The word clocks are mesochronous with the core, so the lane FIFOs cross through
# Gray pointers and a two-flop synchroniser. Each crossing keeps a bound of one word
# clock period, measured without clock latency, and no hold check.
set_max_delay $word_period -ignore_clock_latency -from $word_clocks -to [get_clocks {core ck250}]
set_max_delay $word_period -ignore_clock_latency -from [get_clocks {core ck250}] -to $word_clocks
set_false_path -hold -from $word_clocks -to [get_clocks {core ck250}]
set_false_path -hold -from [get_clocks {core ck250}] -to $word_clocks
