// One receive lane of the link logic, the block that the flow hardens once and places 16
// times: the word FIFO, the bit slip, the two checkers, the training engine, and the lane's
// part of the receive sequencing (bit offset lock, marker freeze, word delay, the window's
// realignment and its slip count). The sequencer steps every lane through its phases with
// the strobes below, and each lane keeps its own status word for the register block.
module hs_rx_lane
  import hs_pkg::*;
(
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic        wck_i,
  input  logic [7:0]  q_i,
  // settings
  input  logic [7:0]  count_words_i,
  input  logic        manual_i,
  input  logic [7:0]  manual_dsk_i,
  input  logic [5:0]  manual_dcc_i,
  // sequencer strobes
  input  logic        flush_i,
  input  logic        run_i,
  input  logic        train_i,
  input  logic        window_i,
  input  logic        enable_start_i,
  input  logic        lock_start_i,
  input  logic        lock_i,
  input  logic        marker_start_i,
  input  logic        marker_i,
  input  logic        window_start_i,
  input  logic        realign_i,
  input  logic        slip_i,
  input  logic        idle_i,
  input  logic        timeout_i,
  // to the sequencer
  output logic        running_o,
  output logic        locked_o,
  output logic        marker_now_o,
  output logic        busy_o,
  output logic        no_eye_o,
  output logic        pair_error_o,
  // analog and user side
  output logic [7:0]  dsk_o,
  output logic [5:0]  dcc_o,
  output logic [15:0] word_o,
  // status
  input  logic [1:0]  status_select_i,
  output logic [31:0] status_o,
  output logic        hold_o,
  output logic        duty_out_of_range_o
);

  localparam int LockWords = 8;

  logic [15:0] raw_word, slip_word, align_hit, errors_rise, errors_fall;
  logic [3:0][7:0] edges;
  logic [7:0]  ui_codes, width, hop_count;
  logic        edge_lost;
  logic        check_start, check_whole, check_done;
  logic        slip_later, slip_earlier;
  logic        hold, skip;

  // bit offset, marker freeze, word delay and slips
  logic        locked_q, locked_d, frozen_q, frozen_d, fixed_q, fixed_d;
  logic [3:0]  offset_q, offset_d, candidate_q, candidate_d;
  logic [2:0]  matches_q, matches_d, delay_q, delay_d;
  logic [7:0]  slips_q, slips_d;
  logic        marker_now;

  hs_rx_fifo u_fifo (
    .wck_i     (wck_i),
    .clk_i     (clk_i),
    .rst_ni    (rst_ni),
    .q_i       (q_i),
    .flush_i   (flush_i),
    .run_i     (run_i),
    .hold_i    (hold),
    .skip_i    (skip),
    .running_o (running_o),
    .word_o    (raw_word)
  );

  hs_rx_gearbox u_gearbox (
    .clk_i       (clk_i),
    .rst_ni      (rst_ni),
    .word_i      (raw_word),
    .hold_i      (hold),
    .offset_i    (offset_q),
    .word_o      (slip_word),
    .align_hit_o (align_hit)
  );

  hs_prbs7_check u_check (
    .clk_i         (clk_i),
    .rst_ni        (rst_ni),
    .word_i        (raw_word),
    .start_i       (check_start),
    .whole_i       (check_whole),
    .count_words_i (count_words_i),
    .done_o        (check_done),
    .errors_rise_o (errors_rise),
    .errors_fall_o (errors_fall)
  );

  hs_train u_train (
    .clk_i               (clk_i),
    .rst_ni              (rst_ni),
    .train_i             (train_i),
    .window_i            (window_i),
    .manual_i            (manual_i),
    .manual_dsk_i        (manual_dsk_i),
    .manual_dcc_i        (manual_dcc_i),
    .check_start_o       (check_start),
    .check_whole_o       (check_whole),
    .check_done_i        (check_done),
    .errors_rise_i       (errors_rise),
    .errors_fall_i       (errors_fall),
    .dsk_o               (dsk_o),
    .dcc_o               (dcc_o),
    .busy_o              (busy_o),
    .no_eye_o            (no_eye_o),
    .duty_out_of_range_o (duty_out_of_range_o),
    .pair_error_o        (pair_error_o),
    .edge_lost_o         (edge_lost),
    .edges_o             (edges),
    .ui_codes_o          (ui_codes),
    .width_o             (width),
    .hop_count_o         (hop_count),
    .slip_later_o        (slip_later),
    .slip_earlier_o      (slip_earlier)
  );

  assign marker_now = (slip_word == MarkerWord);

  function automatic logic [3:0] lowest(input logic [15:0] hits);
    lowest = '0;
    for (int k = 15; k >= 0; k--) if (hits[k]) lowest = 4'(k);
  endfunction

  always_comb begin
    logic [3:0] moved;
    logic [5:0] place;

    locked_d    = locked_q;
    frozen_d    = frozen_q;
    fixed_d     = fixed_q;
    offset_d    = offset_q;
    candidate_d = candidate_q;
    matches_d   = matches_q;
    delay_d     = delay_q;
    slips_d     = slips_q;
    hold        = idle_i;
    skip        = 1'b0;
    moved       = candidate_q - offset_q;
    place       = {2'b00, offset_q} + {{2{moved[3]}}, moved};

    if (enable_start_i) slips_d = '0;
    if (lock_start_i) begin
      locked_d  = 1'b0;
      matches_d = '0;
    end
    if (marker_start_i) begin
      frozen_d = 1'b0;
      delay_d  = '0;
    end
    if (window_start_i) begin
      fixed_d   = 1'b0;
      matches_d = '0;
    end

    // a lane locks once one offset has shown the alignment word for LockWords words
    if (lock_i && !locked_q) begin
      if (align_hit == '0) begin
        matches_d = '0;
      end else if (lowest(align_hit) != candidate_q) begin
        candidate_d = lowest(align_hit);
        matches_d   = '0;
      end else if (matches_q == 3'(LockWords - 1)) begin
        locked_d = 1'b1;
        offset_d = candidate_q;
      end else begin
        matches_d = matches_q + 3'd1;
      end
    end

    // the lane stops on its marker until the last lane has it
    if (marker_i) begin
      hold     = frozen_q | marker_now;
      frozen_d = hold;
      if (hold) delay_d = delay_q + 3'd1;
    end

    // the bit offset that a window's alignment words show, once a window
    if (realign_i && !fixed_q) begin
      if (align_hit == '0) begin
        matches_d = '0;
      end else if (lowest(align_hit) != candidate_q) begin
        candidate_d = lowest(align_hit);
        matches_d   = '0;
      end else if (matches_q == 3'(LockWords - 1)) begin
        fixed_d = 1'b1;
        if (moved != 4'd0) begin
          offset_d = candidate_q;
          slips_d  = (slips_q == 8'hFF) ? slips_q : slips_q + 8'd1;
          // past either end of the word the lane also gains or loses a word
          if (place[5]) begin
            hold    = 1'b1;
            delay_d = delay_q + 3'd1;
          end
          if (!place[5] && place[4]) begin
            skip    = 1'b1;
            delay_d = delay_q - 3'd1;
          end
        end
      end else begin
        matches_d = matches_q + 3'd1;
      end
    end

    // a hop samples one bit later or earlier, carrying into the word delay where it wraps
    if (slip_i && slip_later) begin
      offset_d = offset_q - 4'd1;
      if (offset_q == 4'd0) begin
        hold    = 1'b1;
        delay_d = delay_q + 3'd1;
      end
    end
    if (slip_i && slip_earlier) begin
      offset_d = offset_q + 4'd1;
      if (offset_q == 4'd15) begin
        skip    = 1'b1;
        delay_d = delay_q - 3'd1;
      end
    end
  end

  // status word, selected here so that the register block reads one word a lane
  logic [31:0] status_q, status_d;

  always_comb begin
    unique case (status_select_i)
      2'd0: status_d = {1'b0, delay_q, offset_q, ui_codes, 2'b0, dcc_o, dsk_o};
      2'd1: status_d = {edges[3], edges[1], edges[2], edges[0]};
      2'd2: status_d = {errors_fall, errors_rise};
      default: status_d = {slips_q, width, 3'd0, edge_lost, pair_error_o, timeout_i,
                           duty_out_of_range_o, no_eye_o, hop_count};
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      locked_q    <= 1'b0;
      frozen_q    <= 1'b0;
      fixed_q     <= 1'b0;
      offset_q    <= '0;
      candidate_q <= '0;
      matches_q   <= '0;
      delay_q     <= '0;
      slips_q     <= '0;
      status_q    <= '0;
    end else begin
      locked_q    <= locked_d;
      frozen_q    <= frozen_d;
      fixed_q     <= fixed_d;
      offset_q    <= offset_d;
      candidate_q <= candidate_d;
      matches_q   <= matches_d;
      delay_q     <= delay_d;
      slips_q     <= slips_d;
      status_q    <= status_d;
    end
  end

  assign locked_o     = locked_q;
  assign marker_now_o = marker_now;
  assign word_o       = slip_word;
  assign status_o     = status_q;
  assign hold_o       = hold;

endmodule
