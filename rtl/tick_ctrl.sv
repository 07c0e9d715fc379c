// Bit-cycle sequencer, resolution-time decoder, grader and code loop of the metastable-latch generator.
`timescale 1ns/1ps

module tick_ctrl #(
    parameter int N = 11                // TDC ring stages, odd
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic [7:0]    code_in,
    input  logic          loop_en,
    input  logic [10:0]   threshold,     // margin K in ln units, 4 fraction bits, with the loop on
    input  logic [7:0]    set_len,
    input  logic [N-1:0]  fine,
    input  logic [5:0]    coarse_a,
    input  logic [5:0]    coarse_b,
    input  logic          done,
    input  logic          bit_in,        // latch decision from tick_detect
    output logic          eq,
    output logic          bias,
    output logic          start,
    output logic          inj,
    output logic          clr,
    output logic [7:0]    code,
    output logic [7:0]    code_b,
    output logic          bit_out,
    output logic [10:0]   td,
    output logic          keep,
    output logic          timeout,
    output logic          valid,
    output logic          alarm,
    output logic          set_len_clamped
);

  localparam logic [1:0] RESET   = 2'd0;
  localparam logic [1:0] INJECT  = 2'd1;
  localparam logic [1:0] RESOLVE = 2'd2;
  localparam logic [1:0] CAPTURE = 2'd3;

  localparam int LAP     = 2 * N;       // fine codes a ring period
  localparam int TD_MAX  = 2046;
  localparam int TD_NONE = 2047;        // top code, marks a timeout

  if (N % 2 == 0 || N < 3) begin : g_bad_ring
    $error("tick_ctrl: N must be odd and at least 3");
  end

  // RESET SYNCHRONISER
  // Asserted at once with rst_n, released on the second clock edge after it.
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};
  end

  assign reset_n = reset_pipe[1];

  // PHASE SEQUENCER
  logic [1:0] phase;
  logic [1:0] next_phase;
  logic       inj_hold;                 // high from the inject edge to the next reset edge
  logic       inj_late;                 // inj_hold retimed to the falling edge

  assign next_phase = phase + 2'd1;

  // Phase resets to CAPTURE, so the first edge after release opens a reset phase.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase    <= CAPTURE;
      eq       <= 1'b1;
      clr      <= 1'b1;
      bias     <= 1'b1;
      start    <= 1'b0;
      inj_hold <= 1'b0;
    end else begin
      phase    <= next_phase;
      eq       <= next_phase == RESET;
      clr      <= next_phase == RESET;
      bias     <= next_phase == RESET || next_phase == INJECT;
      start    <= next_phase == RESOLVE || next_phase == CAPTURE;
      inj_hold <= next_phase != RESET;
    end
  end

  always_ff @(negedge clk or negedge reset_n) begin
    if (!reset_n) inj_late <= 1'b0;
    else          inj_late <= inj_hold;
  end

  // inj rises with inj_late half a clock after eq falls and drops with inj_hold at the
  // reset edge. The two flops never change at the same edge, so the AND cannot glitch.
  assign inj = inj_hold & inj_late;

  // CAPTURE AND DONE SYNCHRONISER
  // fine, the coarse counts and bit are static once stop has set done, so only done
  // needs its second flop.
  logic [N-1:0] fine_q;
  logic [5:0]   coarse_a_q;
  logic [5:0]   coarse_b_q;
  logic         bit_q;
  logic         done_meta;
  logic         done_sync;
  logic         sample_ready;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      fine_q       <= '0;
      coarse_a_q   <= '0;
      coarse_b_q   <= '0;
      bit_q        <= 1'b0;
      done_meta    <= 1'b0;
      done_sync    <= 1'b0;
      sample_ready <= 1'b0;
    end else begin
      if (next_phase == CAPTURE) begin
        fine_q       <= fine;
        coarse_a_q   <= coarse_a;
        coarse_b_q   <= coarse_b;
        bit_q        <= bit_in;
        done_meta    <= done;
        sample_ready <= 1'b1;
      end else if (next_phase == INJECT) begin
        sample_ready <= 1'b0;
      end
      if (next_phase == RESET)
        done_sync <= done_meta;
    end
  end

  // DECODE
  // The ring position is counted by ones, so a bubble in the fine code costs one bin.
  // Counter A is read in the half lap farthest from its own edge, counter B in the other.
  logic        lead;                    // first tap, tells the two half laps apart
  int          ones;
  int          position;
  int          offset;
  int          count;
  logic [10:0] decoded;

  assign lead = fine_q[0];

  always_comb begin
    ones = $countones(fine_q);

    if (lead)           position = ones;
    else if (ones == 0) position = 0;
    else                position = LAP - ones;

    offset = (position == 0) ? LAP - 1 : position - 1;

    if (2 * offset >= N && 2 * offset < 3 * N)
      count = LAP * (int'(coarse_a_q) - 1) + position;
    else if (position <= N)
      count = LAP * int'(coarse_b_q) + position;
    else
      count = LAP * (int'(coarse_b_q) - 1) + position;

    if (count < 0)           decoded = 11'd0;
    else if (count > TD_MAX) decoded = 11'(TD_MAX);
    else                     decoded = 11'(count);
  end

  // SAMPLE KINDS
  // Every bit carries the kind it was issued as, because its td reaches the loop one bit
  // after its code was loaded.
  localparam logic [2:0] KIND_NONE  = 3'd0;   // open loop, restart or frozen code
  localparam logic [2:0] KIND_CLIMB = 3'd1;
  localparam logic [2:0] KIND_UPPER = 3'd2;
  localparam logic [2:0] KIND_LOWER = 3'd3;
  localparam logic [2:0] KIND_CAL   = 3'd4;

  localparam int          FRACTION   = 14;             // fraction bits of the tracker position
  localparam logic [21:0] HALF_CODE  = 22'd8192;
  localparam logic [21:0] SPOT_LO    = 22'd8192;       // 0.5
  localparam logic [21:0] SPOT_HI    = 22'd4169728;    // 254.5
  localparam logic [4:0]  FIRST_STEP = 5'd16;
  localparam int          PASS_MIN   = 13;             // 5% of a 256-bit block, rounded up
  localparam logic [11:0] SLOPE_MAX  = 12'hfff;

  // SET LENGTH
  logic [7:0] set_size;
  logic [6:0] half_size;
  logic [7:0] size_seen;

  always_comb begin
    if (set_len < 8'd4)        set_size = 8'd4;
    else if (set_len > 8'd128) set_size = 8'd128;
    else                       set_size = set_len & 8'hfc;
  end

  assign half_size = set_size[7:1];

  // A take that does not restart the climb sees size_seen equal to set_size. The climb and
  // tracker arithmetic is used only in such takes and reads size_seen, to keep the set_len
  // input delay off the wide adders.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      size_seen       <= 8'd0;
      set_len_clamped <= 1'b0;
    end else begin
      size_seen       <= set_size;
      set_len_clamped <= set_len != set_size;
    end
  end

  // LOOP STATE
  logic        restart_pending;
  logic        tracking;
  logic [2:0]  issue_kind, sample_kind;
  logic        issue_epoch, sample_epoch;
  logic [6:0]  issue_distance, sample_distance;

  logic [7:0]  climb_code;
  logic [4:0]  climb_step;
  logic        climb_up;
  logic        climb_epoch;
  logic [7:0]  climb_count;
  logic [18:0] climb_sum;
  logic [18:0] best_sum;
  logic [7:0]  best_code;
  logic        has_best;

  logic [21:0] spot;                    // tracker position x
  logic [13:0] upper_phase, lower_phase; // sigma-delta accumulators
  logic [1:0]  pattern;
  logic [6:0]  upper_count, lower_count;
  logic [17:0] upper_sum, lower_sum;
  logic [10:0] track_sets;
  logic [12:0] settle_count;
  logic [2:0]  block_sets;
  logic [21:0] block_sum;
  logic [25:0] level;                   // eight times the running block sum
  logic        level_valid;
  logic        block_low;               // the last block fell below the level

  logic        cal_burst;
  logic [5:0]  cal_spacing;
  logic [4:0]  cal_index;
  logic [14:0] near_sum, far_sum;
  logic [14:0] near_log, far_log;
  logic        calibrated;
  logic [16:0] far_q6;                  // t_f, 6 fraction bits
  logic [11:0] slope_q6;                // tau/bin, 6 fraction bits

  logic [10:0]        sample_td;      // decoded t_d of the bit being taken
  logic [17:0]        probe_ahead;    // sum of the probe side with this sample
  logic signed [18:0] difference_ahead;
  logic [21:0]        block_ahead;
  logic [18:0]        climb_ahead;
  logic [14:0]        cal_ahead;

  logic        divide_busy;
  logic        divide_commit;
  logic [4:0]  divide_count;
  logic [28:0] quotient;
  logic [15:0] remainder;
  logic [14:0] divisor;
  logic [14:0] far_pending;

  logic [7:0]  timeout_run;
  logic        end_now, end_last;
  logic [7:0]  raw_count;
  logic [8:0]  pass_count;
  logic        low_pass;
  logic        condition_seen;
  logic [7:0]  watch_count;
  logic [7:0]  timeout_count;
  logic        many_timeouts;

  // GRADE
  logic [10:0] threshold_q;
  logic [21:0] rule_q6;
  logic        rule_met;                // decoded t_d against the rule, set at the reset edge
  logic        grade_pass;
  logic        take;

  assign rule_q6    = 22'(far_q6) + 22'((23'(threshold_q) * 23'(slope_q6)) >> 4);
  assign grade_pass = done_sync && (loop_en ? rule_met : sample_td >= threshold);
  assign take       = next_phase == INJECT && sample_ready;

  // LN TABLE
  // Calibration distances in codes, ln(d) with 8 fraction bits.
  function automatic logic [10:0] log_of(logic [6:0] distance);
    case (distance)
      7'd1: return 11'd0; 7'd2: return 11'd177; 7'd3: return 11'd281; 7'd4: return 11'd355;
      7'd5: return 11'd412; 7'd6: return 11'd459; 7'd7: return 11'd498; 7'd8: return 11'd532;
      7'd9: return 11'd562; 7'd10: return 11'd589; 7'd11: return 11'd614; 7'd12: return 11'd636;
      7'd13: return 11'd657; 7'd14: return 11'd676; 7'd15: return 11'd693; 7'd16: return 11'd710;
      7'd17: return 11'd725; 7'd18: return 11'd740; 7'd19: return 11'd754; 7'd20: return 11'd767;
      7'd21: return 11'd779; 7'd22: return 11'd791; 7'd23: return 11'd803; 7'd24: return 11'd814;
      7'd25: return 11'd824; 7'd26: return 11'd834; 7'd27: return 11'd844; 7'd28: return 11'd853;
      7'd29: return 11'd862; 7'd30: return 11'd871; 7'd31: return 11'd879; 7'd32: return 11'd887;
      7'd33: return 11'd895; 7'd34: return 11'd903; 7'd35: return 11'd910; 7'd36: return 11'd917;
      7'd37: return 11'd924; 7'd38: return 11'd931; 7'd39: return 11'd938; 7'd40: return 11'd944;
      7'd41: return 11'd951; 7'd42: return 11'd957; 7'd43: return 11'd963; 7'd44: return 11'd969;
      7'd45: return 11'd975; 7'd46: return 11'd980; 7'd47: return 11'd986; 7'd48: return 11'd991;
      7'd49: return 11'd996; 7'd50: return 11'd1001; 7'd51: return 11'd1007; 7'd52: return 11'd1012;
      7'd53: return 11'd1016; 7'd54: return 11'd1021; 7'd55: return 11'd1026; 7'd56: return 11'd1030;
      7'd57: return 11'd1035; 7'd58: return 11'd1039; 7'd59: return 11'd1044; 7'd60: return 11'd1048;
      7'd61: return 11'd1052; 7'd62: return 11'd1057; 7'd63: return 11'd1061; 7'd64: return 11'd1065;
      7'd65: return 11'd1069; 7'd66: return 11'd1073; 7'd67: return 11'd1076; 7'd68: return 11'd1080;
      7'd69: return 11'd1084; 7'd70: return 11'd1088; 7'd71: return 11'd1091; 7'd72: return 11'd1095;
      7'd73: return 11'd1098; 7'd74: return 11'd1102;
      default: return 11'd0;
    endcase
  endfunction

  // Near group 3 to 6 codes, far group 40 to 74, eight geometric steps each
  function automatic logic [6:0] cal_distance_of(logic far, logic [2:0] step);
    case ({far, step})
      4'h0: return 7'd3;  4'h1: return 7'd3;  4'h2: return 7'd4;  4'h3: return 7'd4;
      4'h4: return 7'd4;  4'h5: return 7'd5;  4'h6: return 7'd5;  4'h7: return 7'd6;
      4'h8: return 7'd40; 4'h9: return 7'd44; 4'ha: return 7'd48; 4'hb: return 7'd52;
      4'hc: return 7'd57; 4'hd: return 7'd62; 4'he: return 7'd68; default: return 7'd74;
    endcase
  endfunction

  // PROBES AND CALIBRATION CODES
  logic [21:0] upper_value, lower_value;
  logic [14:0] upper_next, lower_next;
  logic [7:0]  upper_code, lower_code;
  logic [7:0]  center;
  logic [6:0]  cal_nominal, cal_distance;
  logic [7:0]  cal_room, cal_code;
  logic        cal_up;
  logic        cal_far, cal_upper_first;
  logic [2:0]  cal_step;
  logic        cal_due;
  logic        issue_upper;

  assign upper_value = spot + HALF_CODE;
  assign lower_value = spot - HALF_CODE;
  assign upper_next  = {1'b0, upper_phase} + {1'b0, upper_value[13:0]};
  assign lower_next  = {1'b0, lower_phase} + {1'b0, lower_value[13:0]};
  assign upper_code  = upper_value[21:14] + 8'(upper_next[14]);
  assign lower_code  = lower_value[21:14] + 8'(lower_next[14]);
  assign center      = upper_value[21:14];
  assign issue_upper = !pattern[1];

  assign cal_far         = cal_index[0];
  assign cal_step        = cal_index[4:2];
  assign cal_upper_first = !cal_index[1];
  assign cal_due         = cal_burst ? cal_spacing[0] : cal_spacing == 6'd63;

  // A side without room takes the bit on the other side, and a side short of room uses
  // its whole room, so the ln sums below carry the distances actually used.
  always_comb begin
    cal_nominal = cal_distance_of(cal_far, cal_step);
    cal_up = cal_upper_first;
    if (cal_up && 8'd255 - center < 8'(cal_nominal))  cal_up = 1'b0;
    else if (!cal_up && center < 8'(cal_nominal))   cal_up = 1'b1;
    cal_room = cal_up ? 8'd255 - center : center;
    cal_distance = (cal_room < 8'(cal_nominal)) ? 7'(cal_room) : cal_nominal;
    cal_code = cal_up ? center + 8'(cal_distance) : center - 8'(cal_distance);
  end

  // CLIMB ARITHMETIC
  logic [18:0] climb_total;
  logic        climb_full;
  logic        climb_better;
  logic        climb_fall;
  logic [4:0]  move_step;
  logic        move_up;
  logic [8:0]  move_sum;
  logic [7:0]  move_code;
  logic        move_flip;

  assign climb_total  = climb_ahead;
  assign climb_full   = climb_count + 8'd1 == set_size;
  assign climb_better = !has_best || climb_total > best_sum;
  assign climb_fall   = has_best && climb_total + 19'(size_seen) < best_sum;
  assign move_step    = climb_fall ? climb_step >> 1 : climb_step;
  assign move_up      = climb_fall ? !climb_up : climb_up;

  // The code saturates at the span ends and the climb turns there.
  always_comb begin
    if (move_up) begin
      move_sum  = {1'b0, climb_code} + 9'(move_step);
      move_flip = move_sum > 9'd255;
      move_code = move_flip ? 8'd255 : 8'(move_sum);
    end else begin
      move_sum  = 9'(climb_code);
      move_flip = climb_code < 8'(move_step);
      move_code = move_flip ? 8'd0 : climb_code - 8'(move_step);
    end
  end

  // TRACKER ARITHMETIC
  logic        upper_take, lower_take;
  logic [17:0] upper_sum_next, lower_sum_next;
  logic [6:0]  upper_count_next, lower_count_next;
  logic        track_full;
  logic [3:0]  gain_shift;
  logic [2:0]  size_shift;
  logic signed [18:0] probe_difference;
  logic signed [35:0] spot_step;
  logic signed [35:0] spot_moved;
  logic [21:0] spot_next;
  logic [21:0] block_total;
  logic        block_full;
  logic        tracker_lost;

  assign upper_take       = sample_kind == KIND_UPPER && done_sync && upper_count < half_size;
  assign lower_take       = sample_kind == KIND_LOWER && done_sync && lower_count < half_size;
  assign upper_sum_next   = upper_take ? probe_ahead : upper_sum;
  assign lower_sum_next   = lower_take ? probe_ahead : lower_sum;
  assign upper_count_next = upper_count + 7'(upper_take);
  assign lower_count_next = lower_count + 7'(lower_take);
  assign track_full       = (upper_take || lower_take) && upper_count_next == half_size &&
                            lower_count_next == half_size;

  // The gain shift rises by one each time the sets since the tracker started double, from 2
  // up to 9 at 1024 sets. The sums grow with the set, so log2(set_size/4) is added to it.
  always_comb begin
    if (track_sets >= 11'd1024)     gain_shift = 4'd9;
    else if (track_sets >= 11'd512) gain_shift = 4'd8;
    else if (track_sets >= 11'd256) gain_shift = 4'd7;
    else if (track_sets >= 11'd128) gain_shift = 4'd6;
    else if (track_sets >= 11'd64)  gain_shift = 4'd5;
    else if (track_sets >= 11'd32)  gain_shift = 4'd4;
    else if (track_sets >= 11'd16)  gain_shift = 4'd3;
    else                            gain_shift = 4'd2;

    if (size_seen >= 8'd128)     size_shift = 3'd5;
    else if (size_seen >= 8'd64) size_shift = 3'd4;
    else if (size_seen >= 8'd32) size_shift = 3'd3;
    else if (size_seen >= 8'd16) size_shift = 3'd2;
    else if (size_seen >= 8'd8)  size_shift = 3'd1;
    else                         size_shift = 3'd0;
  end

  // Fourteen fraction bits hold every update exactly, so the position never drifts by rounding.
  always_comb begin
    probe_difference = difference_ahead;
    spot_step        = 36'(probe_difference) <<< (5'(FRACTION) - 5'(gain_shift) - 5'(size_shift));
    spot_moved       = $signed({14'd0, spot}) + spot_step;
    if (spot_moved < $signed({14'd0, SPOT_LO}))      spot_next = SPOT_LO;
    else if (spot_moved > $signed({14'd0, SPOT_HI})) spot_next = SPOT_HI;
    else                                             spot_next = 22'(spot_moved);
  end

  // A block of 8 sets more than 1.5 units a sample below the running level marks the tracker
  // as lost, and a second such block in a row sends it back to the climb. One block alone fires
  // on noise every few hundred blocks, because t_d has a long upper tail.
  assign block_total  = block_ahead;
  assign block_full   = block_sets == 3'd7;
  assign tracker_lost = level_valid && 26'(block_total) * 26'd8 + 26'd96 * 26'(size_seen) < level;

  // CALIBRATION ARITHMETIC
  logic        cal_take;
  logic [14:0] near_sum_next, far_sum_next, near_log_next, far_log_next;
  logic signed [16:0] rise;
  logic signed [16:0] log_span;

  assign cal_take      = sample_kind == KIND_CAL && done_sync;
  assign near_sum_next = cal_far ? near_sum : cal_ahead;
  assign far_sum_next  = cal_far ? cal_ahead : far_sum;
  assign near_log_next = near_log + (cal_far ? 15'd0 : 15'(log_of(sample_distance)));
  assign far_log_next  = far_log + (cal_far ? 15'(log_of(sample_distance)) : 15'd0);
  assign rise          = $signed({2'b0, near_sum_next}) - $signed({2'b0, far_sum_next});
  assign log_span      = $signed({2'b0, far_log_next}) - $signed({2'b0, near_log_next});

  // ALARM CONDITIONS
  logic [7:0]  timeout_run_next;
  logic [7:0]  raw_count_next;
  logic [8:0]  pass_count_next;
  logic        low_pass_next;
  logic        loop_sample;
  logic        set_end;
  logic        condition;
  logic        alarm_next;
  logic        keep_allowed;
  logic        settled;
  logic [16:0] divide_trial;

  assign loop_sample = sample_kind != KIND_CAL;
  assign settled     = settle_count[12];

  always_comb begin
    timeout_run_next = timeout_run;
    if (loop_sample)
      timeout_run_next = done_sync ? 8'd0 : (timeout_run == 8'd255 ? timeout_run : timeout_run + 8'd1);

    raw_count_next  = calibrated ? raw_count + 8'd1 : 8'd0;
    pass_count_next = calibrated ? pass_count + 9'(grade_pass) : 9'd0;
    low_pass_next   = low_pass;
    if (calibrated && raw_count == 8'd255) low_pass_next = pass_count_next < 9'(PASS_MIN);
    if (!calibrated) low_pass_next = 1'b0;

    set_end = tracking ? track_full
                       : sample_kind == KIND_CLIMB && sample_epoch == climb_epoch && done_sync && climb_full;
    condition = timeout_run_next >= set_size || end_now || end_last || low_pass_next || many_timeouts;

    if (condition)                        alarm_next = 1'b1;
    else if (set_end && !condition_seen)  alarm_next = 1'b0;
    else                                  alarm_next = alarm;

    keep_allowed = tracking && settled && calibrated && !alarm_next &&
                   (sample_kind == KIND_UPPER || sample_kind == KIND_LOWER);
  end

  assign divide_trial = {remainder, quotient[28]};

  // CODE REGISTER
  // Loaded only at the reset edge, while eq holds the floating nodes and inj is low.
  logic [7:0] next_code;
  logic       restart;
  logic       frozen;
  logic [7:0] restart_code;

  // A set_len write that leaves the set size as it was restarts nothing.
  assign restart = restart_pending || set_size != size_seen;
  assign frozen  = timeout_run >= set_size;

  // A tracker's own centre, never a calibration code, is where a new set size climbs from.
  assign restart_code = restart_pending ? code_in : tracking ? center : code;

  always_comb begin
    if (!loop_en)         next_code = code_in;
    else if (restart)     next_code = restart_code;
    else if (frozen)      next_code = code;
    else if (!tracking)   next_code = climb_code;
    else if (cal_due)     next_code = cal_code;
    else if (issue_upper) next_code = upper_code;
    else                  next_code = lower_code;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code   <= 8'h00;
      code_b <= 8'hff;
    end else if (next_phase == RESET) begin
      code   <= next_code;
      code_b <= ~next_code;
    end
  end

  // SUMS AHEAD OF THE TAKE
  // The sums that take a sample are formed at the reset edge, a clock before the inject edge
  // that uses them, to keep the decoder and the wide adders out of one path. fine_q and the
  // coarse counts hold from the capture edge and issue_kind becomes sample_kind at this edge.
  // The sums change only at a take, and climb_sum is also cleared by a restart, which is
  // followed here, so each value equals what the inject edge would form itself.
  // The rule is compared here too, with a threshold registered a clock earlier to keep the
  // input delay off the multiplier. A threshold write in the two clocks before an inject edge
  // therefore grades from the next bit. With the loop off, keep compares the threshold at the
  // inject edge.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      threshold_q      <= 11'd0;
      sample_td        <= 11'd0;
      rule_met         <= 1'b0;
      probe_ahead      <= 18'd0;
      difference_ahead <= 19'sd0;
      block_ahead      <= 22'd0;
      climb_ahead      <= 19'd0;
      cal_ahead        <= 15'd0;
    end else begin
      threshold_q <= threshold;

      if (next_phase == RESET) begin
        sample_td   <= decoded;
        rule_met    <= 22'({decoded, 6'b0}) >= rule_q6;
        block_ahead <= block_sum + 22'(upper_sum) + 22'(lower_sum) + 22'(decoded);
        climb_ahead <= (loop_en && restart ? 19'd0 : climb_sum) + 19'(decoded);
        cal_ahead   <= (cal_far ? far_sum : near_sum) + 15'(decoded);
        if (issue_kind == KIND_UPPER) begin
          probe_ahead      <= upper_sum + 18'(decoded);
          difference_ahead <= $signed({1'b0, upper_sum}) - $signed({1'b0, lower_sum}) + $signed({8'd0, decoded});
        end else begin
          probe_ahead      <= lower_sum + 18'(decoded);
          difference_ahead <= $signed({1'b0, upper_sum}) - $signed({1'b0, lower_sum}) - $signed({8'd0, decoded});
        end
      end
    end
  end

  // LOOP
  // Codes are chosen at the reset edge and results taken at the inject edge of the next bit.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      restart_pending <= 1'b1;
      tracking        <= 1'b0;
      issue_kind      <= KIND_NONE;
      issue_epoch     <= 1'b0;
      issue_distance  <= 7'd0;
      sample_kind     <= KIND_NONE;
      sample_epoch    <= 1'b0;
      sample_distance <= 7'd0;
      climb_code      <= 8'd0;
      climb_step      <= FIRST_STEP;
      climb_up        <= 1'b1;
      climb_epoch     <= 1'b0;
      climb_count     <= 8'd0;
      climb_sum       <= 19'd0;
      best_sum        <= 19'd0;
      best_code       <= 8'd0;
      has_best        <= 1'b0;
      spot            <= SPOT_LO;
      upper_phase     <= 14'd0;
      lower_phase     <= 14'd0;
      pattern         <= 2'd0;
      upper_count     <= 7'd0;
      lower_count     <= 7'd0;
      upper_sum       <= 18'd0;
      lower_sum       <= 18'd0;
      track_sets      <= 11'd0;
      settle_count    <= 13'd0;
      block_sets      <= 3'd0;
      block_sum       <= 22'd0;
      level           <= 26'd0;
      level_valid     <= 1'b0;
      block_low       <= 1'b0;
      cal_burst       <= 1'b1;
      cal_spacing     <= 6'd0;
      cal_index       <= 5'd0;
      near_sum        <= 15'd0;
      far_sum         <= 15'd0;
      near_log        <= 15'd0;
      far_log         <= 15'd0;
      calibrated      <= 1'b0;
      far_q6          <= 17'd0;
      slope_q6        <= 12'd0;
      divide_busy     <= 1'b0;
      divide_commit   <= 1'b0;
      divide_count    <= 5'd0;
      quotient        <= 29'd0;
      remainder       <= 16'd0;
      divisor         <= 15'd0;
      far_pending     <= 15'd0;
      timeout_run     <= 8'd0;
      end_now         <= 1'b0;
      end_last        <= 1'b0;
      raw_count       <= 8'd0;
      pass_count      <= 9'd0;
      low_pass        <= 1'b0;
      condition_seen  <= 1'b0;
      alarm           <= 1'b0;
      watch_count     <= 8'd0;
      timeout_count   <= 8'd0;
      many_timeouts   <= 1'b0;
    end else begin
      // SERIAL DIVIDER
      // tau/bin = (near sum - far sum) / (far ln sum - near ln sum), one quotient bit a clock.
      if (divide_busy) begin
        if (17'(divide_trial) >= 17'(divisor)) begin
          remainder <= 16'(divide_trial - 17'(divisor));
          quotient  <= {quotient[27:0], 1'b1};
        end else begin
          remainder <= divide_trial[15:0];
          quotient  <= {quotient[27:0], 1'b0};
        end
        divide_count <= divide_count - 5'd1;
        if (divide_count == 5'd0) begin
          divide_busy   <= 1'b0;
          divide_commit <= 1'b1;
        end
      end

      if (divide_commit) begin
        divide_commit <= 1'b0;
        slope_q6      <= quotient > 29'(SLOPE_MAX) ? SLOPE_MAX : quotient[11:0];
        far_q6        <= {far_pending, 2'b00};
        calibrated    <= 1'b1;
      end

      if (next_phase == RESET) begin
        sample_kind     <= issue_kind;
        sample_epoch    <= issue_epoch;
        sample_distance <= issue_distance;
      end

      if (!loop_en) begin
        // OPEN LOOP
        restart_pending <= 1'b1;
        tracking        <= 1'b0;
        alarm           <= 1'b0;
        timeout_run     <= 8'd0;
        end_now         <= 1'b0;
        end_last        <= 1'b0;
        low_pass        <= 1'b0;
        condition_seen  <= 1'b0;
        calibrated      <= 1'b0;
        divide_busy     <= 1'b0;
        divide_commit   <= 1'b0;
        if (next_phase == RESET) issue_kind <= KIND_NONE;

      end else if (restart) begin
        // CLIMB RESTART
        // From code_in after reset or loop_en rising, from the present code on a set size change.
        restart_pending <= 1'b0;
        tracking        <= 1'b0;
        calibrated      <= 1'b0;
        divide_busy     <= 1'b0;
        divide_commit   <= 1'b0;
        climb_code      <= restart_code;
        climb_up        <= !restart_code[7];
        climb_step      <= FIRST_STEP;
        climb_epoch     <= !climb_epoch;
        climb_count     <= 8'd0;
        climb_sum       <= 19'd0;
        has_best        <= 1'b0;
        if (next_phase == RESET) issue_kind <= KIND_NONE;

      end else begin
        // ISSUE
        if (next_phase == RESET) begin
          issue_distance <= 7'd0;
          if (frozen) begin
            issue_kind <= KIND_NONE;
          end else if (!tracking) begin
            issue_kind  <= KIND_CLIMB;
            issue_epoch <= climb_epoch;
            if (next_code == 8'd0 || next_code == 8'd255) end_now <= 1'b1;
          end else if (cal_due) begin
            issue_kind     <= KIND_CAL;
            issue_distance <= cal_distance;
            cal_spacing    <= cal_spacing + 6'd1;
          end else if (issue_upper) begin
            issue_kind  <= KIND_UPPER;
            upper_phase <= upper_next[13:0];
            pattern     <= pattern + 2'd1;
            cal_spacing <= cal_spacing + 6'd1;
            if (next_code == 8'd0 || next_code == 8'd255) end_now <= 1'b1;
          end else begin
            issue_kind  <= KIND_LOWER;
            lower_phase <= lower_next[13:0];
            pattern     <= pattern + 2'd1;
            cal_spacing <= cal_spacing + 6'd1;
            if (next_code == 8'd0 || next_code == 8'd255) end_now <= 1'b1;
          end
        end

        // RESULT
        if (take) begin
          watch_count   <= watch_count + 8'd1;
          timeout_count <= watch_count == 8'd255 ? 8'd0 : timeout_count + 8'(!done_sync && timeout_count != 8'd255);
          if (watch_count == 8'd255) many_timeouts <= timeout_count + 8'(!done_sync) >= 8'd8;
          timeout_run <= timeout_run_next;
          raw_count   <= raw_count_next;
          pass_count  <= pass_count_next;
          alarm       <= alarm_next;
          if (calibrated && raw_count == 8'd255) begin
            low_pass   <= low_pass_next;
            pass_count <= 9'd0;
          end
          if (!calibrated) low_pass <= 1'b0;
          if (set_end) begin
            condition_seen <= 1'b0;
            end_last       <= end_now;
            end_now        <= 1'b0;
          end else begin
            condition_seen <= condition_seen || condition;
          end

          if (!tracking) begin
            // COARSE CLIMB
            if (sample_kind == KIND_CLIMB && sample_epoch == climb_epoch && done_sync) begin
              if (!climb_full) begin
                climb_count <= climb_count + 8'd1;
                climb_sum   <= climb_total;
              end else begin
                climb_count <= 8'd0;
                climb_sum   <= 19'd0;
                climb_epoch <= !climb_epoch;
                if (climb_fall) begin
                  has_best <= 1'b0;
                end else if (climb_better) begin
                  has_best  <= 1'b1;
                  best_sum  <= climb_total;
                  best_code <= climb_code;
                end
                if (climb_fall && move_step == 5'd1) begin
                  // TRACKER START
                  tracking     <= 1'b1;
                  spot         <= {best_code, 14'd0} < SPOT_LO ? SPOT_LO :
                                  {best_code, 14'd0} > SPOT_HI ? SPOT_HI : {best_code, 14'd0};
                  upper_phase  <= 14'd0;
                  lower_phase  <= 14'd0;
                  pattern      <= 2'd0;
                  upper_count  <= 7'd0;
                  lower_count  <= 7'd0;
                  upper_sum    <= 18'd0;
                  lower_sum    <= 18'd0;
                  track_sets   <= 11'd0;
                  settle_count <= 13'd0;
                  block_sets   <= 3'd0;
                  block_sum    <= 22'd0;
                  level_valid  <= 1'b0;
                  block_low    <= 1'b0;
                  cal_burst    <= 1'b1;
                  cal_spacing  <= 6'd0;
                  cal_index    <= 5'd0;
                  near_sum     <= 15'd0;
                  far_sum      <= 15'd0;
                  near_log     <= 15'd0;
                  far_log      <= 15'd0;
                end else begin
                  climb_step <= move_step;
                  climb_code <= move_code;
                  climb_up   <= move_flip ? !move_up : move_up;
                end
              end
            end

          end else begin
            // FINE TRACKER
            if (!settled) settle_count <= settle_count + 13'd1;

            if (upper_take || lower_take) begin
              upper_sum   <= upper_sum_next;
              lower_sum   <= lower_sum_next;
              upper_count <= upper_count_next;
              lower_count <= lower_count_next;
            end

            if (track_full) begin
              spot        <= spot_next;
              upper_sum   <= 18'd0;
              lower_sum   <= 18'd0;
              upper_count <= 7'd0;
              lower_count <= 7'd0;
              if (track_sets < 11'd1024) track_sets <= track_sets + 11'd1;
              block_sets <= block_sets + 3'd1;
              block_sum  <= block_full ? 22'd0 : block_total;
              if (block_full) begin
                if (!level_valid) begin
                  level       <= 26'(block_total) * 26'd8;
                  level_valid <= 1'b1;
                end else if (tracker_lost && !block_low) begin
                  block_low   <= 1'b1;
                end else if (tracker_lost) begin
                  // CLIMB FROM A LOST TRACKER
                  tracking    <= 1'b0;
                  climb_code  <= center;
                  climb_up    <= !center[7];
                  climb_step  <= FIRST_STEP;
                  climb_epoch <= !climb_epoch;
                  climb_count <= 8'd0;
                  climb_sum   <= 19'd0;
                  has_best    <= 1'b0;
                end else begin
                  block_low <= 1'b0;
                  level     <= level - (level >> 2) + 26'(block_total) * 26'd2;
                end
              end
            end

            if (cal_take) begin
              near_sum  <= near_sum_next;
              far_sum   <= far_sum_next;
              near_log  <= near_log_next;
              far_log   <= far_log_next;
              cal_index <= cal_index + 5'd1;
              if (cal_index == 5'd31) begin
                cal_burst <= 1'b0;
                near_sum  <= 15'd0;
                far_sum   <= 15'd0;
                near_log  <= 15'd0;
                far_log   <= 15'd0;
                if (rise > 0 && log_span > 0) begin
                  divide_busy  <= 1'b1;
                  divide_count <= 5'd28;
                  quotient     <= 29'(rise) << 14;
                  remainder    <= 16'd0;
                  divisor      <= log_span[14:0];
                  far_pending  <= far_sum_next;
                end
              end
            end
          end
        end
      end
    end
  end

  // OUTPUT
  // Calibration bits are never output.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      valid   <= 1'b0;
      bit_out <= 1'b0;
      td      <= 11'd0;
      keep    <= 1'b0;
      timeout <= 1'b0;
    end else if (take && sample_kind != KIND_CAL) begin
      valid <= 1'b1;
      if (done_sync) begin
        bit_out <= bit_q;
        td      <= sample_td;
        if (!loop_en)
          keep    <= sample_td >= threshold;
        else
          keep    <= grade_pass && keep_allowed;
        timeout <= 1'b0;
      end else begin
        bit_out <= 1'b0;
        td      <= 11'(TD_NONE);
        keep    <= 1'b0;
        timeout <= 1'b1;
      end
    end else begin
      valid <= 1'b0;
    end
  end

endmodule
