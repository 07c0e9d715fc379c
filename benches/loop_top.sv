// Logic top of the closed-loop harness, with the plant answering each bit over stdin.
`timescale 1ns/1ps

module loop_top #(
    parameter int N = 9                 // TDC ring stages, odd
);

  localparam int STDIN  = 32'h8000_0000;
  localparam int STDOUT = 32'h8000_0001;

  // CONTROLLER
  logic         clk = 1'b0;
  logic         rst_n = 1'b1;
  logic [7:0]   code_in = 8'd0;
  logic         loop_en = 1'b0;
  logic [10:0]  threshold = 11'd0;
  logic [7:0]   set_len = 8'd4;
  logic [N-1:0] fine = '0;
  logic [5:0]   coarse_a = '0;
  logic [5:0]   coarse_b = '0;
  logic         done = 1'b0;
  logic         bit_in = 1'b0;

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

  always #10 clk = ~clk;

  // UNKNOWN OUTPUTS
  // Counted at every falling clock edge from the first reset on.
  int  unknown = 0;
  bit  checking = 1'b0;

  always @(negedge clk)
    if (checking && ^{eq, bias, start, inj, clr, code, code_b, bit_out, td, keep, timeout,
                      valid, alarm, set_len_clamped} === 1'bx)
      unknown++;

  // RESET
  task automatic pulse_reset();
    rst_n = 1'b0;
    checking = 1'b1;
    repeat (4) @(posedge clk);
    #5 rst_n = 1'b1;
  endtask

  initial begin
    #1 pulse_reset();
  end

  // PLANT EXCHANGE
  // Each start asks for one answer line: fine a b done bit loop_en code_in threshold set_len reset.
  // The answer is applied 2 ns after start, well before the capture edge.
  string line;
  int    fields;
  int    answer[10];
  int    status;

  always @(posedge start) begin
    $fdisplay(STDOUT, "C %0d %0d %0d %0d", code, dut.issue_kind, dut.tracking, dut.spot);
    $fflush(STDOUT);
    status = $fgets(line, STDIN);
    if (status == 0 || line.substr(0, 0) == "Q") begin
      $fdisplay(STDOUT, "U %0d", unknown);
      $fflush(STDOUT);
      $finish;
    end
    fields = $sscanf(line, "%d %d %d %d %d %d %d %d %d %d", answer[0], answer[1], answer[2],
                     answer[3], answer[4], answer[5], answer[6], answer[7], answer[8], answer[9]);
    if (fields != 10) begin
      $fdisplay(STDOUT, "E bad answer: %s", line);
      $fflush(STDOUT);
      $fatal(1, "loop_top: bad answer");
    end
    loop_en   = answer[5][0];
    code_in   = 8'(answer[6]);
    threshold = 11'(answer[7]);
    set_len   = 8'(answer[8]);
    #2;
    if (answer[3] != 0) begin
      fine     = N'(answer[0]);
      coarse_a = 6'(answer[1]);
      coarse_b = 6'(answer[2]);
      bit_in   = answer[4][0];
      done     = 1'b1;
    end
    if (answer[9] != 0) pulse_reset();
  end

  always @(posedge clr) begin
    #1;
    done     = 1'b0;
    fine     = '0;
    coarse_a = '0;
    coarse_b = '0;
  end

  // RESULTS
  // One line a bit taken by the controller, calibration bits included.
  always @(posedge clk) begin
    if (dut.take) begin
      #1;
      $fdisplay(STDOUT, "V %0d %0d %0d %0d %0d %0d %0d %0d %0d", valid, bit_out, td, keep, timeout,
                alarm, set_len_clamped, dut.rule_q6, dut.slope_q6);
    end
  end

endmodule
