// Receive bit slip: takes 16 bits at offset 0 to 15 from the last two FIFO words
module hs_rx_gearbox
  import hs_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  input  logic        hold_i,
  input  logic [3:0]  offset_i,
  output logic [15:0] word_o,
  output logic [15:0] align_hit_o
);

  logic [15:0] prev_q;
  logic [15:0] word_q;
  logic [31:0] pair;
  logic [15:0] hit_q, hit_d;

  assign pair = {word_i, prev_q};

  always_comb begin
    for (int k = 0; k < 16; k++) hit_d[k] = (pair[k +: 16] == AlignWord);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      prev_q <= '0;
      word_q <= '0;
      hit_q  <= '0;
    end else if (!hold_i) begin
      prev_q <= word_i;
      word_q <= pair[{1'b0, offset_i} +: 16];
      hit_q  <= hit_d;
    end
  end

  assign word_o      = word_q;
  assign align_hit_o = hit_q;

endmodule
