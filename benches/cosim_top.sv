// Logic top of the closed-loop whole-circuit run, with the loop on from code 0.
`timescale 1ns/1ps

module cosim_top #(
    parameter int N          = 11,      // TDC ring stages, odd
    parameter int THRESHOLD  = 16,      // grading margin K, 4 fraction bits
    parameter int SET_LEN    = 4,
    parameter int FINAL_SETS = 4,       // sets recorded once the climb is close
    parameter int CLOSE_STEP = 4        // climb step, in codes, that counts as close
) (
    input  logic [N+14:0] from_analog,  // clk, fine, coarse_a, coarse_b, done, bit
    output logic [20:0]   to_analog     // eq, bias, start, inj, clr, code, code_b
);

  if (N + 15 > 32) begin : g_too_wide
    $error("cosim_top: from_analog is wider than 32 bits");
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
  logic         finished = 1'b0;

  assign {clk, fine, coarse_a, coarse_b, done, bit_in} = from_analog;

  // Both arrays get code 255 once the run has what it needs. That state never occurs
  // otherwise, and the deck stops the transient on it.
  assign to_analog = finished ? {eq, bias, start, inj, clr, 16'hffff}
                              : {eq, bias, start, inj, clr, code, code_b};

  // CONTROLLER
  logic        rst_n;
  logic [10:0] threshold = 11'(THRESHOLD);
  logic        bit_out;
  logic [10:0] td;
  logic        keep, timeout, valid, alarm, set_len_clamped;

  tick_ctrl #(.N(N)) ctrl (
      .clk, .rst_n, .code_in(8'd0),
      .loop_en(1'b1), .threshold, .set_len(8'(SET_LEN)),
      .fine, .coarse_a, .coarse_b, .done, .bit_in,
      .eq, .bias, .start, .inj, .clr, .code, .code_b,
      .bit_out, .td, .keep, .timeout, .valid, .alarm, .set_len_clamped
  );

  // RESET
  // A falling edge 1 ps in, so the asynchronous reset acts before the first clock.
  initial begin
    rst_n = 1'b1;
    #0.001 rst_n = 1'b0;
    repeat (4) @(posedge clk);
    rst_n <= 1'b1;
  end

  // RECORDS
  // Every bit's code and kind are queued when its start rises. Calibration bits raise no
  // valid, so they are dropped from the front of the queue when the next result leaves.
  logic [7:0] made_with[$];
  logic [2:0] kind_of[$];
  int         records, issued;

  initial begin
    records = $fopen("records.txt", "w");
    issued  = $fopen("issued.txt", "w");
    if (records == 0 || issued == 0) $fatal(1, "cosim_top: cannot open the record files");
  end

  always @(posedge start) begin
    made_with.push_back(code);
    kind_of.push_back(ctrl.issue_kind);
    $fdisplay(issued, "%0d %0d", code, ctrl.issue_kind);
    $fflush(issued);
  end

  // END OF RUN
  // The run ends FINAL_SETS sets after the climb's step is down to CLOSE_STEP, with the code
  // a few codes from the point. Each climb set takes 5 bits, and the climb down to a one-code
  // step and the tracker's first sets would not fit in 128 bits.
  logic close = 1'b0;
  int   final_samples = 0;

  always @(posedge clk) begin
    if (rst_n && (ctrl.tracking || ctrl.climb_step <= CLOSE_STEP)) close <= 1'b1;
  end

  always @(posedge clk) begin
    if (valid) begin
      while (kind_of.size() > 0 && kind_of[0] == ctrl.KIND_CAL) begin
        void'(made_with.pop_front());
        void'(kind_of.pop_front());
      end
      if (made_with.size() == 0) $fatal(1, "cosim_top: a result with no bit behind it");
      void'(kind_of.pop_front());
      $fdisplay(records, "%0d %0d %0d %0d %0d", made_with.pop_front(), bit_out, td, keep, timeout);
      $fflush(records);
      if (close && !timeout) final_samples++;
      if (close && !timeout && final_samples == FINAL_SETS * SET_LEN) finished <= 1'b1;
    end
  end

endmodule
