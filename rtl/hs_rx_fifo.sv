// Lane word FIFO from the lane word clock into the core clock. The write side packs
// two deserialiser bytes into one 16-bit word and counts in Gray code; the read side
// starts one word behind the writer and then reads every core cycle, so a lane's
// latency stays fixed while the clocks keep one frequency. Holding the read for a
// cycle adds one word of delay and skipping a word takes one away.
module hs_rx_fifo (
  input  logic        wck_i,
  input  logic        clk_i,
  input  logic        rst_ni,
  // lane side
  input  logic [7:0]  q_i,
  // core side
  input  logic        flush_i,
  input  logic        run_i,
  input  logic        hold_i,
  input  logic        skip_i,
  output logic        running_o,
  output logic [15:0] word_o
);

  localparam int Depth = 8;

  // write side
  logic        wrst_n;
  logic        half_q;
  logic [7:0]  low_q;
  logic [3:0]  wptr_q;
  logic [3:0]  wgray_q;
  logic [15:0] mem_q [Depth];

  hs_reset_sync u_wrst (
    .clk_i  (wck_i),
    .rst_ni (rst_ni),
    .rst_no (wrst_n)
  );

  always_ff @(posedge wck_i or negedge wrst_n) begin
    if (!wrst_n) begin
      half_q  <= 1'b0;
      low_q   <= '0;
      wptr_q  <= '0;
      wgray_q <= '0;
    end else begin
      half_q <= ~half_q;
      if (!half_q) begin
        low_q <= q_i;
      end else begin
        wptr_q  <= wptr_q + 4'd1;
        wgray_q <= (wptr_q + 4'd1) ^ ((wptr_q + 4'd1) >> 1);
      end
    end
  end

  always_ff @(posedge wck_i) begin
    if (half_q) mem_q[wptr_q[2:0]] <= {q_i, low_q};
  end

  // pointer crossing
  logic [3:0] wgray_meta_q, wgray_sync_q;
  logic [3:0] wptr_sync;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      wgray_meta_q <= '0;
      wgray_sync_q <= '0;
    end else begin
      wgray_meta_q <= wgray_q;
      wgray_sync_q <= wgray_meta_q;
    end
  end

  assign wptr_sync = {wgray_sync_q[3],
                      ^wgray_sync_q[3:2],
                      ^wgray_sync_q[3:1],
                      ^wgray_sync_q[3:0]};

  // read side
  logic [3:0]  rptr_q, rptr_d;
  logic        running_q, running_d;
  logic [15:0] word_q, word_d;
  logic [3:0]  filled;

  assign filled = wptr_sync - rptr_q;

  always_comb begin
    rptr_d    = rptr_q;
    running_d = running_q;
    word_d    = word_q;

    if (flush_i) begin
      rptr_d    = wptr_sync;
      running_d = 1'b0;
    end else if (!run_i) begin
      running_d = 1'b0;
    end else if (!running_q) begin
      running_d = (filled != 4'd0);
    end else if (!hold_i) begin
      if (skip_i) begin
        word_d = mem_q[rptr_q[2:0] + 3'd1];
        rptr_d = rptr_q + 4'd2;
      end else begin
        word_d = mem_q[rptr_q[2:0]];
        rptr_d = rptr_q + 4'd1;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rptr_q    <= '0;
      running_q <= 1'b0;
      word_q    <= '0;
    end else begin
      rptr_q    <= rptr_d;
      running_q <= running_d;
      word_q    <= word_d;
    end
  end

  assign running_o = running_q;
  assign word_o    = word_q;

endmodule
