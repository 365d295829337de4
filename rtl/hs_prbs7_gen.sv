// Transmit word source: PRBS7, alignment word, marker, user data or the held word
module hs_prbs7_gen
  import hs_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [6:0]  seed_i,
  input  tx_sel_e     sel_i,
  input  logic [15:0] data_i,
  output logic [15:0] word_o
);

  logic [6:0]  state_q, state_d, state;
  logic        seeded_q;
  logic [15:0] prbs;
  logic [15:0] word_q, word_d;

  // The seed is a tied input of each lane's instance, so the register starts from it in
  // the first cycle after reset rather than holding it as a reset value.
  assign state = seeded_q ? state_q : seed_i;

  // 16 bits of x^7 + x^6 + 1, bit 0 sent first, newest bit kept in state bit 0
  always_comb begin
    state_d = state;
    prbs = '0;
    for (int i = 0; i < 16; i++) begin
      prbs[i] = state_d[6] ^ state_d[5];
      state_d = {state_d[5:0], prbs[i]};
    end
  end

  always_comb begin
    word_d = word_q;
    unique case (sel_i)
      SelPrbs:   word_d = prbs;
      SelAlign:  word_d = AlignWord;
      SelMarker: word_d = MarkerWord;
      SelData:   word_d = data_i;
      default:   word_d = word_q;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q  <= '0;
      seeded_q <= 1'b0;
      word_q   <= '0;
    end else begin
      state_q  <= (sel_i != SelHold) ? state_d : state;
      seeded_q <= 1'b1;
      word_q   <= word_d;
    end
  end

  assign word_o = word_q;

endmodule
