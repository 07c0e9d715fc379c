// Logic top of the whole-circuit run, joined to the analog side by one input and one output vector.
`timescale 1ns/1ps

module main_top #(
    parameter int N         = 11,       // TDC ring stages, odd
    parameter int THRESHOLD = 12,       // unless +threshold=VALUE is given
    parameter int STEPS     = 96        // codes in the staircase
) (
    input  logic [N+14:0] from_analog,  // clk, fine, coarse_a, coarse_b, done, bit
    output logic [20:0]   to_analog     // eq, bias, start, inj, clr, code, code_b
);

  // ngspice's Icarus bridge passes one 32-bit word a port.
  if (N + 15 > 32) begin : g_too_wide
    $error("main_top: from_analog is wider than 32 bits");
  end

  // PORT MAP
  logic         clk;
  logic [N-1:0] fine;
  logic [5:0]   coarse_a;
  logic [5:0]   coarse_b;
  logic         done;
  logic         bit_in;
  logic         eq, bias, start, inj, clr;
  logic [7:0]   code, code_b;

  assign {clk, fine, coarse_a, coarse_b, done, bit_in} = from_analog;
  assign to_analog = {eq, bias, start, inj, clr, code, code_b};

  // CONTROLLER
  logic        rst_n;
  logic [7:0]  code_in;
  logic [10:0] threshold;
  logic        bit_out;
  logic [10:0] td;
  logic        keep, timeout, valid, alarm;

  tick_ctrl #(.N(N)) ctrl (
      .clk, .rst_n, .code_in,
      .loop_en(1'b0), .threshold, .set_len(8'd4),
      .fine, .coarse_a, .coarse_b, .done, .bit_in,
      .eq, .bias, .start, .inj, .clr, .code, .code_b,
      .bit_out, .td, .keep, .timeout, .valid, .alarm
  );

  initial begin
    int value;
    if ($value$plusargs("threshold=%d", value)) threshold = 11'(value);
    else                                        threshold = 11'(THRESHOLD);
  end

  // RESET
  // A falling edge 1 ps in, so the asynchronous reset acts before the first clock.
  initial begin
    rst_n = 1'b1;
    #0.001 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
  end

  // CODE STAIRCASE
  // The controller loads code_in at each reset edge, so the next step is set as soon
  // as eq falls and the bit in flight keeps its own code.
  int step = 0;

  function automatic logic [7:0] staircase(int index);
    return 8'((510 * index + STEPS - 1) / (2 * (STEPS - 1)));
  endfunction

  initial code_in = staircase(0);

  always @(negedge eq) begin
    if (step < STEPS - 1) step++;
    code_in = staircase(step);
  end

  // RECORDS
  // Each bit's code is queued when its start rises and leaves with its valid.
  logic [7:0] made_with[$];
  int         records;

  initial begin
    records = $fopen("records.txt", "w");
    if (records == 0) $fatal(1, "main_top: cannot open records.txt");
  end

  always @(posedge start) made_with.push_back(code);

  always @(posedge clk) begin
    if (valid) begin
      if (made_with.size() == 0) $fatal(1, "main_top: a result with no bit behind it");
      $fdisplay(records, "%0d %0d %0d %0d %0d", made_with.pop_front(), bit_out, td, keep, timeout);
      $fflush(records);
    end
  end

endmodule
