// Receive sequencer. It waits for words on every lane, trains all lanes, finds each
// lane's bit offset on the alignment word and freezes each lane on the marker until
// the last lane has it, which sets the whole-word delays. From there it follows the
// shared timeline from the marker: user data with rx_valid, then a re-centring
// window, and idle in place of a window when asked. Each window ends with alignment
// words and a marker. Every lane puts right a bit offset that slipped, with the word
// delay where the offset wraps, counts it, and must then show the marker on time.
// Every waiting state has a time-out on the core clock, and the state that expired
// is kept for the registers.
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
  input  logic [Lanes-1:0][15:0]      word_i,
  input  logic [Lanes-1:0][15:0]      align_hit_i,
  input  logic [Lanes-1:0]            train_busy_i,
  input  logic [Lanes-1:0]            no_eye_i,
  input  logic [Lanes-1:0]            pair_error_i,
  input  logic [Lanes-1:0]            slip_later_i,
  input  logic [Lanes-1:0]            slip_earlier_i,
  output logic                        flush_o,
  output logic                        run_o,
  output logic [Lanes-1:0]            hold_o,
  output logic [Lanes-1:0]            skip_o,
  output logic [Lanes-1:0][3:0]       offset_o,
  output logic [Lanes-1:0][2:0]       word_delay_o,
  output logic [Lanes-1:0][7:0]       slips_o,
  output logic                        train_o,
  output logic                        window_o,
  // status
  output logic                        rx_valid_o,
  output rx_state_e                   state_o,
  output rx_state_e                   expired_o,
  output logic [Lanes-1:0]            lane_timeout_o
);

  localparam int LockWords = 8;
  localparam int AlignLead = 32;

  rx_state_e               state_q, state_d, expired_q, expired_d;
  logic [19:0]             count_q, count_d;
  logic [Lanes-1:0]        locked_q, locked_d, frozen_q, frozen_d;
  logic [Lanes-1:0][3:0]   offset_q, offset_d, candidate_q, candidate_d;
  logic [Lanes-1:0][2:0]   matches_q, matches_d;
  logic [Lanes-1:0][2:0]   delay_q, delay_d;
  logic [Lanes-1:0]        lane_timeout_q, lane_timeout_d;
  logic [Lanes-1:0]        fixed_q, fixed_d;
  logic [Lanes-1:0][7:0]   slips_q, slips_d;
  logic                    train_q, train_d, window_q, window_d, flush_q, flush_d;
  logic [19:0]             data_words, window_last, measure_end;
  logic [Lanes-1:0]        marker_now;

  assign data_words = (recentre_period_i > {4'd0, window_words_i})
                    ? recentre_period_i - {4'd0, window_words_i} : 20'd1;

  // the marker is the window's last word, after realign_words alignment words, and every
  // lane's engine must be done two words before the first of them
  assign window_last = {4'd0, window_words_i} - 20'd1;
  assign measure_end = {4'd0, window_words_i} - {4'd0, realign_words_i} - 20'd3;

  always_comb begin
    for (int i = 0; i < Lanes; i++) marker_now[i] = (word_i[i] == MarkerWord);
  end

  function automatic logic [3:0] lowest(input logic [15:0] hits);
    lowest = '0;
    for (int k = 15; k >= 0; k--) if (hits[k]) lowest = 4'(k);
  endfunction

  function automatic logic [7:0] count_up(input logic [7:0] count);
    count_up = (count == 8'hFF) ? count : count + 8'd1;
  endfunction

  always_comb begin
    logic expire;
    logic [19:0] limit;

    state_d        = state_q;
    expired_d      = expired_q;
    count_d        = count_q + 20'd1;
    locked_d       = locked_q;
    frozen_d       = frozen_q;
    offset_d       = offset_q;
    candidate_d    = candidate_q;
    matches_d      = matches_q;
    delay_d        = delay_q;
    lane_timeout_d = lane_timeout_q;
    fixed_d        = fixed_q;
    slips_d        = slips_q;
    train_d        = 1'b0;
    window_d       = 1'b0;
    flush_d        = 1'b0;
    hold_o         = '0;
    skip_o         = '0;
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
          slips_d        = '0;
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
            state_d  = RxAlignSt;
            locked_d = '0;
            for (int i = 0; i < Lanes; i++) matches_d[i] = '0;
          end
        end else if (count_q >= limit && |train_busy_i) begin
          expire         = 1'b1;
          lane_timeout_d = train_busy_i;
        end
      end

      // a lane locks once one offset has shown the alignment word for LockWords words
      RxAlignSt: begin
        for (int i = 0; i < Lanes; i++) begin
          if (!locked_q[i]) begin
            if (align_hit_i[i] == '0) begin
              matches_d[i] = '0;
            end else if (lowest(align_hit_i[i]) != candidate_q[i]) begin
              candidate_d[i] = lowest(align_hit_i[i]);
              matches_d[i]   = '0;
            end else if (matches_q[i] == 3'(LockWords - 1)) begin
              locked_d[i] = 1'b1;
              offset_d[i] = candidate_q[i];
            end else begin
              matches_d[i] = matches_q[i] + 3'd1;
            end
          end
        end
        if (&locked_q) begin
          state_d  = RxMarkerSt;
          count_d  = '0;
          frozen_d = '0;
          for (int i = 0; i < Lanes; i++) delay_d[i] = '0;
        end else if (count_q >= limit) begin
          expire         = 1'b1;
          lane_timeout_d = ~locked_q;
        end
      end

      // each lane stops on its marker until the last lane has it, plus one word
      RxMarkerSt: begin
        for (int i = 0; i < Lanes; i++) begin
          hold_o[i]   = frozen_q[i] | marker_now[i];
          frozen_d[i] = hold_o[i];
          if (hold_o[i]) delay_d[i] = delay_q[i] + 3'd1;
        end
        if (&hold_o) begin
          state_d = RxAlignedSt;
          count_d = '0;
        end else if (count_q >= limit) begin
          expire         = 1'b1;
          lane_timeout_d = ~hold_o;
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
            state_d  = RxWindowSt;
            window_d = 1'b1;
            fixed_d  = '0;
            for (int i = 0; i < Lanes; i++) matches_d[i] = '0;
          end
        end
      end

      // the window's own length is its time-out
      RxWindowSt: begin
        // the bit offset that the alignment words show, once a window
        if (count_q > measure_end) begin
          for (int i = 0; i < Lanes; i++) begin
            if (!fixed_q[i]) begin
              if (align_hit_i[i] == '0) begin
                matches_d[i] = '0;
              end else if (lowest(align_hit_i[i]) != candidate_q[i]) begin
                candidate_d[i] = lowest(align_hit_i[i]);
                matches_d[i]   = '0;
              end else if (matches_q[i] == 3'(LockWords - 1)) begin
                logic [3:0] moved;
                logic [5:0] place;
                fixed_d[i] = 1'b1;
                moved = candidate_q[i] - offset_q[i];
                place = {2'b00, offset_q[i]} + {{2{moved[3]}}, moved};
                if (moved != 4'd0) begin
                  offset_d[i] = candidate_q[i];
                  slips_d[i]  = count_up(slips_q[i]);
                  // past either end of the word the lane also gains or loses a word
                  if (place[5]) begin
                    hold_o[i]  = 1'b1;
                    delay_d[i] = delay_q[i] + 3'd1;
                  end
                  if (!place[5] && place[4]) begin
                    skip_o[i]  = 1'b1;
                    delay_d[i] = delay_q[i] - 3'd1;
                  end
                end
              end else begin
                matches_d[i] = matches_q[i] + 3'd1;
              end
            end
          end
        end

        for (int i = 0; i < Lanes; i++) begin
          if (slip_later_i[i]) begin
            offset_d[i] = offset_q[i] - 4'd1;
            if (offset_q[i] == 4'd0) begin
              hold_o[i]  = 1'b1;
              delay_d[i] = delay_q[i] + 3'd1;
            end
          end
          if (slip_earlier_i[i]) begin
            offset_d[i] = offset_q[i] + 4'd1;
            if (offset_q[i] == 4'd15) begin
              skip_o[i]  = 1'b1;
              delay_d[i] = delay_q[i] - 3'd1;
            end
          end
        end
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
          if (!(&marker_now)) begin
            expire         = 1'b1;
            lane_timeout_d = ~marker_now;
          end else begin
            state_d = RxDataSt;
          end
        end
      end

      RxIdleSt: begin
        count_d = '0;
        hold_o  = '1;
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
      locked_q       <= '0;
      frozen_q       <= '0;
      offset_q       <= '0;
      candidate_q    <= '0;
      matches_q      <= '0;
      delay_q        <= '0;
      lane_timeout_q <= '0;
      fixed_q        <= '0;
      slips_q        <= '0;
      train_q        <= 1'b0;
      window_q       <= 1'b0;
      flush_q        <= 1'b0;
    end else begin
      state_q        <= state_d;
      expired_q      <= expired_d;
      count_q        <= count_d;
      locked_q       <= locked_d;
      frozen_q       <= frozen_d;
      offset_q       <= offset_d;
      candidate_q    <= candidate_d;
      matches_q      <= matches_d;
      delay_q        <= delay_d;
      lane_timeout_q <= lane_timeout_d;
      fixed_q        <= fixed_d;
      slips_q        <= slips_d;
      train_q        <= train_d;
      window_q       <= window_d;
      flush_q        <= flush_d;
    end
  end

  assign flush_o        = flush_q;
  assign run_o          = (state_q != RxOffSt) && (state_q != RxIdleSt) && !flush_q;
  assign offset_o       = offset_q;
  assign word_delay_o   = delay_q;
  assign slips_o        = slips_q;
  assign train_o        = train_q;
  assign window_o       = window_q;
  assign rx_valid_o     = (state_q == RxDataSt);
  assign state_o        = state_q;
  assign expired_o      = expired_q;
  assign lane_timeout_o = lane_timeout_q;

endmodule
