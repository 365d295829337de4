// Receive sequencer. It waits for words on every lane, trains all lanes, has each lane
// lock its bit offset on the alignment word and freeze on the marker until the last lane
// has it, which sets the whole-word delays. From there it follows the shared timeline
// from the marker: user data with rx_valid, then a re-centring window, and idle in place
// of a window when asked. Each window ends with alignment words and a marker, against
// which every lane puts right a slipped bit offset and must then show the marker on time.
// The lanes keep their own offsets and delays; this module only steps them through the
// phases. Every waiting state has a time-out on the core clock, and the state that
// expired is kept for the registers.
module hs_rx_seq
  import hs_pkg::*;
#(
  parameter int Lanes = NumLanes
) (
  input  logic                        clk_i,
  input  logic                        rst_ni,
  input  logic                        enable_i,
  input  logic                        idle_i,
  input  logic [19:0]                 train_words_i,
  input  logic [19:0]                 recentre_period_i,
  input  logic [15:0]                 window_words_i,
  input  logic [15:0]                 realign_words_i,
  input  logic [19:0]                 timeout_wait_i,
  input  logic [19:0]                 timeout_train_i,
  input  logic [19:0]                 timeout_align_i,
  input  logic [19:0]                 timeout_marker_i,
  input  logic [19:0]                 timeout_exit_i,
  // lanes
  input  logic [Lanes-1:0]            running_i,
  input  logic [Lanes-1:0]            locked_i,
  input  logic [Lanes-1:0]            hold_i,
  input  logic [Lanes-1:0]            marker_now_i,
  input  logic [Lanes-1:0]            train_busy_i,
  input  logic [Lanes-1:0]            no_eye_i,
  input  logic [Lanes-1:0]            pair_error_i,
  output logic                        flush_o,
  output logic                        run_o,
  output logic                        train_o,
  output logic                        window_o,
  output logic                        enable_start_o,
  output logic                        lock_start_o,
  output logic                        lock_o,
  output logic                        marker_start_o,
  output logic                        marker_o,
  output logic                        window_start_o,
  output logic                        realign_o,
  output logic                        slip_o,
  output logic                        idle_o,
  // status
  output logic                        rx_valid_o,
  output rx_state_e                   state_o,
  output rx_state_e                   expired_o,
  output logic [Lanes-1:0]            lane_timeout_o
);

  localparam int AlignLead = 32;

  rx_state_e               state_q, state_d, expired_q, expired_d;
  logic [19:0]             count_q, count_d;
  logic [Lanes-1:0]        lane_timeout_q, lane_timeout_d;
  logic                    train_q, train_d, window_q, window_d, flush_q, flush_d;
  logic [19:0]             data_words, window_last, measure_end;

  assign data_words = (recentre_period_i > {4'd0, window_words_i})
                    ? recentre_period_i - {4'd0, window_words_i} : 20'd1;

  // the marker is the window's last word, after realign_words alignment words, and every
  // lane's engine must be done two words before the first of them
  assign window_last = {4'd0, window_words_i} - 20'd1;
  assign measure_end = {4'd0, window_words_i} - {4'd0, realign_words_i} - 20'd3;

  always_comb begin
    logic expire;
    logic [19:0] limit;

    state_d        = state_q;
    expired_d      = expired_q;
    count_d        = count_q + 20'd1;
    lane_timeout_d = lane_timeout_q;
    train_d        = 1'b0;
    window_d       = 1'b0;
    flush_d        = 1'b0;
    enable_start_o = 1'b0;
    lock_start_o   = 1'b0;
    marker_start_o = 1'b0;
    window_start_o = 1'b0;
    expire         = 1'b0;

    unique case (state_q)
      RxWaitSt:   limit = timeout_wait_i;
      RxTrainSt:  limit = timeout_train_i;
      RxAlignSt:  limit = timeout_align_i;
      RxMarkerSt: limit = timeout_marker_i;
      RxExitSt:   limit = timeout_exit_i;
      default:    limit = '1;
    endcase

    unique case (state_q)
      RxOffSt: begin
        count_d = '0;
        if (enable_i) begin
          state_d        = RxWaitSt;
          expired_d      = RxOffSt;
          lane_timeout_d = '0;
          enable_start_o = 1'b1;
          flush_d        = 1'b1;
        end
      end

      // words on every lane, then train
      RxWaitSt, RxExitSt: begin
        if (&running_i) begin
          state_d = RxTrainSt;
          count_d = '0;
          train_d = 1'b1;
        end else if (count_q >= limit) begin
          expire         = 1'b1;
          lane_timeout_d = ~running_i;
        end
      end

      // the transmitter sends the alignment word only after its training words
      RxTrainSt: begin
        if (count_q > 20'd2 && !(|train_busy_i) && (|no_eye_i || count_q + 20'(AlignLead) >= train_words_i)) begin
          count_d = '0;
          if (|no_eye_i || |pair_error_i) begin
            state_d = RxFailSt;
          end else begin
            state_d      = RxAlignSt;
            lock_start_o = 1'b1;
          end
        end else if (count_q >= limit && |train_busy_i) begin
          expire         = 1'b1;
          lane_timeout_d = train_busy_i;
        end
      end

      RxAlignSt: begin
        if (&locked_i) begin
          state_d        = RxMarkerSt;
          count_d        = '0;
          marker_start_o = 1'b1;
        end else if (count_q >= limit) begin
          expire         = 1'b1;
          lane_timeout_d = ~locked_i;
        end
      end

      // every lane holds on its marker until the last lane has it, plus one word
      RxMarkerSt: begin
        if (&hold_i) begin
          state_d = RxAlignedSt;
          count_d = '0;
        end else if (count_q >= limit) begin
          expire         = 1'b1;
          lane_timeout_d = ~hold_i;
        end
      end
      RxAlignedSt: begin
        state_d = RxDataSt;
        count_d = '0;
      end

      RxDataSt: begin
        if (count_q + 20'd1 >= data_words) begin
          count_d = '0;
          if (idle_i) begin
            state_d = RxIdleSt;
          end else begin
            state_d        = RxWindowSt;
            window_d       = 1'b1;
            window_start_o = 1'b1;
          end
        end
      end

      // the window's own length is its time-out
      RxWindowSt: begin
        if (count_q == measure_end) begin
          if (|train_busy_i) begin
            expire         = 1'b1;
            lane_timeout_d = train_busy_i;
          end else if (|no_eye_i || |pair_error_i) begin
            state_d = RxFailSt;
          end
        end
        // a lane whose marker comes a word early or late can't be put right here
        if (count_q >= window_last) begin
          count_d = '0;
          if (!(&marker_now_i)) begin
            expire         = 1'b1;
            lane_timeout_d = ~marker_now_i;
          end else begin
            state_d = RxDataSt;
          end
        end
      end

      RxIdleSt: begin
        count_d = '0;
        if (!idle_i) begin
          state_d = RxExitSt;
          flush_d = 1'b1;
        end
      end

      RxFailSt: count_d = '0;

      default: state_d = RxOffSt;
    endcase

    if (expire) begin
      expired_d = state_q;
      state_d   = RxFailSt;
    end

    if (!enable_i) begin
      state_d = RxOffSt;
      count_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= RxOffSt;
      expired_q      <= RxOffSt;
      count_q        <= '0;
      lane_timeout_q <= '0;
      train_q        <= 1'b0;
      window_q       <= 1'b0;
      flush_q        <= 1'b0;
    end else begin
      state_q        <= state_d;
      expired_q      <= expired_d;
      count_q        <= count_d;
      lane_timeout_q <= lane_timeout_d;
      train_q        <= train_d;
      window_q       <= window_d;
      flush_q        <= flush_d;
    end
  end

  assign flush_o        = flush_q;
  assign run_o          = (state_q != RxOffSt) && (state_q != RxIdleSt) && !flush_q;
  assign train_o        = train_q;
  assign window_o       = window_q;
  assign lock_o         = (state_q == RxAlignSt);
  assign marker_o       = (state_q == RxMarkerSt);
  assign realign_o      = (state_q == RxWindowSt) && (count_q > measure_end);
  assign slip_o         = (state_q == RxWindowSt);
  assign idle_o         = (state_q == RxIdleSt);
  assign rx_valid_o     = (state_q == RxDataSt);
  assign state_o        = state_q;
  assign expired_o      = expired_q;
  assign lane_timeout_o = lane_timeout_q;

endmodule
