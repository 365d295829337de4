// Self-checking testbench: two dies' logic with the lanes between them modelled
// from a link table. Each slicer samples the bit under its sampling instant and a
// fixed-seed xorshift flips it with the table's error probability at that phase.
`timescale 1ps / 1ps

module hs_tb;
  import hs_pkg::*;

  localparam int Lanes = NumLanes;
  localparam int BitBuffer = 8192;

  // case tables
  string        folder;
  int           delay_fs [256];
  int           duty_fs [256];
  int           dcc_fs [64];
  int           dcc_rise_fs [64];
  int unsigned  threshold_rise [500];
  int unsigned  threshold_fall [500];
  int           centre_rise_fs, centre_fall_fs;
  int           data_delay_fs, seed, rx_clock_fs;
  int           lane_skew_fs [Lanes];
  int           lane_duty_fs [Lanes];
  int           lane_closed [Lanes];
  int           lane_phase [Lanes];
  real          scale = 1.0;
  // duty error moved by drift, added at every code
  real          duty_shift_fs = 0.0;

  // results
  int failures = 0;
  int checks = 0;
  int counts_compared = 0;
  int counts_wrong = 0;
  int seeds_skipped = 0;
  real worst_centre_ui = 0.0;
  real worst_rise_ui = 0.0;
  real worst_fall_ui = 0.0;
  string worst_where = "none";
  int centre_samples = 0;

  // clocks
  logic ck250_tx = 1'b0, clk_tx = 1'b0, ck250_rx = 1'b0, clk_rx = 1'b0;
  logic rst_n = 1'b0;

  initial forever begin
    #2000 ck250_tx = ~ck250_tx;
    if (ck250_tx) clk_tx = ~clk_tx;
  end

  initial begin
    if (rx_clock_fs > 0) #(rx_clock_fs / 1000);
    forever begin
      #2000 ck250_rx = ~ck250_rx;
      if (ck250_rx) clk_rx = ~clk_rx;
    end
  end

  // two dies
  logic                   tx_we = 1'b0, rx_we = 1'b0;
  logic [9:0]             tx_addr = '0, rx_addr = '0;
  logic [31:0]            tx_wdata = '0, rx_wdata = '0, tx_rdata, rx_rdata;
  logic [Lanes-1:0][15:0] tx_data = '0, rx_data, unused_data;
  logic                   tx_ready, rx_valid, unused_ready, unused_valid;
  logic [Lanes-1:0][7:0]  tx_d, unused_d, rx_dsk, unused_dsk;
  logic [Lanes-1:0][5:0]  rx_dcc, unused_dcc;
  logic [7:0]             tx_seg, unused_seg;
  logic [3:0]             ref_tap, unused_tap;
  logic                   fwd_clk_en, unused_fwd;
  logic [Lanes-1:0]       wck = '0;
  logic [Lanes-1:0][7:0]  rx_q = '0, flip_q = '0, unpaired_q = '0;

  hs_ctrl #(.Receive(1'b0)) u_host (
    .clk_i        (clk_tx),
    .rst_ni       (rst_n),
    .ck250_i      (ck250_tx),
    .reg_we_i     (tx_we),
    .reg_addr_i   (tx_addr),
    .reg_wdata_i  (tx_wdata),
    .reg_rdata_o  (tx_rdata),
    .tx_data_i    (tx_data),
    .tx_ready_o   (tx_ready),
    .tx_d_o       (tx_d),
    .tx_seg_o     (tx_seg),
    .fwd_clk_en_o (fwd_clk_en),
    .wck_i        ('0),
    .rx_q_i       ('0),
    .rx_dsk_o     (unused_dsk),
    .rx_dcc_o     (unused_dcc),
    .ref_tap_o    (unused_tap),
    .rx_data_o    (unused_data),
    .rx_valid_o   (unused_valid)
  );

  hs_ctrl #(.Transmit(1'b0)) u_chiplet (
    .clk_i        (clk_rx),
    .rst_ni       (rst_n),
    .ck250_i      (ck250_rx),
    .reg_we_i     (rx_we),
    .reg_addr_i   (rx_addr),
    .reg_wdata_i  (rx_wdata),
    .reg_rdata_o  (rx_rdata),
    .tx_data_i    ('0),
    .tx_ready_o   (unused_ready),
    .tx_d_o       (unused_d),
    .tx_seg_o     (unused_seg),
    .fwd_clk_en_o (unused_fwd),
    .wck_i        (wck),
    .rx_q_i       (rx_q),
    .rx_dsk_o     (rx_dsk),
    .rx_dcc_o     (rx_dcc),
    .ref_tap_o    (ref_tap),
    .rx_data_o    (rx_data),
    .rx_valid_o   (rx_valid)
  );

  // serialiser: the word taken on the falling edge of ck250 leaves 2 ns later, d0 first
  logic tx_bits [Lanes][BitBuffer];

  always @(negedge ck250_tx) begin
    longint first;
    first = longint'($time) / 500 + 4;
    for (int lane = 0; lane < Lanes; lane++)
      for (int i = 0; i < 8; i++) tx_bits[lane][int'((first + i) % BitBuffer)] = tx_d[lane][i];
  end

  // forwarded clock
  logic fwd_block = 1'b0;
  logic fwd_running;
  assign fwd_running = fwd_clk_en && !fwd_block && rst_n;

  function automatic int unsigned xorshift(inout int unsigned state);
    state = state ^ (state << 13);
    state = state ^ (state >> 17);
    state = state ^ (state << 5);
    return state;
  endfunction

  // the rising slicer's clock, with the duty corrector's own move of ck_s
  function automatic real clock_path_ps(int code, int dcc_code);
    return real'(delay_fs[code]) * scale / 1000.0 + real'(dcc_rise_fs[dcc_code]) / 1000.0;
  endfunction

  function automatic real duty_left_fs(int lane, int dsk_code, int dcc_code);
    return real'(duty_fs[dsk_code] + lane_duty_fs[lane] + dcc_fs[dcc_code]) + duty_shift_fs;
  endfunction

  function automatic real duty_path_ps(int lane, int dsk_code, int dcc_code);
    return 500.0 + duty_left_fs(lane, dsk_code, dcc_code) / 1000.0;
  endfunction

  // the transmitted bit under a slicer's sampling instant
  function automatic longint bit_index(int lane, real instant_ps);
    return longint'($floor((instant_ps - real'(data_delay_fs + lane_skew_fs[lane]) / 1000.0) / 500.0));
  endfunction

  // one slicer decision: the bit under the instant, flipped at the table's rate
  function automatic logic slice(int lane, real instant_ps, logic rising, inout int unsigned rng,
                                 output logic flipped);
    real    position;
    longint index;
    int     phase;
    int unsigned threshold;
    position = instant_ps - real'(data_delay_fs + lane_skew_fs[lane]) / 1000.0;
    index = longint'($floor(position / 500.0));
    phase = int'($floor(position - real'(index) * 500.0));
    if (phase > 499) phase = 499;
    if (phase < 0) phase = 0;
    threshold = rising ? threshold_rise[phase] : threshold_fall[phase];
    if (lane_closed[lane] != 0) threshold = 32'h8000_0000;
    flipped = (xorshift(rng) < threshold);
    return tx_bits[lane][int'(index % BitBuffer)] ^ flipped;
  endfunction

  // forwarded clock edges that a lane loses (or gains, if negative) at its next deskew code change
  int slip_edges [Lanes];
  int slipped_edges = 0;
  initial foreach (slip_edges[i]) slip_edges[i] = 0;

  // lanes: four forwarded clock edges a word, word clock after the last sample
  for (genvar lane = 0; lane < Lanes; lane++) begin : gen_lane
    int unsigned rng;
    logic [7:0] last_code = '0;
    initial begin
      longint edge_index;
      real    word_time, path;
      logic   flipped;
      int     phase;
      rng = 32'h9E37_79B9 ^ (seed * 16 + lane + 1);
      phase = lane_phase[lane];
      @(posedge rst_n);
      forever begin
        if (!fwd_running) begin
          wck[lane] = 1'b0;
          wait (fwd_running);
          // the divider restarts in any of its phases
          phase = int'(xorshift(rng) % 8);
        end
        edge_index = longint'($time) / 1000 + 8 + phase;
        while (fwd_running) begin
          if (slip_edges[lane] != 0 && rx_dsk[lane] != last_code) begin
            edge_index += slip_edges[lane];
            slipped_edges++;
            slip_edges[lane] = 0;
          end
          last_code = rx_dsk[lane];
          path = clock_path_ps(int'(rx_dsk[lane]), int'(rx_dcc[lane]));
          // word clock edges on a 250 ps grid, so that lanes share simulator time steps
          word_time = 250.0 * $ceil((real'(edge_index + 3) * 1000.0 + path + 2000.0) / 250.0);
          if (word_time > $realtime) #(word_time - $realtime);
          for (int j = 0; j < 4; j++) begin
            real rising_ps, falling_ps;
            rising_ps = real'(edge_index + j) * 1000.0 + path;
            falling_ps = rising_ps + duty_path_ps(lane, int'(rx_dsk[lane]), int'(rx_dcc[lane]));
            rx_q[lane][2*j]   = slice(lane, rising_ps, 1'b1, rng, flipped);
            flip_q[lane][2*j] = flipped;
            rx_q[lane][2*j+1] = slice(lane, falling_ps, 1'b0, rng, flipped);
            flip_q[lane][2*j+1] = flipped;
            // the falling slicer took a bit other than the one after the rising slicer's
            unpaired_q[lane][2*j]   = 1'b0;
            unpaired_q[lane][2*j+1] = (bit_index(lane, falling_ps) != bit_index(lane, rising_ps) + 1);
          end
          wck[lane] = 1'b1;
          #2000 wck[lane] = 1'b0;
          edge_index += 4;
        end
      end
    end
  end

  // duty loop internals
  logic signed [5:0] zero_low [Lanes];
  logic signed [5:0] zero_high [Lanes];
  logic signed [5:0] duty_code [Lanes];
  logic [Lanes-1:0][3:0]      lane_offset;
  logic [Lanes-1:0][2:0]      lane_delay;
  logic [Lanes-1:0][7:0]      lane_slips, lane_ui, lane_hops;
  logic [Lanes-1:0]           lane_skip;
  logic [Lanes-1:0][3:0][7:0] lane_edges;

  for (genvar lane = 0; lane < Lanes; lane++) begin : gen_probe
    assign zero_low[lane]  = u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_train.zero_low_q;
    assign zero_high[lane] = u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_train.zero_high_q;
    assign duty_code[lane] = u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_train.duty_code_q;
    assign lane_offset[lane] = u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.offset_q;
    assign lane_delay[lane]  = u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.delay_q;
    assign lane_slips[lane]  = u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.slips_q;
    assign lane_skip[lane]   = u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.skip;
    assign lane_edges[lane]  = u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_train.edge_q;
    assign lane_ui[lane]     = u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_train.ui_q;
    assign lane_hops[lane]   = u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_train.hop_count_q;
  end

  // shadow FIFOs carry the flip masks beside the data, driven by the same controls
  logic [Lanes-1:0][15:0] flip_word, unpaired_word;

  for (genvar lane = 0; lane < Lanes; lane++) begin : gen_shadow
    hs_rx_fifo u_flip (
      .wck_i     (wck[lane]),
      .clk_i     (clk_rx),
      .rst_ni    (rst_n),
      .q_i       (flip_q[lane]),
      .flush_i   (u_chiplet.flush),
      .run_i     (u_chiplet.run),
      .hold_i    (u_chiplet.hold[lane]),
      .skip_i    (lane_skip[lane]),
      .running_o (),
      .word_o    (flip_word[lane])
    );

    hs_rx_fifo u_unpaired (
      .wck_i     (wck[lane]),
      .clk_i     (clk_rx),
      .rst_ni    (rst_n),
      .q_i       (unpaired_q[lane]),
      .flush_i   (u_chiplet.flush),
      .run_i     (u_chiplet.run),
      .hold_i    (u_chiplet.hold[lane]),
      .skip_i    (lane_skip[lane]),
      .running_o (),
      .word_o    (unpaired_word[lane])
    );

    // each checker's count must equal the flips on its own slicer's bits, and in whole-word
    // mode the flips on both, wherever the two slicers took neighbouring bits
    int  injected_rise, injected_fall;
    logic clean_rise, clean_fall, whole;
    always @(negedge clk_rx) begin
      logic [15:0] flips;
      int expected;
      flips = flip_word[lane];
      if (u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_check.state_q == 2'd1) begin
        whole = u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_check.whole_q;
        clean_rise = whole ? (flips[15:9] == '0 && unpaired_word[lane][15:9] == '0)
                           : (flips[14:2] & 13'b1010101010101) == '0;
        clean_fall = (flips[15:3] & 13'b1010101010101) == '0;
        injected_rise = 0;
        injected_fall = 0;
      end
      if (u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_check.state_q == 2'd2) begin
        for (int i = 0; i < 8; i++) begin
          injected_rise += int'(flips[2*i]);
          injected_fall += int'(flips[2*i+1]);
        end
        if (whole && unpaired_word[lane] != '0) clean_rise = 1'b0;
        // words held in a FIFO that stopped are no PRBS7, and the engine that counts them is restarted
        if (!u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_fifo.running_q) begin
          clean_rise = 1'b0;
          clean_fall = 1'b0;
        end
      end
      if (u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_check.done_q) begin
        expected = whole ? injected_rise + injected_fall : injected_rise;
        if (clean_rise) begin
          counts_compared++;
          if (int'(u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_check.errors_rise_q) != expected) begin
            counts_wrong++;
            if (counts_wrong <= 5)
              $display("count lane %0d %s: checker %0d, injected %0d", lane, whole ? "whole word" : "rising",
                       u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_check.errors_rise_q, expected);
          end
        end else seeds_skipped++;
        if (clean_fall) begin
          counts_compared++;
          if (int'(u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_check.errors_fall_q) != injected_fall) begin
            counts_wrong++;
            if (counts_wrong <= 5)
              $display("count lane %0d falling: checker %0d, injected %0d", lane,
                       u_chiplet.gen_receive.gen_rx_lane[lane].u_lane.u_check.errors_fall_q, injected_fall);
          end
        end else seeds_skipped++;
      end
    end
  end

  // one lane's codes and centre errors at every sample, with +trace=LANE
  int trace_lane = -1;
  initial if (!$value$plusargs("trace=%d", trace_lane)) trace_lane = -1;

  // one lane's codes at every change, with +codes=LANE
  int codes_lane = -1;
  initial if (!$value$plusargs("codes=%d", codes_lane)) codes_lane = -1;

  logic [7:0] traced_dsk = '0;
  logic [5:0] traced_dcc = '0;
  always @(negedge clk_rx) begin
    if (codes_lane >= 0 && rst_n && (rx_dsk[codes_lane] != traced_dsk || rx_dcc[codes_lane] != traced_dcc)) begin
      traced_dsk = rx_dsk[codes_lane];
      traced_dcc = rx_dcc[codes_lane];
      $display("codes %0d dsk %0d dcc %0d state %0d", longint'($time) / 8000, traced_dsk, traced_dcc,
               u_chiplet.rx_state);
    end
  end

  // offset wraps: 15 to 0 when a hop samples earlier, 0 to 15 when later
  logic [Lanes-1:0] wrapped_earlier = '0, wrapped_later = '0;
  logic [Lanes-1:0][3:0] last_offset = '0;
  always @(negedge clk_rx) begin
    for (int lane = 0; lane < Lanes; lane++) begin
      if (last_offset[lane] == 4'd15 && lane_offset[lane] == 4'd0) wrapped_earlier[lane] = 1'b1;
      if (last_offset[lane] == 4'd0 && lane_offset[lane] == 4'd15) wrapped_later[lane] = 1'b1;
      last_offset[lane] = lane_offset[lane];
    end
  end

  // highest deskew code each lane has reached
  int highest_code [Lanes];
  initial foreach (highest_code[i]) highest_code[i] = 0;
  always @(negedge clk_rx) begin
    for (int lane = 0; lane < Lanes; lane++)
      if (int'(rx_dsk[lane]) > highest_code[lane]) highest_code[lane] = int'(rx_dsk[lane]);
  end

  // user stream
  function automatic logic [15:0] user_word(longint index, int lane);
    int unsigned h;
    h = int'(index) * 32'h9E37_79B1 + (lane + 1) * 32'h85EB_CA6B + seed;
    h = h ^ (h >> 15);
    h = h * 32'h2C1B_3C6D;
    h = h ^ (h >> 12);
    return h[15:0];
  endfunction

  longint sent = 0, received = 0;
  int word_errors = 0;

  always @(negedge clk_tx) begin
    for (int lane = 0; lane < Lanes; lane++) tx_data[lane] = user_word(sent, lane);
    if (tx_ready) sent++;
  end

  always @(negedge clk_rx) begin
    if (rx_valid) begin
      for (int lane = 0; lane < Lanes; lane++) begin
        if (rx_data[lane] != user_word(received, lane)) begin
          word_errors++;
          if (word_errors <= 5)
            $display("word %0d lane %0d: got %h, sent %h", received, lane, rx_data[lane],
                     user_word(received, lane));
        end
      end
      received++;
    end
  end

  // sampling distance from each eye centre, in UI
  function automatic real circular_ui(real phase_ps, real centre_ps);
    real distance;
    distance = phase_ps - centre_ps;
    distance = distance - 500.0 * $floor(distance / 500.0);
    if (distance > 250.0) distance = 500.0 - distance;
    return distance / 500.0;
  endfunction

  function automatic real centre_error_ui(int lane, output real rise_ui, output real fall_ui);
    real rising_ps, skew_ps;
    skew_ps = real'(data_delay_fs + lane_skew_fs[lane]) / 1000.0;
    rising_ps = clock_path_ps(int'(rx_dsk[lane]), int'(rx_dcc[lane])) - skew_ps;
    rise_ui = circular_ui(rising_ps, real'(centre_rise_fs) / 1000.0);
    fall_ui = circular_ui(rising_ps + duty_path_ps(lane, int'(rx_dsk[lane]), int'(rx_dcc[lane])),
                          real'(centre_fall_fs) / 1000.0);
    return (rise_ui > fall_ui) ? rise_ui : fall_ui;
  endfunction

  logic track = 1'b0;

  task automatic sample_centres();
    real rise_ui, fall_ui, worst;
    for (int lane = 0; lane < Lanes; lane++) begin
      worst = centre_error_ui(lane, rise_ui, fall_ui);
      if (worst > worst_centre_ui) begin
        worst_centre_ui = worst;
        worst_where = $sformatf("cycle %0d lane %0d dsk %0d dcc %0d rise %.4f fall %.4f scale %.4f edges %0d %0d %0d %0d",
                                longint'($time) / 8000, lane, rx_dsk[lane], rx_dcc[lane], rise_ui, fall_ui, scale,
                                lane_edges[lane][0], lane_edges[lane][2], lane_edges[lane][1],
                                lane_edges[lane][3]);
      end
      if (lane == trace_lane)
        $display("trace %0d dsk %0d dcc %0d rise %.4f fall %.4f scale %.5f edges %0d %0d %0d %0d", longint'($time) / 8000,
                 rx_dsk[lane], rx_dcc[lane], rise_ui, fall_ui, scale, lane_edges[lane][0],
                 lane_edges[lane][2], lane_edges[lane][1], lane_edges[lane][3]);
      if (rise_ui > worst_rise_ui) worst_rise_ui = rise_ui;
      if (fall_ui > worst_fall_ui) worst_fall_ui = fall_ui;
    end
    centre_samples++;
  endtask

  // words into each window at which every engine was done, the worst window kept
  int window_words_used = 0, window_count = 0;
  logic window_open = 1'b0;
  always @(negedge clk_rx) begin
    if (u_chiplet.rx_state == RxWindowSt) begin
      if (u_chiplet.window) begin
        window_open = 1'b1;
        window_count = 0;
      end
      window_count++;
      if (window_open && !(|u_chiplet.train_busy) && !u_chiplet.window) begin
        if (window_count > window_words_used) window_words_used = window_count;
        window_open = 1'b0;
      end
    end
  end

  // windows and drift
  int windows_done = 0;
  int drift_left = 0, drift_half = 0, drift_count = 0, drift_done = 0;
  real drift_step = 0.0;
  real duty_step_fs = 0.0;
  rx_state_e last_state = RxOffSt;

  always @(negedge clk_rx) begin
    if (last_state == RxWindowSt && u_chiplet.rx_state == RxDataSt) begin
      windows_done++;
      if (track) sample_centres();
      if (drift_left > 0) drift_count = drift_half;
    end
    if (drift_count > 0) begin
      drift_count--;
      if (drift_count == 0) begin
        scale = scale + drift_step;
        duty_shift_fs = duty_shift_fs + duty_step_fs;
        drift_left--;
        drift_done++;
        if (track) sample_centres();
      end
    end
    last_state = u_chiplet.rx_state;
  end

  // checks
  task automatic check(string name, logic pass, string detail);
    checks++;
    if (!pass) failures++;
    $display("check %s %s %s", name, pass ? "ok" : "FAIL", detail);
  endtask

  task automatic write_reg(string die, int address, int value);
    if (die == "tx") begin
      @(negedge clk_tx);
      tx_we = 1'b1; tx_addr = 10'(address); tx_wdata = value;
      @(negedge clk_tx);
      tx_we = 1'b0;
    end else begin
      @(negedge clk_rx);
      rx_we = 1'b1; rx_addr = 10'(address); rx_wdata = value;
      @(negedge clk_rx);
      rx_we = 1'b0;
    end
  endtask

  task automatic wait_cycles(int count);
    repeat (count) @(negedge clk_rx);
  endtask

  // case input
  task automatic read_ints(string name, output int values [], input int count);
    int file, status;
    values = new[count];
    file = $fopen({folder, "/", name}, "r");
    if (file == 0) $fatal(1, "no file %s/%s", folder, name);
    for (int i = 0; i < count; i++) begin
      status = $fscanf(file, "%d", values[i]);
      if (status != 1) $fatal(1, "%s/%s: value %0d unreadable", folder, name, i);
    end
    $fclose(file);
  endtask

  initial begin
    int values [];
    if (!$value$plusargs("case=%s", folder)) $fatal(1, "no +case=FOLDER");
    read_ints("delay_fs.txt", values, 256);
    foreach (delay_fs[i]) delay_fs[i] = values[i];
    read_ints("duty_fs.txt", values, 256);
    foreach (duty_fs[i]) duty_fs[i] = values[i];
    read_ints("dcc_fs.txt", values, 64);
    foreach (dcc_fs[i]) dcc_fs[i] = values[i];
    read_ints("dcc_rise_fs.txt", values, 64);
    foreach (dcc_rise_fs[i]) dcc_rise_fs[i] = values[i];
    read_ints("threshold_rise.txt", values, 500);
    foreach (threshold_rise[i]) threshold_rise[i] = values[i];
    read_ints("threshold_fall.txt", values, 500);
    foreach (threshold_fall[i]) threshold_fall[i] = values[i];
    read_ints("scalars.txt", values, 5);
    data_delay_fs = values[0]; centre_rise_fs = values[1];
    centre_fall_fs = values[2]; seed = values[3]; rx_clock_fs = values[4];
    read_ints("lanes.txt", values, 4 * Lanes);
    for (int lane = 0; lane < Lanes; lane++) begin
      lane_skew_fs[lane] = values[4*lane];
      lane_duty_fs[lane] = values[4*lane+1];
      lane_closed[lane]  = values[4*lane+2];
      lane_phase[lane]   = values[4*lane+3];
    end
  end

  // command script
  initial begin
    int file, status, a, b, c, d;
    string op, text;
    real rise_ui, fall_ui, worst;
    #1;
    file = $fopen({folder, "/commands.txt"}, "r");
    if (file == 0) $fatal(1, "no commands in %s", folder);
    #100000 rst_n = 1'b1;
    forever begin
      status = $fscanf(file, "%s", op);
      if (status != 1 || op == "end") break;
      if (op == "write") begin
        status = $fscanf(file, "%s %d %d", text, a, b);
        write_reg(text, a, b);
      end else if (op == "wait") begin
        status = $fscanf(file, "%d", a);
        wait_cycles(a);
      end else if (op == "until") begin
        // until STATE MAX: the receive sequencer reaches STATE within MAX cycles
        status = $fscanf(file, "%d %d", a, b);
        c = 0;
        while (int'(u_chiplet.rx_state) != a && c < b) begin
          @(negedge clk_rx);
          c++;
        end
        check($sformatf("reach_state_%0d", a), int'(u_chiplet.rx_state) == a,
              $sformatf("after %0d cycles (state %0d, expired %0d)", c, u_chiplet.rx_state,
                        u_chiplet.expired));
      end else if (op == "scale") begin
        // scale PPB DUTY_FS: the clock path's scale and the duty error's shift
        status = $fscanf(file, "%d %d", a, b);
        scale = 1.0 + real'(a) * 1.0e-9;
        duty_shift_fs = real'(b);
      end else if (op == "drift") begin
        // drift STEP_PPB WINDOWS HALF DUTY_STEP_FS: one step a window, half a data period after it
        status = $fscanf(file, "%d %d %d %d", a, b, c, d);
        drift_step = real'(a) * 1.0e-9;
        duty_step_fs = real'(d);
        drift_half = c;
        drift_left = b;
        drift_done = 0;
        while (drift_left > 0 && u_chiplet.rx_state != RxFailSt) @(negedge clk_rx);
        check("drift_steps", drift_done == b, $sformatf("%0d of %0d steps, scale %.4f, state %0d, expired %0d, no_eye %h", drift_done, b, scale, u_chiplet.rx_state, u_chiplet.expired, u_chiplet.no_eye));
      end else if (op == "windows") begin
        status = $fscanf(file, "%d", a);
        b = windows_done + a;
        while (windows_done < b && u_chiplet.rx_state != RxFailSt) @(negedge clk_rx);
        check($sformatf("windows_%0d", a), windows_done >= b, $sformatf("%0d windows in all", windows_done));
      end else if (op == "track") begin
        status = $fscanf(file, "%d", a);
        track = (a != 0);
      end else if (op == "block") begin
        status = $fscanf(file, "%d", a);
        fwd_block = (a != 0);
      end else if (op == "trained") begin
        // trained MILLI_UI DUTY_FS LANES: the lanes in the mask centred and their duty trimmed
        status = $fscanf(file, "%d %d %d", a, b, c);
        for (int lane = 0; lane < Lanes; lane++) begin
          real duty_left;
          if (((c >> lane) & 1) == 0) continue;
          worst = centre_error_ui(lane, rise_ui, fall_ui);
          duty_left = duty_left_fs(lane, int'(rx_dsk[lane]), int'(rx_dcc[lane]));
          check($sformatf("centred_lane_%0d", lane), worst * 1000.0 <= real'(a),
                $sformatf("dsk %0d dcc %0d rise %.4f UI fall %.4f UI duty left %.1f ps", rx_dsk[lane],
                          rx_dcc[lane], rise_ui, fall_ui, duty_left / 1000.0));
          if (b >= 0)
            check($sformatf("duty_lane_%0d", lane), (duty_left < 0 ? -duty_left : duty_left) <= real'(b),
                  $sformatf("%.1f ps", duty_left / 1000.0));
        end
      end else if (op == "flags") begin
        // flags NO_EYE DUTY_OUT_OF_RANGE: the lanes flagged, as masks
        status = $fscanf(file, "%d %d", a, b);
        check("no_eye", int'(u_chiplet.no_eye) == a, $sformatf("lanes %h, expected %h", u_chiplet.no_eye, a));
        check("duty_out_of_range", int'(u_chiplet.out_of_range) == b,
              $sformatf("lanes %h, expected %h", u_chiplet.out_of_range, b));
      end else if (op == "dcc") begin
        // dcc LANE CODE: the lane's duty code
        status = $fscanf(file, "%d %d", a, b);
        check($sformatf("dcc_lane_%0d", a), int'(rx_dcc[a]) == b, $sformatf("code %0d, expected %0d", rx_dcc[a], b));
      end else if (op == "expired") begin
        status = $fscanf(file, "%d", a);
        check("expired_state", int'(u_chiplet.expired) == a,
              $sformatf("state %0d, expected %0d", u_chiplet.expired, a));
      end else if (op == "register") begin
        // register ADDRESS MASK VALUE on the receiving die
        status = $fscanf(file, "%d %d %d", a, b, c);
        @(negedge clk_rx);
        rx_addr = 10'(a);
        @(negedge clk_rx);
        @(negedge clk_rx);
        check($sformatf("register_%0h", a), (int'(rx_rdata) & b) == c,
              $sformatf("read %h, mask %h, expected %h", rx_rdata, b, c));
      end else if (op == "stream") begin
        // stream MIN: at least MIN words received whole, none lost or added
        status = $fscanf(file, "%d", a);
        check("stream", word_errors == 0 && received >= a && sent - received <= 16 && sent >= received,
              $sformatf("sent %0d received %0d word errors %0d", sent, received, word_errors));
      end else if (op == "counts") begin
        status = $fscanf(file, "%d", a);
        check("checker_counts", counts_wrong == 0 && counts_compared >= a,
              $sformatf("%0d compared, %0d wrong, %0d dirty seeds", counts_compared, counts_wrong,
                        seeds_skipped));
      end else if (op == "centre") begin
        status = $fscanf(file, "%d", a);
        check("centre_drift", worst_centre_ui * 1000.0 <= real'(a) && centre_samples > 0,
              $sformatf("worst %.4f UI over %0d samples", worst_centre_ui, centre_samples));
      end else if (op == "hops") begin
        status = $fscanf(file, "%d", a);
        b = 0;
        for (int lane = 0; lane < Lanes; lane++) b += int'(lane_hops[lane]);
        check("hops", b >= a, $sformatf("%0d hops", b));
      end else if (op == "duty_middle") begin
        // every lane's duty code is the middle of the codes that read zero difference
        for (int lane = 0; lane < Lanes; lane++) begin
          int low, high, code;
          low  = int'(zero_low[lane]);
          high = int'(zero_high[lane]);
          code = int'(duty_code[lane]);
          check($sformatf("duty_middle_lane_%0d", lane), code == (low + high) >>> 1 && (high - low >= 1 || low - high >= 1),
                $sformatf("code %0d, zero from %0d to %0d", code, low, high));
        end
      end else if (op == "swept") begin
        // swept LANE: the lane's deskew code has been to the top of the range
        status = $fscanf(file, "%d", a);
        check($sformatf("swept_lane_%0d", a), highest_code[a] == 255, $sformatf("highest code %0d", highest_code[a]));
      end else if (op == "apart") begin
        // some lanes took an eye one UI from the others'
        a = 255; b = 0;
        for (int lane = 0; lane < Lanes; lane++) begin
          if (int'(rx_dsk[lane]) < a) a = int'(rx_dsk[lane]);
          if (int'(rx_dsk[lane]) > b) b = int'(rx_dsk[lane]);
        end
        check("eyes_apart", 2 * (b - a) >= int'(lane_ui[0]),
              $sformatf("deskew codes %0d to %0d, one UI %0d codes", a, b, lane_ui[0]));
      end else if (op == "wraps") begin
        // wraps EARLIER LATER: the lanes in each mask wrapped their bit offset that way
        status = $fscanf(file, "%d %d", a, b);
        check("wraps_earlier", (int'(wrapped_earlier) & a) == a,
              $sformatf("lanes %h wrapped 15 to 0, expected at least %h", wrapped_earlier, a));
        check("wraps_later", (int'(wrapped_later) & b) == b,
              $sformatf("lanes %h wrapped 0 to 15, expected at least %h", wrapped_later, b));
      end else if (op == "slip") begin
        // slip LANE EDGES: the lane loses EDGES forwarded clock edges (gains, if negative) at its next code change
        status = $fscanf(file, "%d %d", a, b);
        slip_edges[a] = b;
      end else if (op == "slips") begin
        // slips LANE COUNT: the lane's slip register
        status = $fscanf(file, "%d %d", a, b);
        check($sformatf("slips_lane_%0d", a), int'(lane_slips[a]) == b && slip_edges[a] == 0,
              $sformatf("%0d slips, expected %0d, %0d edges slipped in all", lane_slips[a], b, slipped_edges));
      end else if (op == "pair_error") begin
        // pair_error MASK: the lanes flagged
        status = $fscanf(file, "%d", a);
        check("pair_error", int'(u_chiplet.pair_error) == a, $sformatf("lanes %h, expected %h", u_chiplet.pair_error, a));
      end else if (op == "resync") begin
        // the user stream starts again from the word that the transmitter takes next
        received = sent;
      end else if (op == "unswept") begin
        foreach (highest_code[i]) highest_code[i] = int'(rx_dsk[i]);
      end else if (op == "window_words") begin
        // window_words MAX: every window's engines were done within MAX words
        status = $fscanf(file, "%d", a);
        check("window_words", window_words_used > 0 && window_words_used <= a,
              $sformatf("worst window done after %0d words", window_words_used));
      end else if (op == "no_words") begin
        check("no_words", received == 0, $sformatf("%0d words received", received));
      end else if (op == "report") begin
        for (int lane = 0; lane < Lanes; lane++)
          $display("lane %0d dsk %0d dcc %0d edges %0d %0d %0d %0d ui %0d offset %0d delay %0d hops %0d flags %0d %0d %0d",
                   lane, rx_dsk[lane], rx_dcc[lane], lane_edges[lane][0], lane_edges[lane][2],
                   lane_edges[lane][1], lane_edges[lane][3], lane_ui[lane],
                   lane_offset[lane], lane_delay[lane], lane_hops[lane],
                   u_chiplet.no_eye[lane], u_chiplet.out_of_range[lane], u_chiplet.lane_timeout[lane]);
        $display("receiver state %0d expired %0d cycle %0d", u_chiplet.rx_state, u_chiplet.expired,
                 longint'($time) / 8000);
      end else begin
        $fatal(1, "unknown command %s", op);
      end
    end
    $display("tb_checks %0d", checks);
    $display("tb_failures %0d", failures + (counts_wrong > 0 ? 1 : 0));
    $display("tb_counts_compared %0d", counts_compared);
    $display("tb_counts_wrong %0d", counts_wrong);
    $display("tb_words %0d", received);
    $display("tb_word_errors %0d", word_errors);
    $display("tb_centre_error_ui %.5f", worst_centre_ui);
    $display("tb_centre_samples %0d", centre_samples);
    $display("tb_centre_rise_ui %.5f", worst_rise_ui);
    $display("tb_centre_fall_ui %.5f", worst_fall_ui);
    $display("worst centre %s", worst_where);
    begin
      int hops;
      hops = 0;
      for (int lane = 0; lane < Lanes; lane++) hops += int'(lane_hops[lane]);
      $display("tb_hops %0d", hops);
    end
    $display("tb_window_words %0d", window_words_used);
    $display("tb_cycles %0d", longint'($time) / 8000);
    $finish;
  end

endmodule
