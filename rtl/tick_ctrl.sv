// Bit-cycle sequencer, resolution-time decoder and grader of the metastable-latch generator.
`timescale 1ns/1ps

module tick_ctrl #(
    parameter int N = 11                // TDC ring stages, odd
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic [7:0]    code_in,
    input  logic          loop_en,       // reserved for the code loop
    input  logic [10:0]   threshold,
    input  logic [7:0]    set_len,       // reserved for the code loop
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
    output logic          alarm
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

  // CODE REGISTER
  // Loaded only at the reset edge, while eq holds the floating nodes and inj is low.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      code   <= 8'h00;
      code_b <= 8'hff;
    end else if (next_phase == RESET) begin
      code   <= code_in;
      code_b <= ~code_in;
    end
  end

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

  // GRADE AND OUTPUT
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      valid   <= 1'b0;
      bit_out <= 1'b0;
      td      <= 11'd0;
      keep    <= 1'b0;
      timeout <= 1'b0;
    end else if (next_phase == INJECT && sample_ready) begin
      valid <= 1'b1;
      if (done_sync) begin
        bit_out <= bit_q;
        td      <= decoded;
        keep    <= decoded >= threshold;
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

  assign alarm = 1'b0;

endmodule
