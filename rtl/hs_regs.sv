// Register block on a plain word-addressed bus, read data two cycles after the address
module hs_regs
  import hs_pkg::*;
#(
  parameter int Lanes = NumLanes
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic                   we_i,
  input  logic [9:0]             addr_i,
  input  logic [31:0]            wdata_i,
  output logic [31:0]            rdata_o,
  // settings
  output logic                   tx_enable_o,
  output logic                   rx_enable_o,
  output logic                   tx_idle_o,
  output logic                   rx_idle_o,
  output logic                   manual_o,
  output logic [7:0]             tx_seg_o,
  output logic [3:0]             ref_tap_o,
  output logic [19:0]            train_words_o,
  output logic [15:0]            align_words_o,
  output logic [19:0]            recentre_period_o,
  output logic [15:0]            window_words_o,
  output logic [15:0]            realign_words_o,
  output logic [7:0]             count_words_o,
  output logic [19:0]            timeout_wait_o,
  output logic [19:0]            timeout_train_o,
  output logic [19:0]            timeout_align_o,
  output logic [19:0]            timeout_marker_o,
  output logic [19:0]            timeout_exit_o,
  output logic [7:0]             manual_dsk_o,
  output logic [5:0]             manual_dcc_o,
  // status
  input  tx_state_e              tx_state_i,
  input  rx_state_e              rx_state_i,
  input  rx_state_e              expired_i,
  input  logic [Lanes-1:0]       no_eye_i,
  input  logic [Lanes-1:0]       duty_out_of_range_i,
  input  logic [Lanes-1:0]       pair_error_i,
  input  logic [Lanes-1:0]       lane_timeout_i,
  // each lane's status word, which the lane selects with the address's low bits
  output logic [1:0]             status_select_o,
  input  logic [Lanes-1:0][31:0] lane_status_i
);

  // addresses
  localparam logic [9:0] AddrCtrl      = 10'h000;
  localparam logic [9:0] AddrTxSeg     = 10'h001;
  localparam logic [9:0] AddrRefTap    = 10'h002;
  localparam logic [9:0] AddrTrain     = 10'h003;
  localparam logic [9:0] AddrAlign     = 10'h004;
  localparam logic [9:0] AddrPeriod    = 10'h005;
  localparam logic [9:0] AddrWindow    = 10'h006;
  localparam logic [9:0] AddrCount     = 10'h007;
  localparam logic [9:0] AddrToWait    = 10'h008;
  localparam logic [9:0] AddrToTrain   = 10'h009;
  localparam logic [9:0] AddrToAlign   = 10'h00A;
  localparam logic [9:0] AddrToMarker  = 10'h00B;
  localparam logic [9:0] AddrToExit    = 10'h00C;
  localparam logic [9:0] AddrManual    = 10'h00D;
  localparam logic [9:0] AddrRealign   = 10'h00E;
  localparam logic [9:0] AddrStatus    = 10'h010;
  localparam logic [9:0] AddrFlags     = 10'h011;
  localparam logic [9:0] AddrTimeouts  = 10'h012;
  localparam logic [9:0] AddrPairs     = 10'h013;

  logic [4:0]  ctrl_q;
  logic [7:0]  tx_seg_q;
  logic [3:0]  ref_tap_q;
  logic [19:0] train_q, period_q, to_wait_q, to_train_q, to_align_q, to_marker_q, to_exit_q;
  logic [15:0] align_q, window_q, realign_q;
  logic [7:0]  count_q;
  logic [13:0] manual_q;
  logic [31:0] rdata_q, global_q, global_d;
  logic [9:0]  addr_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ctrl_q      <= '0;
      tx_seg_q    <= 8'h3F;
      ref_tap_q   <= 4'd8;
      train_q     <= 20'd40000;
      align_q     <= 16'd64;
      period_q    <= 20'd31250;
      window_q    <= 16'd1300;
      realign_q   <= 16'd16;
      count_q     <= 8'd20;
      to_wait_q   <= 20'd4096;
      to_train_q  <= 20'd36000;
      to_align_q  <= 20'd4096;
      to_marker_q <= 20'd4096;
      to_exit_q   <= 20'd4096;
      manual_q    <= '0;
    end else if (we_i) begin
      unique case (addr_i)
        AddrCtrl:     ctrl_q      <= wdata_i[4:0];
        AddrTxSeg:    tx_seg_q    <= wdata_i[7:0];
        AddrRefTap:   ref_tap_q   <= wdata_i[3:0];
        AddrTrain:    train_q     <= wdata_i[19:0];
        AddrAlign:    align_q     <= wdata_i[15:0];
        AddrPeriod:   period_q    <= wdata_i[19:0];
        AddrWindow:   window_q    <= wdata_i[15:0];
        // fewer than 17 words would leave pattern positions unchecked
        AddrCount:    count_q     <= (wdata_i[7:0] < 8'd17) ? 8'd17 : wdata_i[7:0];
        AddrToWait:   to_wait_q   <= wdata_i[19:0];
        AddrToTrain:  to_train_q  <= wdata_i[19:0];
        AddrToAlign:  to_align_q  <= wdata_i[19:0];
        AddrToMarker: to_marker_q <= wdata_i[19:0];
        AddrToExit:   to_exit_q   <= wdata_i[19:0];
        AddrManual:   manual_q    <= wdata_i[13:0];
        AddrRealign:  realign_q   <= wdata_i[15:0];
        default: ;
      endcase
    end
  end

  always_comb begin
    global_d = '0;
    unique case (addr_i)
      AddrCtrl:     global_d = {27'd0, ctrl_q};
      AddrTxSeg:    global_d = {24'd0, tx_seg_q};
      AddrRefTap:   global_d = {28'd0, ref_tap_q};
      AddrTrain:    global_d = {12'd0, train_q};
      AddrAlign:    global_d = {16'd0, align_q};
      AddrPeriod:   global_d = {12'd0, period_q};
      AddrWindow:   global_d = {16'd0, window_q};
      AddrCount:    global_d = {24'd0, count_q};
      AddrToWait:   global_d = {12'd0, to_wait_q};
      AddrToTrain:  global_d = {12'd0, to_train_q};
      AddrToAlign:  global_d = {12'd0, to_align_q};
      AddrToMarker: global_d = {12'd0, to_marker_q};
      AddrToExit:   global_d = {12'd0, to_exit_q};
      AddrManual:   global_d = {18'd0, manual_q};
      AddrRealign:  global_d = {16'd0, realign_q};
      AddrStatus:   global_d = {20'd0, expired_i, 1'b0, tx_state_i, rx_state_i};
      AddrFlags:    global_d = {16'(duty_out_of_range_i), 16'(no_eye_i)};
      AddrTimeouts: global_d = {16'd0, 16'(lane_timeout_i)};
      AddrPairs:    global_d = {16'd0, 16'(pair_error_i)};
      default:      global_d = '0;
    endcase
  end

  // per-lane words at 0x100 + 4 * lane: the lanes register their words in the first cycle
  // and the block picks one in the second
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      addr_q   <= '0;
      global_q <= '0;
      rdata_q  <= '0;
    end else begin
      addr_q   <= addr_i;
      global_q <= global_d;
      rdata_q  <= (addr_q[9:8] == 2'b01) ? lane_status_i[addr_q[5:2]] : global_q;
    end
  end

  assign status_select_o   = addr_i[1:0];
  assign rdata_o           = rdata_q;
  assign tx_enable_o       = ctrl_q[0];
  assign rx_enable_o       = ctrl_q[1];
  assign tx_idle_o         = ctrl_q[2];
  assign rx_idle_o         = ctrl_q[3];
  assign manual_o          = ctrl_q[4];
  assign tx_seg_o          = tx_seg_q;
  assign ref_tap_o         = ref_tap_q;
  assign train_words_o     = train_q;
  assign align_words_o     = align_q;
  assign recentre_period_o = period_q;
  assign window_words_o    = window_q;
  assign realign_words_o   = realign_q;
  assign count_words_o     = count_q;
  assign timeout_wait_o    = to_wait_q;
  assign timeout_train_o   = to_train_q;
  assign timeout_align_o   = to_align_q;
  assign timeout_marker_o  = to_marker_q;
  assign timeout_exit_o    = to_exit_q;
  assign manual_dsk_o      = manual_q[7:0];
  assign manual_dcc_o      = manual_q[13:8];

endmodule
