// One transmit lane, the block that the flow hardens once and places 16 times; each
// instance ties its own PRBS7 seed, so that neighbouring lanes never run in phase.
module hs_tx_lane
  import hs_pkg::*;
(
  input  logic        clk_i,
  input  logic        ck250_i,
  input  logic        rst_ni,
  input  logic [6:0]  seed_i,
  input  tx_sel_e     sel_i,
  input  logic [15:0] data_i,
  output logic [7:0]  d_o
);

  logic [15:0] word;

  hs_prbs7_gen u_gen (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .seed_i (seed_i),
    .sel_i  (sel_i),
    .data_i (data_i),
    .word_o (word)
  );

  hs_tx_gearbox u_gearbox (
    .ck250_i (ck250_i),
    .rst_ni  (rst_ni),
    .word_i  (word),
    .d_o     (d_o)
  );

endmodule
