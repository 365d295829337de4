// 16:8 transmit gearbox: low byte first, launched on ck250
module hs_tx_gearbox (
  input  logic        ck250_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  output logic [7:0]  d_o
);

  logic       half_q;
  logic [7:0] high_q;
  logic [7:0] d_q;

  // ck250 and the core clock come from one divider, so word_i is stable on every
  // second ck250 edge; half_q only sets which two edges make a word, and the
  // receive bit slip takes whichever pairing reset leaves
  always_ff @(posedge ck250_i or negedge rst_ni) begin
    if (!rst_ni) begin
      half_q <= 1'b0;
      high_q <= '0;
      d_q    <= '0;
    end else begin
      half_q <= ~half_q;
      if (!half_q) begin
        d_q    <= word_i[7:0];
        high_q <= word_i[15:8];
      end else begin
        d_q <= high_q;
      end
    end
  end

  assign d_o = d_q;

endmodule
