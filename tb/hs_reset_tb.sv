// Reset test for Icarus: reset is asserted with every clock running, and every
// output of hs_ctrl that still holds an x or z bit after release is counted.
`timescale 1ps / 1ps

module hs_reset_tb;
  import hs_pkg::*;

  localparam int Lanes = NumLanes;

  logic clk = 1'b0, ck250 = 1'b0, rst_n = 1'b1;
  logic [Lanes-1:0] wck = '0;
  logic [Lanes-1:0][7:0] rx_q = '0;
  logic reg_we = 1'b0;
  logic [9:0] reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic [Lanes-1:0][15:0] tx_data = '0;

  logic [31:0]            reg_rdata;
  logic                   tx_ready, fwd_clk_en, rx_valid;
  logic [Lanes-1:0][7:0]  tx_d, rx_dsk;
  logic [Lanes-1:0][5:0]  rx_dcc;
  logic [7:0]             tx_seg;
  logic [3:0]             ref_tap;
  logic [Lanes-1:0][15:0] rx_data;

  always #2000 ck250 = ~ck250;
  always @(posedge ck250) clk <= ~clk;

  // lane word clocks at scattered phases, with changing words
  for (genvar lane = 0; lane < Lanes; lane++) begin : gen_lane
    initial begin
      #(137 * lane + 50);
      forever begin
        #2000 wck[lane] = ~wck[lane];
        if (wck[lane]) rx_q[lane] = rx_q[lane] * 8'd5 + 8'd1 + 8'(lane);
      end
    end
  end

  hs_ctrl u_dut (
    .clk_i        (clk),
    .rst_ni       (rst_n),
    .ck250_i      (ck250),
    .reg_we_i     (reg_we),
    .reg_addr_i   (reg_addr),
    .reg_wdata_i  (reg_wdata),
    .reg_rdata_o  (reg_rdata),
    .tx_data_i    (tx_data),
    .tx_ready_o   (tx_ready),
    .tx_d_o       (tx_d),
    .tx_seg_o     (tx_seg),
    .fwd_clk_en_o (fwd_clk_en),
    .wck_i        (wck),
    .rx_q_i       (rx_q),
    .rx_dsk_o     (rx_dsk),
    .rx_dcc_o     (rx_dcc),
    .ref_tap_o    (ref_tap),
    .rx_data_o    (rx_data),
    .rx_valid_o   (rx_valid)
  );

  logic [10:0] unknown = '0;

  task automatic look();
    if ($isunknown(reg_rdata))  unknown[0]  = 1'b1;
    if ($isunknown(tx_ready))   unknown[1]  = 1'b1;
    if ($isunknown(tx_d))       unknown[2]  = 1'b1;
    if ($isunknown(tx_seg))     unknown[3]  = 1'b1;
    if ($isunknown(fwd_clk_en)) unknown[4]  = 1'b1;
    if ($isunknown(rx_dsk))     unknown[5]  = 1'b1;
    if ($isunknown(rx_dcc))     unknown[6]  = 1'b1;
    if ($isunknown(ref_tap))    unknown[7]  = 1'b1;
    if ($isunknown(rx_data))    unknown[8]  = 1'b1;
    if ($isunknown(rx_valid))   unknown[9]  = 1'b1;
  endtask

  task automatic write_reg(input logic [9:0] address, input logic [31:0] value);
    @(negedge clk);
    reg_we = 1'b1;
    reg_addr = address;
    reg_wdata = value;
    @(negedge clk);
    reg_we = 1'b0;
  endtask

  initial begin
    int count;
    // clocks run for a while before and during reset
    #20000 rst_n = 1'b0;
    #200000 rst_n = 1'b1;
    @(negedge clk);
    look();
    repeat (20) @(negedge clk);
    look();

    // both halves on, then read every register
    write_reg(10'h000, 32'h3);
    repeat (2000) begin
      @(negedge clk);
      look();
    end
    for (int address = 0; address < 10'h140; address++) begin
      @(negedge clk);
      reg_addr = 10'(address);
      @(negedge clk);
      @(negedge clk);
      look();
    end

    count = 0;
    for (int i = 0; i < 11; i++) count += unknown[i];
    $display("unknown outputs mask %b", unknown);
    $display("reset_unknown_outputs %0d", count);
    $finish;
  end

endmodule
