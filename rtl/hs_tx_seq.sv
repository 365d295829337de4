// Transmit sequencer. It walks the timeline that both dies share, counted in core
// words: PRBS7 for training, the alignment word, one marker, then user data with a
// PRBS7 window every recentre period, which ends with realign_words alignment words
// and a marker. Idle is entered in place of a window, holds the word and stops the
// forwarded clock; leaving it restarts the clock and trains again. Every state ends on
// its own count, so none can hang.
module hs_tx_seq
  import hs_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        enable_i,
  input  logic        idle_i,
  input  logic [19:0] train_words_i,
  input  logic [15:0] align_words_i,
  input  logic [19:0] recentre_period_i,
  input  logic [15:0] window_words_i,
  input  logic [15:0] realign_words_i,
  output tx_sel_e     sel_o,
  output logic        tx_ready_o,
  output logic        fwd_clk_en_o,
  output tx_state_e   state_o
);

  localparam int ExitWords = 16;
  localparam int FlushWords = 16;

  tx_state_e   state_q, state_d;
  logic [19:0] count_q, count_d;
  logic [19:0] data_words;

  assign data_words = (recentre_period_i > {4'd0, window_words_i})
                    ? recentre_period_i - {4'd0, window_words_i} : 20'd1;

  always_comb begin
    state_d = state_q;
    count_d = count_q + 20'd1;

    unique case (state_q)
      TxOffSt: begin
        count_d = '0;
        if (enable_i) state_d = TxTrainSt;
      end
      TxTrainSt: if (count_q + 20'd1 >= train_words_i) begin
        state_d = TxAlignSt;
        count_d = '0;
      end
      TxAlignSt: if (count_q + 20'd1 >= {4'd0, align_words_i}) begin
        state_d = TxMarkerSt;
        count_d = '0;
      end
      TxMarkerSt: begin
        state_d = TxDataSt;
        count_d = '0;
      end
      TxDataSt: if (count_q + 20'd1 >= data_words) begin
        if (idle_i) state_d = TxIdleSt;
        else        state_d = TxWindowSt;
        count_d = '0;
      end
      TxWindowSt: if (count_q + 20'd1 >= {4'd0, window_words_i}) begin
        state_d = TxDataSt;
        count_d = '0;
      end
      TxIdleSt: begin
        if (count_q >= 20'(FlushWords)) count_d = count_q;
        if (!idle_i) begin
          state_d = TxExitSt;
          count_d = '0;
        end
      end
      TxExitSt: if (count_q + 20'd1 >= 20'(ExitWords)) begin
        state_d = TxTrainSt;
        count_d = '0;
      end
      default: state_d = TxOffSt;
    endcase

    if (!enable_i) begin
      state_d = TxOffSt;
      count_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= TxOffSt;
      count_q <= '0;
    end else begin
      state_q <= state_d;
      count_q <= count_d;
    end
  end

  always_comb begin
    unique case (state_q)
      TxAlignSt:  sel_o = SelAlign;
      TxMarkerSt: sel_o = SelMarker;
      TxDataSt:   sel_o = SelData;
      TxWindowSt: begin
        if (count_q + 20'd1 >= {4'd0, window_words_i})
          sel_o = SelMarker;
        else if (count_q + 20'd1 + {4'd0, realign_words_i} >= {4'd0, window_words_i})
          sel_o = SelAlign;
        else
          sel_o = SelPrbs;
      end
      TxIdleSt:   sel_o = SelHold;
      default:    sel_o = SelPrbs;
    endcase
  end

  assign tx_ready_o   = (state_q == TxDataSt);
  // the clock runs on until the last data word has left the lane
  assign fwd_clk_en_o = (state_q != TxIdleSt) || (count_q < 20'(FlushWords));
  assign state_o      = state_q;

endmodule
