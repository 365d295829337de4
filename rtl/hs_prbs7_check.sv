// Split-phase PRBS7 checker for one lane. The rising slicer's bits sit at the even
// places of the raw word and the falling slicer's at the odd places; every second bit
// of PRBS7 is PRBS7 again, so each slicer gets its own checker, seeded from seven of
// its own bits and then run free. A wrong bit on one slicer can't reach the other's count.
// In whole-word mode the rising checker takes all 16 bits in their order instead, which
// fails when the two slicers sample bits that are not neighbours.
module hs_prbs7_check (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  input  logic        start_i,
  input  logic        whole_i,
  input  logic [7:0]  count_words_i,
  output logic        done_o,
  output logic [15:0] errors_rise_o,
  output logic [15:0] errors_fall_o
);

  typedef enum logic [1:0] {
    IdleSt,
    SeedSt,
    CountSt
  } state_e;

  state_e      state_q, state_d;
  logic [7:0]  words_q, words_d;
  logic [6:0]  rise_q, rise_d, fall_q, fall_d;
  logic [15:0] errors_rise_q, errors_rise_d, errors_fall_q, errors_fall_d;
  logic        done_q, done_d;
  logic        whole_q, whole_d;
  logic [7:0]  bits_rise, bits_fall;

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      bits_rise[i] = word_i[2*i];
      bits_fall[i] = word_i[2*i+1];
    end
  end

  // seed: the newest seven own bits, newest in bit 0
  function automatic logic [6:0] seed(input logic [7:0] bits);
    for (int j = 0; j < 7; j++) seed[6-j] = bits[j+1];
  endfunction

  function automatic logic [7:0] predict(input logic [6:0] state);
    logic [6:0] next;
    next = state;
    for (int i = 0; i < 8; i++) begin
      predict[i] = next[6] ^ next[5];
      next = {next[5:0], predict[i]};
    end
  endfunction

  function automatic logic [15:0] predict_word(input logic [6:0] state);
    logic [6:0] next;
    next = state;
    for (int i = 0; i < 16; i++) begin
      predict_word[i] = next[6] ^ next[5];
      next = {next[5:0], predict_word[i]};
    end
  endfunction

  // the newest seven bits of a whole word, newest in bit 0
  function automatic logic [6:0] seed_word(input logic [15:0] bits);
    for (int j = 0; j < 7; j++) seed_word[j] = bits[15-j];
  endfunction

  function automatic logic [4:0] ones(input logic [15:0] bits);
    ones = '0;
    for (int i = 0; i < 16; i++) ones = ones + {4'd0, bits[i]};
  endfunction

  function automatic logic [15:0] add_sat(input logic [15:0] total, input logic [4:0] count);
    add_sat = (total > 16'hFFE0) ? 16'hFFFF : total + {11'd0, count};
  endfunction

  always_comb begin
    logic [7:0]  rise_predicted, fall_predicted;
    logic [15:0] word_predicted;

    state_d       = state_q;
    words_d       = words_q;
    rise_d        = rise_q;
    fall_d        = fall_q;
    errors_rise_d = errors_rise_q;
    errors_fall_d = errors_fall_q;
    done_d        = 1'b0;
    whole_d       = whole_q;

    rise_predicted = predict(rise_q);
    fall_predicted = predict(fall_q);
    word_predicted = predict_word(rise_q);

    unique case (state_q)
      IdleSt: ;
      SeedSt: begin
        rise_d        = whole_q ? seed_word(word_i) : seed(bits_rise);
        fall_d        = seed(bits_fall);
        errors_rise_d = '0;
        errors_fall_d = '0;
        words_d       = '0;
        state_d       = CountSt;
      end
      CountSt: begin
        rise_d        = whole_q ? seed_word(word_predicted) : seed(rise_predicted);
        fall_d        = seed(fall_predicted);
        errors_rise_d = add_sat(errors_rise_q, whole_q ? ones(word_predicted ^ word_i)
                                                       : ones({8'd0, rise_predicted ^ bits_rise}));
        errors_fall_d = add_sat(errors_fall_q, ones({8'd0, fall_predicted ^ bits_fall}));
        words_d       = words_q + 8'd1;
        if (words_q + 8'd1 >= count_words_i) begin
          state_d = IdleSt;
          done_d  = 1'b1;
        end
      end
      default: state_d = IdleSt;
    endcase

    // a start drops any count still running, so a restarted engine never reads a stale one
    if (start_i) begin
      state_d = SeedSt;
      whole_d = whole_i;
      done_d  = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= IdleSt;
      words_q       <= '0;
      rise_q        <= 7'h7F;
      fall_q        <= 7'h7F;
      errors_rise_q <= '0;
      errors_fall_q <= '0;
      done_q        <= 1'b0;
      whole_q       <= 1'b0;
    end else begin
      state_q       <= state_d;
      words_q       <= words_d;
      rise_q        <= rise_d;
      fall_q        <= fall_d;
      errors_rise_q <= errors_rise_d;
      errors_fall_q <= errors_fall_d;
      done_q        <= done_d;
      whole_q       <= whole_d;
    end
  end

  assign done_o        = done_q;
  assign errors_rise_o = errors_rise_q;
  assign errors_fall_o = errors_fall_q;

endmodule
