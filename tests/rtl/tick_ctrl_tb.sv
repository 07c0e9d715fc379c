// Self-checking testbench of tick_ctrl around a behavioural latch and TDC.
`timescale 1ns/1ps

module tick_ctrl_tb #(
    parameter int N = 11
);

  localparam int    LAP      = 2 * N;
  localparam int    TD_MAX   = 2046;
  localparam int    TD_NONE  = 2047;
  localparam real   HALF     = 10.0;    // ns, 50 MHz clock
  localparam int    WATCHDOG = 200000;  // ns

  localparam logic [1:0] RESOLVED  = 2'd0;
  localparam logic [1:0] NO_STOP   = 2'd1;
  localparam logic [1:0] LATE_STOP = 2'd2;  // stop after the capture edge

  typedef struct packed {
    logic [1:0]   kind;
    logic [15:0]  stop_ps;             // from the start edge
    logic [N-1:0] fine;
    logic [5:0]   coarse_a;
    logic [5:0]   coarse_b;
    logic         bit_value;
    logic [10:0]  td;                  // expected
  } sample_t;

  // DEVICE UNDER TEST
  logic         clk = 1'b0;
  logic         rst_n = 1'b1;
  logic [7:0]   code_in = 8'd0;
  logic         loop_en = 1'b0;
  logic [10:0]  threshold = 11'd12;
  logic [7:0]   set_len = 8'd4;
  logic [N-1:0] fine = 'x;
  logic [5:0]   coarse_a = 'x;
  logic [5:0]   coarse_b = 'x;
  logic         done = 1'bx;
  logic         bit_in = 1'bx;

  logic         eq, bias, start, inj, clr;
  logic [7:0]   code, code_b;
  logic         bit_out;
  logic [10:0]  td;
  logic         keep, timeout, valid, alarm, set_len_clamped;

  tick_ctrl #(.N(N)) dut (
      .clk, .rst_n, .code_in, .loop_en, .threshold, .set_len,
      .fine, .coarse_a, .coarse_b, .done, .bit_in,
      .eq, .bias, .start, .inj, .clr, .code, .code_b,
      .bit_out, .td, .keep, .timeout, .valid, .alarm, .set_len_clamped
  );

  always #(HALF) clk = ~clk;

  // FAILURE LOG
  int failures = 0;

  function automatic void fail(string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endfunction

  // SAMPLE BUILDERS
  function automatic logic [N-1:0] thermometer(int position);
    logic [N-1:0] taps;
    for (int k = 0; k < N; k++)
      taps[k] = (position <= N) ? (k < position) : (k >= position - N);
    return taps;
  endfunction

  function automatic int clamp(int value);
    return value < 0 ? 0 : (value > TD_MAX ? TD_MAX : value);
  endfunction

  // Counter A steps between positions 2N-1 and 0, counter B between N and N+1,
  // and both count their first edge in the first lap.
  function automatic int count_a(int p);
    return p / LAP + 1;
  endfunction

  function automatic int count_b(int p);
    return (p + N - 1) / LAP;
  endfunction

  function automatic sample_t direct(int position, int a, int b, int expected);
    sample_t s;
    s.kind      = RESOLVED;
    s.stop_ps   = 16'(1000 + $urandom % 18000);
    s.fine      = thermometer(position);
    s.coarse_a  = 6'(a);
    s.coarse_b  = 6'(b);
    s.bit_value = 1'($urandom);
    s.td        = 11'(expected);
    return s;
  endfunction

  function automatic sample_t timed(int p);
    return direct(p % LAP, count_a(p), count_b(p), clamp(p));
  endfunction

  function automatic sample_t unresolved(logic [1:0] kind);
    sample_t s;
    s = timed($urandom % 200);
    s.kind    = kind;
    s.stop_ps = 16'd25000;
    s.td      = 11'(TD_NONE);
    return s;
  endfunction

  // BEHAVIOURAL LATCH AND TDC
  // Without a pending sample the latch does not resolve, as a stuck latch would.
  // Icarus keeps no queue of structs, so the queues hold the packed bits.
  logic [$bits(sample_t)-1:0] pending[$];
  logic [$bits(sample_t)-1:0] in_flight[$];
  int      pushed_resolved = 0;
  int      reported_resolved = 0;

  always @(posedge start) begin : stand_in
    sample_t s;
    if (pending.size() > 0) s = pending.pop_front();
    else                    s = unresolved(NO_STOP);
    in_flight.push_back(s);

    if (s.kind == RESOLVED) begin
      #(s.stop_ps / 1000.0);
      fine     <= s.fine;
      coarse_a <= s.coarse_a;
      coarse_b <= s.coarse_b;
      bit_in   <= s.bit_value;
      done     <= 1'b1;
    end else begin
      // The ring runs on and the counters ripple across the capture edge.
      for (int step = 1; step <= 12; step++) begin
        #3;
        if (s.kind == LATE_STOP && step == 8) begin
          #1;
          fine     <= s.fine;
          coarse_a <= s.coarse_a;
          coarse_b <= s.coarse_b;
          bit_in   <= s.bit_value;
          done     <= 1'b1;
          break;
        end
        fine     <= N'($urandom);
        coarse_a <= 6'($urandom);
        coarse_b <= 6'($urandom);
        bit_in   <= 1'($urandom);
      end
    end
  end

  always @(posedge clr) begin
    #2;
    done     <= 1'b0;
    fine     <= '0;
    coarse_a <= '0;
    coarse_b <= '0;
  end

  // RESULT CHECK
  always @(posedge clk) begin : result_check
    sample_t s;
    logic    expect_keep;
    #1;
    if (valid === 1'b1) begin
      if (in_flight.size() != 1) begin
        fail($sformatf("valid with %0d samples in flight, expected 1", in_flight.size()));
      end
      if (in_flight.size() > 0) begin
        s = in_flight.pop_front();
        if (s.kind == RESOLVED) begin
          reported_resolved++;
          expect_keep = s.td >= threshold;
          if (td !== s.td || keep !== expect_keep || timeout !== 1'b0 || bit_out !== s.bit_value)
            fail($sformatf("fine %b a %0d b %0d: td %0d keep %b timeout %b bit %b, expected %0d %b 0 %b",
                           s.fine, s.coarse_a, s.coarse_b, td, keep, timeout, bit_out,
                           s.td, expect_keep, s.bit_value));
        end else begin
          if (td !== 11'(TD_NONE) || keep !== 1'b0 || timeout !== 1'b1 || bit_out !== 1'b0)
            fail($sformatf("timeout kind %0d: td %0d keep %b timeout %b bit %b, expected 2047 0 1 0",
                           s.kind, td, keep, timeout, bit_out));
        end
      end
    end
  end

  // SEQUENCE CHECK
  // tb_phase follows the bit cycle from the first inject edge after reset release.
  int         tb_phase = -1;
  int         edges_after_release = 0;
  int         bits_started = 0;
  logic [7:0] code_expected;

  function automatic void check_known();
    if (^{eq, bias, start, inj, clr, code, code_b, bit_out, td, keep, timeout, valid, alarm,
          set_len_clamped} === 1'bx)
      fail("unknown output");
  endfunction

  function automatic void check_reset_values();
    if (eq !== 1'b1 || bias !== 1'b1 || clr !== 1'b1 || start !== 1'b0 || inj !== 1'b0 ||
        valid !== 1'b0 || keep !== 1'b0 || timeout !== 1'b0 || code !== 8'h00 ||
        code_b !== 8'hff || alarm !== 1'b0 || set_len_clamped !== 1'b0)
      fail($sformatf("reset values eq %b bias %b clr %b start %b inj %b valid %b keep %b timeout %b code %h code_b %h alarm %b clamped %b",
                     eq, bias, clr, start, inj, valid, keep, timeout, code, code_b, alarm, set_len_clamped));
  endfunction

  always @(clk) begin : sequence_check
    logic rising;
    rising = clk;
    #1;
    check_known();
    if (!rst_n) begin
      tb_phase = -1;
      edges_after_release = 0;
      bits_started = 0;
      check_reset_values();
    end else begin
      if (rising) begin
        if (tb_phase >= 0) begin
          tb_phase = (tb_phase + 1) % 4;
        end else begin
          edges_after_release++;
          if (eq === 1'b0) begin
            tb_phase = 1;
            bits_started = 1;
            if (edges_after_release != 4)
              fail($sformatf("first inject edge %0d edges after reset release, expected 4",
                             edges_after_release));
          end else if (edges_after_release > 4) begin
            fail("no bit started after reset release");
          end else if (edges_after_release == 3) begin
            code_expected = code_in;
          end
        end
        if (tb_phase == 0) begin
          code_expected = code_in;
          bits_started++;
        end
      end

      if (tb_phase >= 0) begin
        if (eq !== (tb_phase == 0) || clr !== (tb_phase == 0))
          fail($sformatf("phase %0d: eq %b clr %b", tb_phase, eq, clr));
        if (bias !== (tb_phase <= 1) || start !== (tb_phase >= 2))
          fail($sformatf("phase %0d: bias %b start %b", tb_phase, bias, start));
        if (inj !== ((tb_phase == 1 && !rising) || tb_phase >= 2))
          fail($sformatf("phase %0d %s half: inj %b", tb_phase, rising ? "first" : "second", inj));
        if (valid !== (tb_phase == 1 && bits_started >= 2))
          fail($sformatf("phase %0d of bit %0d: valid %b", tb_phase, bits_started, valid));
        if (code !== code_expected || code_b !== ~code_expected)
          fail($sformatf("code %h code_b %h, expected %h", code, code_b, code_expected));
      end
    end
  end

  // EDGE TIMES
  // Outputs move only at the clock edges of the table, or at once when reset asserts.
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;
  realtime reset_time = -1.0;
  realtime eq_fall = -1.0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;
  always @(negedge rst_n) reset_time = $realtime;
  always @(negedge eq) eq_fall = $realtime;

  always @(eq or bias or start or clr or code or code_b or bit_out or td or keep or timeout or valid)
    if ($realtime > 0.0 && $realtime != last_rise && $realtime != reset_time)
      fail("output changed away from a rising clock edge");

  always @(posedge inj) begin
    if ($realtime != last_fall)
      fail("inj rose away from a falling clock edge");
    if ($realtime - eq_fall != HALF)
      fail($sformatf("inj rose %0.3f ns after eq fell, expected %0.1f", $realtime - eq_fall, HALF));
  end

  always @(negedge inj)
    if ($realtime != last_rise && $realtime != reset_time)
      fail("inj fell away from a rising clock edge");

  always @(posedge clk) begin
    #5;
    code_in = 8'($urandom);
  end

  // STIMULUS
  task automatic drain();
    while (pending.size() != 0)
      @(posedge clk);
    repeat (12) @(posedge clk);
  endtask

  task automatic push(sample_t s);
    pending.push_back(s);
    if (s.kind == RESOLVED) pushed_resolved++;
  endtask

  task automatic release_reset();
    repeat (4) @(posedge clk);
    @(negedge clk);
    fine     = '0;
    coarse_a = '0;
    coarse_b = '0;
    done     = 1'b0;
    bit_in   = 1'b0;
    rst_n    = 1'b1;
  endtask

  initial begin : watchdog
    #(WATCHDOG);
    fail("watchdog expired");
    $display("failures = %0d", failures);
    $fatal(1, "tick_ctrl_tb did not finish");
  end

  initial begin : stimulus
    int laps[6];
    int a, b, p, use_a, offset;

    // Asynchronous assertion between clock edges, with every input unknown
    #2 rst_n = 1'b0;
    #1;
    check_known();
    check_reset_values();
    release_reset();

    // Every ring position, both counters, the idle counter off by one either way
    laps = '{0, 1, 2, 31, 61, 62};
    foreach (laps[j]) begin
      for (int position = 0; position < LAP; position++) begin
        p = laps[j] * LAP + position;
        offset = (position + LAP - 1) % LAP;
        use_a = (2 * offset >= N && 2 * offset < 3 * N);
        for (int slip = -1; slip <= 1; slip++) begin
          a = count_a(p) + (use_a ? 0 : slip);
          b = count_b(p) + (use_a ? slip : 0);
          if (a >= 0 && a <= 63 && b >= 0 && b <= 63)
            push(direct(position, a, b, clamp(p)));
        end
      end
    end

    // Counts below the first edge clamp to zero
    push(direct(N, 0, 0, 0));
    push(direct(LAP - 1, 5, 0, 0));
    drain();

    // Threshold on both sides
    threshold = 11'd300;
    push(timed(299));
    push(timed(300));
    push(timed(301));
    drain();
    threshold = 11'd0;
    push(timed(0));
    drain();
    threshold = 11'd2047;
    push(timed(61 * LAP + 1));
    drain();
    threshold = 11'd12;

    // Timeouts: no stop, and a stop after the capture edge
    push(unresolved(NO_STOP));
    push(timed(40));
    push(unresolved(LATE_STOP));
    push(unresolved(LATE_STOP));
    push(timed(11));
    push(timed(12));
    drain();

    // Reset asserted in the resolve phase, then a clean restart
    @(posedge start);
    #3 rst_n = 1'b0;
    #0.5;
    check_known();
    check_reset_values();
    pending.delete();
    in_flight.delete();
    release_reset();
    push(timed(100));
    push(timed(5));
    drain();

    if (reported_resolved != pushed_resolved)
      fail($sformatf("%0d resolved samples reported of %0d", reported_resolved, pushed_resolved));
    $display("samples = %0d", reported_resolved);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "tick_ctrl_tb failed");
    $finish;
  end

endmodule
