// Training engine of one lane. A full training walks the deskew code down to 0 and
// measures every code up to 255, takes the rising run nearest the middle and the falling
// run nearest that, walks the duty code through zero difference of the two centres and
// centres the deskew code. A window measures the four edges again near their last place,
// moves one duty step, re-centres, and hops one UI when the rising run nears an end.
// Both end with a whole-word check at the final code, and a train request restarts the
// engine from any state.
module hs_train (
  input  logic              clk_i,
  input  logic              rst_ni,
  input  logic              train_i,
  input  logic              window_i,
  input  logic              manual_i,
  input  logic [7:0]        manual_dsk_i,
  input  logic [5:0]        manual_dcc_i,
  // checker
  output logic              check_start_o,
  output logic              check_whole_o,
  input  logic              check_done_i,
  input  logic [15:0]       errors_rise_i,
  input  logic [15:0]       errors_fall_i,
  // codes and results
  output logic [7:0]        dsk_o,
  output logic [5:0]        dcc_o,
  output logic              busy_o,
  output logic              no_eye_o,
  output logic              duty_out_of_range_o,
  output logic              pair_error_o,
  output logic              edge_lost_o,
  output logic [3:0][7:0]   edges_o,
  output logic [7:0]        ui_codes_o,
  output logic [7:0]        width_o,
  output logic [7:0]        hop_count_o,
  output logic              slip_later_o,
  output logic              slip_earlier_o
);

  // a code reaches the checkers through the FIFO and up to four words of delay
  localparam int SettleWords  = 12;
  // narrower runs are chance passes at an eye edge
  localparam int MinRunWidth  = 4;
  localparam int DutyRadius   = 8;
  localparam int WindowRadius = 4;
  localparam int HopRadius    = 12;
  localparam int HopMargin    = 8;

  // edge order: rising low, falling low, rising high, falling high
  localparam int RiseLow = 0, FallLow = 1, RiseHigh = 2, FallHigh = 3;

  typedef enum logic [4:0] {
    IdleSt,
    HomeSt,
    MoveSt,
    SettleSt,
    CheckSt,
    WaitSt,
    SweepSt,
    PickSt,
    EdgeBeginSt,
    EdgeStepSt,
    EdgeMissSt,
    DutyEvalSt,
    DccMoveSt,
    CentreSt,
    HopSt,
    WindowEvalSt,
    MultiplySt,
    DivideSt,
    ManualSt
  } state_e;

  typedef enum logic [2:0] {
    JobSweep,
    JobDuty,
    JobWindow
  } job_e;

  typedef enum logic [2:0] {
    DutyFirst,
    DutyApproach,
    DutyThrough,
    DutyZeroUp,
    DutyZeroDown
  } duty_e;

  state_e      state_q, state_d;
  job_e        job_q, job_d;
  duty_e       duty_q, duty_d;
  logic [7:0]  code_q, code_d, target_q, target_d;
  logic [4:0]  settle_q, settle_d;
  logic        rise_pass_q, rise_pass_d, fall_pass_q, fall_pass_d;

  // sweep runs
  logic        rise_in_q, rise_in_d, fall_in_q, fall_in_d;
  logic        best_ok_q, best_ok_d, next_seen_q, next_seen_d, ui_prev_ok_q, ui_prev_ok_d;
  logic [7:0]  best_low_q, best_low_d, best_high_q, best_high_d, ui_next_q, ui_next_d, ui_prev_q, ui_prev_d;
  logic        prev_ok_q, prev_ok_d, prev_low_ok_q, prev_low_ok_d;
  logic [7:0]  prev_low_q, prev_low_d, prev_high_q, prev_high_d;
  logic        newer_ok_q, newer_ok_d, older_ok_q, older_ok_d, chosen_ok_q, chosen_ok_d;
  logic [7:0]  newer_low_q, newer_low_d, newer_high_q, newer_high_d, older_low_q, older_low_d;
  logic [7:0]  older_high_q, older_high_d, chosen_low_q, chosen_low_d, chosen_high_q, chosen_high_d;
  logic        choose_q, choose_d, choose_again_q, choose_again_d, chosen_ok;
  logic [7:0]  chosen_low, chosen_high;
  logic [7:0]  rise_from_q, rise_from_d, fall_from_q, fall_from_d;
  logic        rise_from_ok_q, rise_from_ok_d, fall_from_ok_q, fall_from_ok_d;

  // edges and search: each edge is looked for where the last one found says it moved
  logic [3:0][7:0] edge_q, edge_d;
  logic [1:0]  edge_index_q, edge_index_d;
  logic signed [8:0] shift_q, shift_d;
  logic [7:0]  predicted;
  logic [9:0]  moved;
  logic        first_q, first_d, first_pass_q, first_pass_d;
  logic        down_q, down_d;
  logic [3:0]  radius_q, radius_d;

  // duty loop
  logic signed [5:0] duty_code_q, duty_code_d;
  logic signed [6:0] duty_target_q, duty_target_d;
  logic              settle_duty_q, settle_duty_d;
  logic signed [5:0] zero_low_q, zero_low_d, zero_high_q, zero_high_d;
  logic              duty_up_q, duty_up_d;
  logic signed [9:0] reading_q, reading_d;

  // results
  logic [7:0]  ui_q, ui_d, width_q, width_d, hop_count_q, hop_count_d;
  logic        no_eye_q, no_eye_d, out_of_range_q, out_of_range_d, pair_error_q, pair_error_d;
  logic        whole_q, whole_d, edge_lost_q, edge_lost_d;
  logic        hop_pending_q, hop_pending_d, hop_up_q, hop_up_d;
  logic        widen_q, widen_d, restore_q, restore_d;
  logic [7:0]  start_q, start_d;
  logic [7:0]  hop_length_q, hop_length_d;
  logic        slip_later_d, slip_earlier_d, slip_later_q, slip_earlier_q;
  logic        check_start_d, check_start_q;

  // hop length by shift and add, then by subtraction
  logic [15:0] remainder_q, remainder_d;
  logic [15:0] quotient_q, quotient_d;
  logic [15:0] multiplicand_q, multiplicand_d;
  logic [7:0]  multiplier_q, multiplier_d;

  function automatic logic signed [9:0] difference(input logic [3:0][7:0] edges);
    difference = $signed({2'b00, edges[FallLow]}) + $signed({2'b00, edges[FallHigh]})
               - $signed({2'b00, edges[RiseLow]}) - $signed({2'b00, edges[RiseHigh]});
  endfunction

  function automatic logic signed [5:0] middle(input logic signed [5:0] a, input logic signed [5:0] b);
    logic signed [6:0] sum;
    sum = {a[5], a} + {b[5], b};
    middle = sum[6:1];
  endfunction

  function automatic logic signed [6:0] wide(input logic signed [5:0] code);
    wide = {code[5], code};
  endfunction

  function automatic logic [9:0] magnitude(input logic signed [9:0] value);
    magnitude = value[9] ? -value : value;
  endfunction

  function automatic logic [8:0] span(input logic [7:0] low, input logic [7:0] high);
    span = {1'b0, low} + {1'b0, high};
  endfunction

  function automatic logic [8:0] distance(input logic [8:0] a, input logic [8:0] b);
    distance = (a > b) ? a - b : b - a;
  endfunction

  assign moved     = {2'b00, edge_q[edge_index_q]} + {shift_q[8], shift_q};
  assign predicted = moved[9] ? 8'd0 : (moved[8] ? 8'd255 : moved[7:0]);

  always_comb begin
    logic       is_low, pass_now, out_of_window;
    logic [8:0] next_code;
    logic signed [6:0] next_duty, next_up, next_down;
    logic [8:0] rise_span;
    logic       run_done, run_low_ok, run_high_ok, fall_done, best_moved;
    logic [7:0] run_low, run_high, fall_low, fall_high;
    logic [9:0] sum;
    logic [8:0] hop_code;
    logic [7:0] found;

    state_d        = state_q;
    job_d          = job_q;
    duty_d         = duty_q;
    code_d         = code_q;
    target_d       = target_q;
    settle_d       = settle_q;
    rise_pass_d    = rise_pass_q;
    fall_pass_d    = fall_pass_q;
    rise_in_d      = rise_in_q;
    best_ok_d      = best_ok_q;
    best_low_d     = best_low_q;
    best_high_d    = best_high_q;
    next_seen_d    = next_seen_q;
    ui_next_d      = ui_next_q;
    ui_prev_ok_d   = ui_prev_ok_q;
    ui_prev_d      = ui_prev_q;
    prev_ok_d      = prev_ok_q;
    prev_low_d     = prev_low_q;
    prev_high_d    = prev_high_q;
    prev_low_ok_d  = prev_low_ok_q;
    newer_ok_d     = newer_ok_q;
    newer_low_d    = newer_low_q;
    newer_high_d   = newer_high_q;
    older_ok_d     = older_ok_q;
    older_low_d    = older_low_q;
    older_high_d   = older_high_q;
    fall_in_d      = fall_in_q;
    rise_from_d    = rise_from_q;
    fall_from_d    = fall_from_q;
    rise_from_ok_d = rise_from_ok_q;
    fall_from_ok_d = fall_from_ok_q;
    edge_d         = edge_q;
    edge_index_d   = edge_index_q;
    shift_d        = shift_q;
    first_d        = first_q;
    first_pass_d   = first_pass_q;
    down_d         = down_q;
    radius_d       = radius_q;
    duty_code_d    = duty_code_q;
    duty_target_d  = duty_target_q;
    settle_duty_d  = settle_duty_q;
    zero_low_d     = zero_low_q;
    zero_high_d    = zero_high_q;
    duty_up_d      = duty_up_q;
    reading_d      = reading_q;
    ui_d           = ui_q;
    width_d        = width_q;
    hop_count_d    = hop_count_q;
    no_eye_d       = no_eye_q;
    out_of_range_d = out_of_range_q;
    pair_error_d   = pair_error_q;
    whole_d        = whole_q;
    edge_lost_d    = edge_lost_q;
    hop_pending_d  = hop_pending_q;
    widen_d        = widen_q;
    restore_d      = restore_q;
    start_d        = start_q;
    hop_up_d       = hop_up_q;
    hop_length_d   = hop_length_q;
    remainder_d    = remainder_q;
    quotient_d     = quotient_q;
    multiplicand_d = multiplicand_q;
    multiplier_d   = multiplier_q;
    slip_later_d   = 1'b0;
    slip_earlier_d = 1'b0;
    check_start_d  = 1'b0;

    is_low        = (edge_index_q == RiseLow[1:0]) || (edge_index_q == FallLow[1:0]);
    pass_now      = edge_index_q[0] ? fall_pass_q : rise_pass_q;
    next_code     = down_q ? {1'b0, code_q} - 9'd1 : {1'b0, code_q} + 9'd1;
    out_of_window = next_code[8] || (distance(next_code, {1'b0, predicted}) > {5'd0, radius_q});
    next_duty     = duty_up_q ? {duty_code_q[5], duty_code_q} + 7'sd1
                              : {duty_code_q[5], duty_code_q} - 7'sd1;
    next_up       = wide(duty_code_q) + 7'sd1;
    next_down     = wide(duty_code_q) - 7'sd1;
    run_done      = 1'b0;
    run_low_ok    = 1'b0;
    run_high_ok   = 1'b0;
    run_low       = '0;
    run_high      = '0;
    fall_done     = 1'b0;
    fall_low      = '0;
    fall_high     = '0;
    best_moved    = 1'b0;
    sum           = '0;
    hop_code      = '0;
    found         = '0;

    // the falling run nearest the rising choice, updated the cycle after a sweep step
    rise_span = span(best_low_q, best_high_q);
    chosen_ok   = chosen_ok_q;
    chosen_low  = chosen_low_q;
    chosen_high = chosen_high_q;
    if (choose_q && choose_again_q) begin
      chosen_ok   = older_ok_q;
      chosen_low  = older_low_q;
      chosen_high = older_high_q;
    end
    if (choose_q && newer_ok_q && (!chosen_ok || distance(span(newer_low_q, newer_high_q), rise_span)
                                                 < distance(span(chosen_low, chosen_high), rise_span))) begin
      chosen_ok   = 1'b1;
      chosen_low  = newer_low_q;
      chosen_high = newer_high_q;
    end
    chosen_ok_d    = chosen_ok;
    chosen_low_d   = chosen_low;
    chosen_high_d  = chosen_high;
    choose_d       = 1'b0;
    choose_again_d = 1'b0;

    unique case (state_q)
      IdleSt: begin
        if (window_i && !manual_i && !no_eye_q && !pair_error_q) begin
          job_d     = JobWindow;
          start_d   = code_q;
          restore_d = 1'b0;
          if (hop_pending_q) begin
            hop_code = hop_up_q ? {1'b0, code_q} + {1'b0, hop_length_q}
                                : {1'b0, code_q} - {1'b0, hop_length_q};
            target_d = hop_code[8] ? (hop_up_q ? 8'd255 : 8'd0) : hop_code[7:0];
            state_d  = HopSt;
          end else begin
            radius_d     = widen_q ? HopRadius[3:0] : WindowRadius[3:0];
            widen_d      = 1'b0;
            edge_index_d = '0;
            shift_d      = '0;
            state_d      = EdgeBeginSt;
          end
        end
      end

      ManualSt: begin
        if (code_q != target_q) code_d = (code_q < target_q) ? code_q + 8'd1 : code_q - 8'd1;
        if (wide(duty_code_q) != duty_target_q)
          duty_code_d = (wide(duty_code_q) < duty_target_q) ? duty_code_q + 6'sd1 : duty_code_q - 6'sd1;
        if (code_q == target_q && wide(duty_code_q) == duty_target_q) state_d = IdleSt;
      end

      // walk to code 0, then measure every code on the way up
      HomeSt: begin
        if (code_q == 8'd0) begin
          target_d = '0;
          state_d  = MoveSt;
        end else begin
          code_d = code_q - 8'd1;
        end
      end

      // measurement: move, settle, seed and count
      MoveSt: begin
        if (code_q == target_q) begin
          settle_d = '0;
          state_d  = SettleSt;
        end else begin
          code_d = (code_q < target_q) ? code_q + 8'd1 : code_q - 8'd1;
        end
      end
      SettleSt: begin
        settle_d = settle_q + 5'd1;
        if (settle_q + 5'd1 >= SettleWords[4:0]) begin
          check_start_d = 1'b1;
          state_d       = CheckSt;
        end
      end
      CheckSt: state_d = WaitSt;
      WaitSt: begin
        if (check_done_i && whole_q) begin
          // the whole word fails: paired eyes a bit apart if the falling slicer alone reads clean
          whole_d = 1'b0;
          if (errors_rise_i != 16'd0) begin
            if (errors_fall_i == 16'd0) pair_error_d = 1'b1;
            else                        no_eye_d     = 1'b1;
          end
          state_d = IdleSt;
        end else if (check_done_i) begin
          rise_pass_d = (errors_rise_i == 16'd0);
          fall_pass_d = (errors_fall_i == 16'd0);
          if (job_q == JobSweep) state_d = SweepSt;
          else                   state_d = EdgeStepSt;
        end
      end

      // runs are picked as the sweep passes them: the rising run nearest the middle, the falling
      // run nearest it, and the neighbour runs that give one UI
      SweepSt: begin
        if (rise_pass_q && !rise_in_q) begin
          rise_in_d      = 1'b1;
          rise_from_d    = code_q;
          rise_from_ok_d = (code_q != 8'd0);
        end
        if (!rise_pass_q && rise_in_q) begin
          rise_in_d = 1'b0;
          if (code_q - rise_from_q >= MinRunWidth[7:0]) begin
            run_done    = 1'b1;
            run_low     = rise_from_q;
            run_high    = code_q - 8'd1;
            run_low_ok  = rise_from_ok_q;
            run_high_ok = 1'b1;
          end
        end
        // a rising run still open at the top has a start but no end
        if (code_q == 8'd255 && rise_pass_q && rise_in_q && 9'd256 - rise_from_q >= MinRunWidth[8:0]) begin
          run_done    = 1'b1;
          run_low     = rise_from_q;
          run_high    = 8'd255;
          run_low_ok  = rise_from_ok_q;
          run_high_ok = 1'b0;
        end
        if (fall_pass_q && !fall_in_q) begin
          fall_in_d      = 1'b1;
          fall_from_d    = code_q;
          fall_from_ok_d = (code_q != 8'd0);
        end
        if (!fall_pass_q && fall_in_q) begin
          fall_in_d = 1'b0;
          if (code_q - fall_from_q >= MinRunWidth[7:0] && fall_from_ok_q) begin
            fall_done = 1'b1;
            fall_low  = fall_from_q;
            fall_high = code_q - 8'd1;
          end
        end

        if (run_done) begin
          if (best_ok_q && !next_seen_q) begin
            next_seen_d = 1'b1;
            ui_next_d   = run_low - best_low_q;
          end
          if (run_low_ok && run_high_ok
              && (!best_ok_q || distance(span(run_low, run_high), 9'd255)
                                < distance(span(best_low_q, best_high_q), 9'd255))) begin
            best_ok_d    = 1'b1;
            best_low_d   = run_low;
            best_high_d  = run_high;
            best_moved   = 1'b1;
            next_seen_d  = 1'b0;
            ui_prev_ok_d = prev_ok_q;
            ui_prev_d    = prev_low_ok_q ? run_low - prev_low_q : run_high - prev_high_q;
          end
          prev_ok_d     = 1'b1;
          prev_low_d    = run_low;
          prev_high_d   = run_high;
          prev_low_ok_d = run_low_ok;
        end

        // the two newest falling runs, from which a new rising choice takes its falling run
        if (fall_done) begin
          older_ok_d   = newer_ok_q;
          older_low_d  = newer_low_q;
          older_high_d = newer_high_q;
          newer_ok_d   = 1'b1;
          newer_low_d  = fall_low;
          newer_high_d = fall_high;
        end
        // the falling choice follows in the next cycle, from registered runs
        choose_d       = best_moved || (fall_done && best_ok_q);
        choose_again_d = best_moved;

        if (code_q == 8'd255) begin
          state_d = PickSt;
        end else begin
          target_d = code_q + 8'd1;
          state_d  = MoveSt;
        end
      end

      // one UI from the next run's start, else from the run before
      PickSt: begin
        if (!best_ok_q || !(next_seen_q || ui_prev_ok_q) || !chosen_ok) begin
          no_eye_d = 1'b1;
          state_d  = IdleSt;
        end else begin
          edge_d[RiseLow]  = best_low_q;
          edge_d[RiseHigh] = best_high_q;
          edge_d[FallLow]  = chosen_low;
          edge_d[FallHigh] = chosen_high;
          ui_d             = next_seen_q ? ui_next_q : ui_prev_q;
          job_d            = JobDuty;
          duty_d           = DutyFirst;
          radius_d         = DutyRadius[3:0];
          edge_index_d     = '0;
          shift_d          = '0;
          state_d          = EdgeBeginSt;
        end
      end

      // search one edge outward from where it was
      EdgeBeginSt: begin
        target_d = predicted;
        first_d  = 1'b1;
        state_d  = MoveSt;
      end
      EdgeStepSt: begin
        if (first_q) begin
          first_d      = 1'b0;
          first_pass_d = pass_now;
          down_d       = is_low ? pass_now : !pass_now;
          next_code    = (is_low ? pass_now : !pass_now) ? {1'b0, code_q} - 9'd1
                                                         : {1'b0, code_q} + 9'd1;
          if (next_code[8]) begin
            no_eye_d = 1'b1;
            state_d  = IdleSt;
          end else begin
            target_d = next_code[7:0];
            state_d  = MoveSt;
          end
        end else if (pass_now != first_pass_q) begin
          found                = pass_now ? code_q : (down_q ? code_q + 8'd1 : code_q - 8'd1);
          edge_d[edge_index_q] = found;
          edge_index_d         = edge_index_q + 2'd1;
          shift_d              = $signed({1'b0, found}) - $signed({1'b0, edge_q[edge_index_q]});
          if (edge_index_q != 2'd3) state_d = EdgeBeginSt;
          else if (job_q == JobDuty) state_d = DutyEvalSt;
          else                       state_d = WindowEvalSt;
        end else if (out_of_window) begin
          // a window that misses an edge returns to the code it started from and searches
          // wider next time; only a miss at the widest search loses the eye
          if (job_q == JobWindow && radius_q < HopRadius[3:0]) begin
            widen_d     = 1'b1;
            restore_d   = 1'b1;
            edge_lost_d = 1'b1;
            state_d     = EdgeMissSt;
          end else begin
            no_eye_d = 1'b1;
            state_d  = IdleSt;
          end
        end else begin
          target_d = next_code[7:0];
          state_d  = MoveSt;
        end
      end

      // the edges not found keep their predictions for the wider search of the next window
      EdgeMissSt: begin
        edge_d[edge_index_q] = predicted;
        edge_index_d         = edge_index_q + 2'd1;
        if (edge_index_q == 2'd3) state_d = CentreSt;
      end

      // duty loop, one corrector step at a time
      DutyEvalSt: begin
        reading_d     = difference(edge_q);
        duty_target_d = next_duty;
        settle_duty_d = 1'b0;
        state_d       = DccMoveSt;
        unique case (duty_q)
          DutyFirst: begin
            if (difference(edge_q) == 10'sd0) begin
              zero_low_d    = duty_code_q;
              zero_high_d   = duty_code_q;
              duty_up_d     = 1'b1;
              duty_target_d = next_up;
              duty_d        = DutyZeroUp;
            end else begin
              duty_up_d     = (difference(edge_q) > 10'sd0);
              duty_target_d = (difference(edge_q) > 10'sd0) ? next_up : next_down;
              duty_d        = DutyApproach;
            end
          end
          DutyApproach: begin
            if (difference(edge_q) == 10'sd0) begin
              zero_low_d  = duty_code_q;
              zero_high_d = duty_code_q;
              duty_d      = DutyThrough;
            end else if ((difference(edge_q) > 10'sd0) != duty_up_q) begin
              // through the sign change with no zero: keep the smaller reading
              duty_target_d = (magnitude(reading_q) < magnitude(difference(edge_q)))
                            ? (duty_up_q ? next_down : next_up) : wide(duty_code_q);
              settle_duty_d = 1'b1;
            end
          end
          DutyThrough, DutyZeroUp: begin
            if (difference(edge_q) == 10'sd0) begin
              zero_high_d = duty_code_q;
            end else if (duty_q == DutyZeroUp) begin
              duty_up_d     = 1'b0;
              duty_d        = DutyZeroDown;
              duty_target_d = wide(zero_low_q) - 7'sd1;
            end else begin
              duty_target_d = wide(middle(zero_low_q, zero_high_q));
              settle_duty_d = 1'b1;
            end
          end
          DutyZeroDown: begin
            if (difference(edge_q) == 10'sd0) begin
              zero_low_d = duty_code_q;
            end else begin
              duty_target_d = wide(middle(zero_low_q, zero_high_q));
              settle_duty_d = 1'b1;
            end
          end
          default: ;
        endcase
      end

      DccMoveSt: begin
        if (duty_target_q > 7'sd31 || duty_target_q < -7'sd31) begin
          // the corrector ends before the difference went through zero
          if (duty_q == DutyFirst || duty_q == DutyApproach) begin
            out_of_range_d = 1'b1;
            state_d        = CentreSt;
          end else if (duty_q == DutyZeroUp) begin
            duty_up_d     = 1'b0;
            duty_d        = DutyZeroDown;
            duty_target_d = wide(zero_low_q) - 7'sd1;
          end else begin
            duty_target_d = wide(middle(zero_low_q, zero_high_q));
            settle_duty_d = 1'b1;
          end
        end else if (wide(duty_code_q) != duty_target_q) begin
          duty_code_d = (wide(duty_code_q) < duty_target_q) ? duty_code_q + 6'sd1 : duty_code_q - 6'sd1;
        end else if (settle_duty_q) begin
          state_d = CentreSt;
        end else begin
          radius_d     = DutyRadius[3:0];
          edge_index_d = '0;
          shift_d      = '0;
          state_d      = EdgeBeginSt;
        end
      end

      // deskew code nearest both centres
      CentreSt: begin
        sum      = {2'b0, edge_q[0]} + {2'b0, edge_q[1]} + {2'b0, edge_q[2]} + {2'b0, edge_q[3]} + 10'd2;
        target_d = restore_q ? start_q : sum[9:2];
        if (job_q != JobWindow) width_d = edge_q[RiseHigh] - edge_q[RiseLow];
        if (code_q == target_d) begin
          whole_d  = 1'b1;
          settle_d = '0;
          state_d  = SettleSt;
        end else begin
          code_d = (code_q < target_d) ? code_q + 8'd1 : code_q - 8'd1;
        end
      end

      // one UI toward the middle, then search the edges where the hop put them
      HopSt: begin
        if (code_q == target_q) begin
          shift_d        = hop_up_q ? $signed({1'b0, hop_length_q}) : -$signed({1'b0, hop_length_q});
          slip_later_d   = hop_up_q;
          slip_earlier_d = !hop_up_q;
          // a search that misses after the hop comes back here, not to the code before it
          start_d        = code_q;
          hop_pending_d  = 1'b0;
          hop_count_d    = hop_count_q + 8'd1;
          radius_d       = HopRadius[3:0];
          edge_index_d   = '0;
          state_d        = EdgeBeginSt;
        end else begin
          code_d = (code_q < target_q) ? code_q + 8'd1 : code_q - 8'd1;
        end
      end

      WindowEvalSt: begin
        if (edge_q[RiseLow] <= HopMargin[7:0] || edge_q[RiseHigh] >= 8'(255 - HopMargin)) begin
          hop_up_d       = (edge_q[RiseLow] <= HopMargin[7:0]);
          remainder_d    = {8'd0, width_q >> 1};
          multiplicand_d = {8'd0, ui_q};
          multiplier_d   = edge_q[RiseHigh] - edge_q[RiseLow];
          quotient_d     = '0;
          state_d        = MultiplySt;
        end else begin
          state_d = CentreSt;
        end
        if (difference(edge_q) > 10'sd0 && duty_code_q < 6'sd31)  duty_code_d = duty_code_q + 6'sd1;
        if (difference(edge_q) < 10'sd0 && duty_code_q > -6'sd31) duty_code_d = duty_code_q - 6'sd1;
      end

      // hop length = ui_codes * width now / width at training, rounded
      MultiplySt: begin
        if (multiplier_q == 8'd0) begin
          state_d = DivideSt;
        end else begin
          if (multiplier_q[0]) remainder_d = remainder_q + multiplicand_q;
          multiplicand_d = multiplicand_q << 1;
          multiplier_d   = multiplier_q >> 1;
        end
      end
      DivideSt: begin
        if (remainder_q >= {8'd0, width_q} && width_q != 8'd0) begin
          remainder_d = remainder_q - {8'd0, width_q};
          quotient_d  = quotient_q + 16'd1;
        end else begin
          hop_length_d  = (quotient_q > 16'd255) ? 8'd255 : quotient_q[7:0];
          hop_pending_d = 1'b1;
          state_d       = CentreSt;
        end
      end

      default: state_d = IdleSt;
    endcase

    // a request to train restarts the lane from any state
    if (train_i) begin
      no_eye_d       = 1'b0;
      out_of_range_d = 1'b0;
      pair_error_d   = 1'b0;
      edge_lost_d    = 1'b0;
      hop_pending_d  = 1'b0;
      widen_d        = 1'b0;
      restore_d      = 1'b0;
      whole_d        = 1'b0;
      slip_later_d   = 1'b0;
      slip_earlier_d = 1'b0;
      check_start_d  = 1'b0;
      if (manual_i) begin
        target_d      = manual_dsk_i;
        duty_target_d = manual_dcc_i[5] ? -$signed({2'b0, manual_dcc_i[4:0]})
                                        : $signed({2'b0, manual_dcc_i[4:0]});
        state_d       = ManualSt;
      end else begin
        job_d        = JobSweep;
        rise_in_d    = 1'b0;
        fall_in_d    = 1'b0;
        best_ok_d    = 1'b0;
        next_seen_d  = 1'b0;
        ui_prev_ok_d = 1'b0;
        prev_ok_d    = 1'b0;
        newer_ok_d   = 1'b0;
        older_ok_d   = 1'b0;
        chosen_ok_d  = 1'b0;
        choose_d     = 1'b0;
        state_d      = HomeSt;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q        <= IdleSt;
      job_q          <= JobSweep;
      duty_q         <= DutyFirst;
      code_q         <= '0;
      target_q       <= '0;
      settle_q       <= '0;
      rise_pass_q    <= 1'b0;
      fall_pass_q    <= 1'b0;
      rise_in_q      <= 1'b0;
      best_ok_q      <= 1'b0;
      best_low_q     <= '0;
      best_high_q    <= '0;
      next_seen_q    <= 1'b0;
      ui_next_q      <= '0;
      ui_prev_ok_q   <= 1'b0;
      ui_prev_q      <= '0;
      prev_ok_q      <= 1'b0;
      prev_low_q     <= '0;
      prev_high_q    <= '0;
      prev_low_ok_q  <= 1'b0;
      newer_ok_q     <= 1'b0;
      newer_low_q    <= '0;
      newer_high_q   <= '0;
      older_ok_q     <= 1'b0;
      older_low_q    <= '0;
      older_high_q   <= '0;
      chosen_ok_q    <= 1'b0;
      choose_q       <= 1'b0;
      choose_again_q <= 1'b0;
      chosen_low_q   <= '0;
      chosen_high_q  <= '0;
      fall_in_q      <= 1'b0;
      rise_from_q    <= '0;
      fall_from_q    <= '0;
      rise_from_ok_q <= 1'b0;
      fall_from_ok_q <= 1'b0;
      edge_q         <= '0;
      edge_index_q   <= '0;
      shift_q        <= '0;
      first_q        <= 1'b0;
      first_pass_q   <= 1'b0;
      down_q         <= 1'b0;
      radius_q       <= '0;
      duty_code_q    <= '0;
      duty_target_q  <= '0;
      settle_duty_q  <= 1'b0;
      zero_low_q     <= '0;
      zero_high_q    <= '0;
      duty_up_q      <= 1'b0;
      reading_q      <= '0;
      ui_q           <= '0;
      width_q        <= '0;
      hop_count_q    <= '0;
      no_eye_q       <= 1'b0;
      out_of_range_q <= 1'b0;
      pair_error_q   <= 1'b0;
      whole_q        <= 1'b0;
      edge_lost_q    <= 1'b0;
      hop_pending_q  <= 1'b0;
      widen_q        <= 1'b0;
      restore_q      <= 1'b0;
      start_q        <= '0;
      hop_up_q       <= 1'b0;
      hop_length_q   <= '0;
      remainder_q    <= '0;
      quotient_q     <= '0;
      multiplicand_q <= '0;
      multiplier_q   <= '0;
      slip_later_q   <= 1'b0;
      slip_earlier_q <= 1'b0;
      check_start_q  <= 1'b0;
    end else begin
      state_q        <= state_d;
      job_q          <= job_d;
      duty_q         <= duty_d;
      code_q         <= code_d;
      target_q       <= target_d;
      settle_q       <= settle_d;
      rise_pass_q    <= rise_pass_d;
      fall_pass_q    <= fall_pass_d;
      rise_in_q      <= rise_in_d;
      best_ok_q      <= best_ok_d;
      best_low_q     <= best_low_d;
      best_high_q    <= best_high_d;
      next_seen_q    <= next_seen_d;
      ui_next_q      <= ui_next_d;
      ui_prev_ok_q   <= ui_prev_ok_d;
      ui_prev_q      <= ui_prev_d;
      prev_ok_q      <= prev_ok_d;
      prev_low_q     <= prev_low_d;
      prev_high_q    <= prev_high_d;
      prev_low_ok_q  <= prev_low_ok_d;
      newer_ok_q     <= newer_ok_d;
      newer_low_q    <= newer_low_d;
      newer_high_q   <= newer_high_d;
      older_ok_q     <= older_ok_d;
      older_low_q    <= older_low_d;
      older_high_q   <= older_high_d;
      chosen_ok_q    <= chosen_ok_d;
      choose_q       <= choose_d;
      choose_again_q <= choose_again_d;
      chosen_low_q   <= chosen_low_d;
      chosen_high_q  <= chosen_high_d;
      fall_in_q      <= fall_in_d;
      rise_from_q    <= rise_from_d;
      fall_from_q    <= fall_from_d;
      rise_from_ok_q <= rise_from_ok_d;
      fall_from_ok_q <= fall_from_ok_d;
      edge_q         <= edge_d;
      edge_index_q   <= edge_index_d;
      shift_q        <= shift_d;
      first_q        <= first_d;
      first_pass_q   <= first_pass_d;
      down_q         <= down_d;
      radius_q       <= radius_d;
      duty_code_q    <= duty_code_d;
      duty_target_q  <= duty_target_d;
      settle_duty_q  <= settle_duty_d;
      zero_low_q     <= zero_low_d;
      zero_high_q    <= zero_high_d;
      duty_up_q      <= duty_up_d;
      reading_q      <= reading_d;
      ui_q           <= ui_d;
      width_q        <= width_d;
      hop_count_q    <= hop_count_d;
      no_eye_q       <= no_eye_d;
      out_of_range_q <= out_of_range_d;
      pair_error_q   <= pair_error_d;
      whole_q        <= whole_d;
      edge_lost_q    <= edge_lost_d;
      hop_pending_q  <= hop_pending_d;
      widen_q        <= widen_d;
      restore_q      <= restore_d;
      start_q        <= start_d;
      hop_up_q       <= hop_up_d;
      hop_length_q   <= hop_length_d;
      remainder_q    <= remainder_d;
      quotient_q     <= quotient_d;
      multiplicand_q <= multiplicand_d;
      multiplier_q   <= multiplier_d;
      slip_later_q   <= slip_later_d;
      slip_earlier_q <= slip_earlier_d;
      check_start_q  <= check_start_d;
    end
  end

  assign dsk_o               = code_q;
  assign dcc_o               = duty_code_q[5] ? {1'b1, 5'(-duty_code_q)} : {1'b0, duty_code_q[4:0]};
  assign busy_o              = (state_q != IdleSt);
  assign no_eye_o            = no_eye_q;
  assign duty_out_of_range_o = out_of_range_q;
  assign pair_error_o        = pair_error_q;
  assign edge_lost_o         = edge_lost_q;
  assign check_whole_o       = whole_q;
  assign edges_o             = edge_q;
  assign ui_codes_o          = ui_q;
  assign width_o             = width_q;
  assign hop_count_o         = hop_count_q;
  assign slip_later_o        = slip_later_q;
  assign slip_earlier_o      = slip_earlier_q;
  assign check_start_o       = check_start_q;

endmodule
