// Haskew link logic of one die: the transmit half of one direction and the receive
// half of the other. Both halves and the registers run on the die's 125 MHz core
// clock; the transmit gearboxes run on ck250 from the same divider, and each receive
// lane enters the core through its own word FIFO from its word clock.
module hs_ctrl
  import hs_pkg::*;
#(
  parameter int Lanes = NumLanes,
  // a die can be built with one direction alone
  parameter bit Transmit = 1'b1,
  parameter bit Receive = 1'b1
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic                   ck250_i,
  // registers
  input  logic                   reg_we_i,
  input  logic [9:0]             reg_addr_i,
  input  logic [31:0]            reg_wdata_i,
  output logic [31:0]            reg_rdata_o,
  // transmit user side
  input  logic [Lanes-1:0][15:0] tx_data_i,
  output logic                   tx_ready_o,
  // transmit analog
  output logic [Lanes-1:0][7:0]  tx_d_o,
  output logic [7:0]             tx_seg_o,
  output logic                   fwd_clk_en_o,
  // receive analog
  input  logic [Lanes-1:0]       wck_i,
  input  logic [Lanes-1:0][7:0]  rx_q_i,
  output logic [Lanes-1:0][7:0]  rx_dsk_o,
  output logic [Lanes-1:0][5:0]  rx_dcc_o,
  output logic [3:0]             ref_tap_o,
  // receive user side
  output logic [Lanes-1:0][15:0] rx_data_o,
  output logic                   rx_valid_o
);

  // registers
  logic        tx_enable, rx_enable, tx_idle, rx_idle, manual;
  logic [19:0] train_words, recentre_period;
  logic [15:0] align_words, window_words, realign_words;
  logic [7:0]  count_words;
  logic [19:0] timeout_wait, timeout_train, timeout_align, timeout_marker, timeout_exit;
  logic [7:0]  manual_dsk;
  logic [5:0]  manual_dcc;
  tx_state_e   tx_state;
  rx_state_e   rx_state, expired;

  // lanes
  logic [Lanes-1:0]           running, locked, marker_now, hold, train_busy, no_eye, out_of_range;
  logic [Lanes-1:0]           pair_error, lane_timeout;
  logic [Lanes-1:0][15:0]     slip_word;
  logic [Lanes-1:0][31:0]     lane_status;
  logic [1:0]                 status_select;
  logic                       flush, run, train, window;

  hs_regs #(.Lanes(Lanes)) u_regs (
    .clk_i               (clk_i),
    .rst_ni              (rst_ni),
    .we_i                (reg_we_i),
    .addr_i              (reg_addr_i),
    .wdata_i             (reg_wdata_i),
    .rdata_o             (reg_rdata_o),
    .tx_enable_o         (tx_enable),
    .rx_enable_o         (rx_enable),
    .tx_idle_o           (tx_idle),
    .rx_idle_o           (rx_idle),
    .manual_o            (manual),
    .tx_seg_o            (tx_seg_o),
    .ref_tap_o           (ref_tap_o),
    .train_words_o       (train_words),
    .align_words_o       (align_words),
    .recentre_period_o   (recentre_period),
    .window_words_o      (window_words),
    .realign_words_o     (realign_words),
    .count_words_o       (count_words),
    .timeout_wait_o      (timeout_wait),
    .timeout_train_o     (timeout_train),
    .timeout_align_o     (timeout_align),
    .timeout_marker_o    (timeout_marker),
    .timeout_exit_o      (timeout_exit),
    .manual_dsk_o        (manual_dsk),
    .manual_dcc_o        (manual_dcc),
    .tx_state_i          (tx_state),
    .rx_state_i          (rx_state),
    .expired_i           (expired),
    .no_eye_i            (no_eye),
    .duty_out_of_range_i (out_of_range),
    .pair_error_i        (pair_error),
    .lane_timeout_i      (lane_timeout),
    .status_select_o     (status_select),
    .lane_status_i       (lane_status)
  );

  // transmit half
  if (Transmit) begin : gen_transmit
    tx_sel_e tx_sel;

    hs_tx_seq u_tx_seq (
      .clk_i             (clk_i),
      .rst_ni            (rst_ni),
      .enable_i          (tx_enable),
      .idle_i            (tx_idle),
      .train_words_i     (train_words),
      .align_words_i     (align_words),
      .recentre_period_i (recentre_period),
      .window_words_i    (window_words),
      .realign_words_i   (realign_words),
      .sel_o             (tx_sel),
      .tx_ready_o        (tx_ready_o),
      .fwd_clk_en_o      (fwd_clk_en_o),
      .state_o           (tx_state)
    );

    for (genvar lane = 0; lane < Lanes; lane++) begin : gen_tx_lane
      hs_tx_lane u_lane (
        .clk_i   (clk_i),
        .ck250_i (ck250_i),
        .rst_ni  (rst_ni),
        .seed_i  (7'(lane + 1)),
        .sel_i   (tx_sel),
        .data_i  (tx_data_i[lane]),
        .d_o     (tx_d_o[lane])
      );
    end
  end else begin : gen_no_transmit
    assign tx_ready_o   = 1'b0;
    assign fwd_clk_en_o = 1'b0;
    assign tx_d_o       = '0;
    assign tx_state     = TxOffSt;
  end

  // receive half
  if (Receive) begin : gen_receive
    logic enable_start, lock_start, lock, marker_start, marker, window_start, realign, slip, idle;

    hs_rx_seq #(.Lanes(Lanes)) u_rx_seq (
      .clk_i             (clk_i),
      .rst_ni            (rst_ni),
      .enable_i          (rx_enable),
      .idle_i            (rx_idle),
      .train_words_i     (train_words),
      .recentre_period_i (recentre_period),
      .window_words_i    (window_words),
      .realign_words_i   (realign_words),
      .timeout_wait_i    (timeout_wait),
      .timeout_train_i   (timeout_train),
      .timeout_align_i   (timeout_align),
      .timeout_marker_i  (timeout_marker),
      .timeout_exit_i    (timeout_exit),
      .running_i         (running),
      .locked_i          (locked),
      .hold_i            (hold),
      .marker_now_i      (marker_now),
      .train_busy_i      (train_busy),
      .no_eye_i          (no_eye),
      .pair_error_i      (pair_error),
      .flush_o           (flush),
      .run_o             (run),
      .train_o           (train),
      .window_o          (window),
      .enable_start_o    (enable_start),
      .lock_start_o      (lock_start),
      .lock_o            (lock),
      .marker_start_o    (marker_start),
      .marker_o          (marker),
      .window_start_o    (window_start),
      .realign_o         (realign),
      .slip_o            (slip),
      .idle_o            (idle),
      .rx_valid_o        (rx_valid_o),
      .state_o           (rx_state),
      .expired_o         (expired),
      .lane_timeout_o    (lane_timeout)
    );

    for (genvar lane = 0; lane < Lanes; lane++) begin : gen_rx_lane
      hs_rx_lane u_lane (
        .clk_i               (clk_i),
        .rst_ni              (rst_ni),
        .wck_i               (wck_i[lane]),
        .q_i                 (rx_q_i[lane]),
        .count_words_i       (count_words),
        .manual_i            (manual),
        .manual_dsk_i        (manual_dsk),
        .manual_dcc_i        (manual_dcc),
        .flush_i             (flush),
        .run_i               (run),
        .train_i             (train),
        .window_i            (window),
        .enable_start_i      (enable_start),
        .lock_start_i        (lock_start),
        .lock_i              (lock),
        .marker_start_i      (marker_start),
        .marker_i            (marker),
        .window_start_i      (window_start),
        .realign_i           (realign),
        .slip_i              (slip),
        .idle_i              (idle),
        .timeout_i           (lane_timeout[lane]),
        .running_o           (running[lane]),
        .locked_o            (locked[lane]),
        .marker_now_o        (marker_now[lane]),
        .busy_o              (train_busy[lane]),
        .no_eye_o            (no_eye[lane]),
        .pair_error_o        (pair_error[lane]),
        .dsk_o               (rx_dsk_o[lane]),
        .dcc_o               (rx_dcc_o[lane]),
        .word_o              (slip_word[lane]),
        .status_select_i     (status_select),
        .status_o            (lane_status[lane]),
        .hold_o              (hold[lane]),
        .duty_out_of_range_o (out_of_range[lane])
      );
    end
  end else begin : gen_no_receive
    assign running      = '0;
    assign slip_word    = '0;
    assign rx_valid_o   = 1'b0;
    assign rx_state     = RxOffSt;
    assign expired      = RxOffSt;
    assign lane_timeout = '0;
    assign rx_dsk_o     = '0;
    assign rx_dcc_o     = '0;
    assign no_eye       = '0;
    assign out_of_range = '0;
    assign pair_error   = '0;
    assign flush        = 1'b0;
    assign run          = 1'b0;
    assign train        = 1'b0;
    assign window       = 1'b0;
    assign locked       = '0;
    assign marker_now   = '0;
    assign hold         = '0;
    assign train_busy   = '0;
    assign lane_status  = '0;
  end

  assign rx_data_o = slip_word;

endmodule
