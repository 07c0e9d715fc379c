olona-tick datasheet
====================

olona-tick is a true random number generator for a SKY130 radio SoC. It supplies pairing and
session keys. In every bit cycle a cross-coupled latch is collapsed to mid-rail, given a small
differential charge set by an 8-bit injection code, and released. A ring TDC measures the time the
latch takes to resolve, t_d = tau ln(K dVf/dVi). The grader keeps a bit only when t_d reaches a
threshold set in units of tau, and a loop moves the code to hold the latch's input on its balance
point. Neither reads a bit value, so a bit forced by a deterministic bias (a PA burst, a supply
droop) resolves quickly and is dropped. The design follows the resolution-time quality control of
Tokunaga, Blaauw and Mudge, "True Random Number Generator With a Metastability-Based Quality
Control" (IEEE JSSC, 2008), Sections II and III.

A 50 MHz clock and four phases a bit give 12.5 Mb/s raw. The supply range is 1.62 V to 1.98 V and
the junction temperature range -40 C to 105 C.

Design
------

.. code-block:: text

                     vref tap_lo tap_hi
     tick_divider ────────┬─────────────┐
                          │             │
     code  ──► tick_inject ──Cs──► q ─┐ │
     ~code ──► tick_inject ──Cs──► qb ┤ tick_latch ──q,qb──► tick_detect ──stop──► tick_tdc
                                      │   ▲ eq bias start         │ bit              │ fine, coarse_a,
                                      │   │                       ▼                  ▼ coarse_b, done
     clk ─────────────────────────────────┴──────────────── tick_ctrl
                                                            bit_out, td, keep, valid, alarm, code

The latch pair is low-Vt and sits on virtual rails, so it can be held at vref and released by one
start stage. Each injection array holds 255 unit MIMs in binary groups and couples its floating
node to the latch through a 30 fF series MIM. The arrays carry code and ~code, so the differential
step is twice one array's. A res_high_po string gives vref at vdd/2 and two taps 4/58 of vdd apart,
so the LSB follows the supply. The detector's skewed inverters stop a 9-stage gated ring, whose
sampled taps and two lap counters half a lap apart give t_d in units of one ring stage. tick_ctrl
is synthesisable SystemVerilog. It sequences the phases, decodes t_d, runs the loop and the
threshold rule, and grades each bit.

The latch and both arrays are drawn by ``layout/core.py``, checked by Magic and KLayout DRC and
netgen LVS, and extracted with capacitance only. Every whole-circuit figure below uses the
extracted latch and arrays.

.. list-table::
   :header-rows: 1

   * - tick_latch (26 um by 34 um)
     - tick_inject (one of two)
   * - .. image:: tick_latch_layout.png
     - .. image:: tick_inject_layout.png

Bit cycle
---------

.. list-table::
   :header-rows: 1

   * - Phase
     - Clock cycle
     - Action
   * - reset
     - 0
     - bias, eq and clr high. The latch nodes, both floating nodes and the virtual rails sit at vref,
       every bottom plate at tap_lo, the TDC cleared. The code for this bit is loaded.
   * - inject
     - 1
     - eq falls at the rising edge. inj rises at the falling edge and moves each set bit's bottom
       plates to tap_hi. The previous bit's result leaves tick_ctrl with valid.
   * - resolve
     - 2
     - bias falls, then start rises. The latch regenerates and the ring runs until stop.
   * - capture
     - 3
     - tick_ctrl reads done, bit, the fine code and both lap counts at the rising edge. With done
       low the bit is a timeout (td = 2047, never kept).

Every edge that matters to the analog path lies half a clock period (10 ns) from the next one.

Ports
-----

tick_core is the analog top, with every block in transistors and tick_ctrl through d_cosim. Its
pins are those of the whole-circuit run.

.. list-table::
   :header-rows: 1

   * - Pin
     - Width
     - Direction
     - Meaning
     - Unit and timing
     - Reset value
   * - vdd
     - 1
     - supply
     - Supply
     - 1.62 V to 1.98 V
     -
   * - vss
     - 1
     - supply
     - Ground, the only net tapping the substrate
     - 0 V
     -
   * - clk
     - 1
     - input
     - Bit-cycle clock, buffered inside by a kit clkbuf_2
     - 50 MHz, four cycles a bit
     -
   * - q, qb
     - 1 each
     - inout
     - Latch nodes, brought out for testbenches only
     - V, collapsed to vref in the reset phase
     - vref


tick_ctrl, with the ring length N = 9 as drawn in tick_tdc:

.. list-table::
   :header-rows: 1

   * - Pin
     - Width
     - Direction
     - Meaning
     - Unit and timing
     - Reset value
   * - clk
     - 1
     - input
     - Bit-cycle clock
     - 50 MHz, rising edges start the phases
     -
   * - rst_n
     - 1
     - input
     - Asynchronous reset, low active
     - released on the second clock edge after it rises
     -
   * - code_in
     - 8
     - input
     - Injection code while the loop is off
     - LSB of the array, loaded at the reset edge
     -
   * - loop_en
     - 1
     - input
     - Code loop and threshold rule on; low, the code is code_in and threshold is in TDC units
     - a rise restarts the coarse climb from code_in
     -
   * - threshold
     - 11
     - input
     - With the loop on, the margin K of the rule t_f + K tau/bin; with it off, the threshold itself
     - K in natural-log units with 4 fraction bits, or TDC units
     -
   * - set_len
     - 8
     - input
     - Samples a loop set
     - 4 to 128, rounded down to a multiple of 4; a change restarts the climb
     -
   * - fine
     - N
     - input
     - Sampled ring taps from tick_tdc, fine[0] first
     - static once done is set
     -
   * - coarse_a, coarse_b
     - 6 each
     - input
     - Lap counts of the two counters half a lap apart
     - ring periods
     -
   * - done
     - 1
     - input
     - Set by stop, cleared by clr
     - passes two flops before use
     -
   * - bit_in
     - 1
     - input
     - Latch decision from tick_detect (qb side)
     - read at the capture edge
     -
   * - eq
     - 1
     - output
     - Equaliser and floating-node reset
     - high in the reset phase
     - 1
   * - bias
     - 1
     - output
     - Rail collapse to vref
     - high in the reset and inject phases
     - 1
   * - start
     - 1
     - output
     - Releases the latch rails and starts the ring
     - high in the resolve and capture phases
     - 0
   * - inj
     - 1
     - output
     - Moves each set bit's bottom plates to tap_hi
     - rises 10 ns after eq falls, falls at the reset edge
     - 0
   * - clr
     - 1
     - output
     - Clears the TDC counters and done
     - high in the reset phase
     - 1
   * - code, code_b
     - 8 each
     - output
     - Code to the q array and its complement to the qb array
     - changes only at the reset edge
     - 0x00, 0xff
   * - bit_out
     - 1
     - output
     - The latch's bit
     - registered with valid
     - 0
   * - td
     - 11
     - output
     - Resolution time 2N coarse + fine position
     - TDC units, 2047 on a timeout
     - 0
   * - keep
     - 1
     - output
     - td at or above the threshold and done; with the loop on, also calibrated, past the tracker's 4096-bit settle and no alarm
     - registered with valid
     - 0
   * - timeout
     - 1
     - output
     - done was low at capture
     - registered with valid
     - 0
   * - valid
     - 1
     - output
     - One-cycle strobe of a new sample; low for calibration bits, which are never output
     - once a bit, at the inject edge
     - 0
   * - alarm
     - 1
     - output
     - Loop alarm, keep held low while it stands
     - rises on the conditions of Operation, falls after a whole set without them
     - 0
   * - set_len_clamped
     - 1
     - output
     - set_len was outside 4 to 128 or not a multiple of 4
     - follows the pin one clock later
     - 0



Operation
---------

With loop_en high, tick_ctrl tunes the code on the mean t_d of each set of set_len samples, and
grades every bit against a threshold that it calibrates itself.

- The coarse climb starts from code_in with a 16-code step. Each set's mean is compared with the
  best since the last reversal, and a fall of more than one TDC unit reverses the direction and
  halves the step. The code saturates at 0 and 255.
- When the step reaches one code, the fine tracker takes over. It holds a position x with 14
  fraction bits and issues two probes, x + 0.5 and x - 0.5, each turned into whole codes by its own
  first-order sigma-delta and interleaved inside each set (upper, upper, lower, lower). After each
  set x moves by the difference of the probes' t_d sums, shifted right by a gain shift that rises
  from 2 to 9 as the sets double. The average code then sits within a few hundredths of a code of
  the balance point.
- The tracker returns to the climb only when two 8-set blocks in a row fall more than 1.5 units a
  sample below the running level.
- Calibration bits at known distances on both sides of x (3 to 6 codes and 40 to 74 codes, 16 bits
  each, spread geometrically and interleaved near and far) give t_f, the t_d at the far input, and
  tau/bin from the rise between the two groups. The threshold is t_f + K tau/bin, where K is the
  threshold pin in natural-log units with 4 fraction bits. A bit is then kept when its input is
  under about exp(-K) times the far input, at every corner. The calibration runs in a burst when
  the tracker starts and then one bit in every 64.
- Nothing is kept before the first calibration, nor for 4096 raw bits after the tracker starts.
  Calibration bits, timeouts and climb bits are never output as kept, and calibration bits do not
  raise valid.

alarm rises, and keep is held low, while any of these holds:

- set_len timeouts in a row (the code is then frozen), or 8 or more timeouts in a block of 256 raw
  bits;
- the code at 0 or 255 in either of the last two sets;
- under 5% of raw bits passing the grade in a block of 256, counted once a calibration exists.

alarm falls when none of them holds for a whole set.

With loop_en low the code follows code_in, the threshold pin is a threshold in TDC units, and
there is no calibration, settle mask or alarm. The 96-bit main run uses this mode.

Electrical characteristics
--------------------------

Every row of the specification and the project's own rows, with the value nearest the limit at
each corner. "whole circuit" rows simulate every block in transistors, with the latch and both
arrays as extracted from their layout (capacitance only) and the divider, detector and TDC as
schematics with junction areas and tick_core's wire loads. "extracted latch" and "extracted array"
rows come from the blocks' own configurations. Rows read from the model use parameters from block
runs at the same corner, made inside the model bench. Figures of the main and cosim runs carry the
seeded noise source sized from the latch's .noise and are estimates.

.. include:: datasheet_rows.rst

tau and the TDC bin in the whole circuit (CI run of commit b0669e5), and their ratio, which sets the t_d rise:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - tau, ps (latch_tau)
     - 80.5
     - 128.8
     - 126.3
     - 51.4
   * - TDC bin, ps (tdc_bin)
     - 30.2
     - 41.7
     - 42.7
     - 22.2
   * - tau/bin
     - 2.66
     - 3.09
     - 2.96
     - 2.31

Power, energy and rate
----------------------

The analog blocks draw 205 uW at tt in the 96-bit main run (155, 154 and 272 uW at ss_cold, ss_hot
and ff_cold). tick_ctrl runs in d_cosim and draws nothing there. The flow's vectorless estimate for
tick_ctrl alone is 3.14 mW, so the specification's 500 uW at tt is not met.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Supply power, uW (analog blocks only, main run, CI run of commit b0669e5)
     - 205
     - 155
     - 154
     - 272
   * - Energy a raw bit, pJ (analog blocks only, power over 12.5 Mb/s)
     - 16.4
     - 12.4
     - 12.3
     - 21.8
   * - Kept fraction (model, CI run of commit b0669e5, see Kept bits)
     - 0.695
     - 0.673
     - 0.604
     - 0.529
   * - Graded rate, Mb/s (12.5 Mb/s times the kept fraction)
     - 8.7
     - 8.4
     - 7.6
     - 6.6
   * - Energy a kept bit, pJ (analog blocks only)
     - 23.6
     - 18.4
     - 20.4
     - 41.2

Kept bits
---------

The model bench runs the loop's RTL in Icarus against the model at each corner, with the margin
K = 4, 4-sample sets and fixed seeds, for 52 000 bit cycles. Its stream is the kept bits in order
after the tracker's settle, cut into 100 sequences of 128 bits for the four NIST tests of SP 800-22
Rev. 1a (frequency, block frequency with blocks of 32, cumulative sums forward and reverse, runs)
at alpha 0.01. The kept fraction counts every bit cycle, calibration and settling included.

.. list-table::
   :header-rows: 1

   * - Model bench (CI run of commit b0669e5)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - Kept fraction (at least 0.25)
     - 0.695
     - 0.673
     - 0.604
     - 0.529
   * - Least NIST proportion (at least 0.96)
     - 1
     - 0.97
     - 0.98
     - 0.98

The least proportion sits close to the limit. In a run outside CI with the model's ss_cold
parameters of commit d8252ff, from before the divider's taps moved to 4/58 of vdd, and 21 stream
seeds, the bench's own among them, it averaged 0.974 and fell under 0.96 twice, both times to 0.95.
That spread was not measured again with the present parameters. An ideal source in the same
pipeline falls under 0.96 in about 1.3% of trials in the behavioural Monte Carlo of the plan's
review. A margin of 3.5 or 4.5 in place of 4 did not lift it (design notes).

A kept bit is not a full bit of entropy. The tracker holds the average code on the balance point,
but each bit is issued at a whole code, half a code or less from the point, and one LSB is about
one sigma of the latch's noise. In the loop's bench (model plant at tt, point at 127.4) kept bits
issued on the upper probe were 57% ones and those on the lower probe 39%, so a bit can be
guessed from its issued code about 60% of the time (63% in a longer run of 40 000 bits). The min-entropy is about 0.68 bit per kept bit
given the code, although the four NIST tests pass, because the interleaved probes cancel the bias
over a sequence. A conditioner must therefore sit between this generator and the key store,
crediting each kept bit with no more than 0.68 bit of entropy. A finer final step of the array
would lower the bias.

The grade rejects a bias that the span can cancel only after the tracker has moved. A bias of one
LSB is not caught by any alarm, and until the tracker has re-centred the kept bits carried
52% ones in the loop's bench. A periodic disturbance of 3 LSB with a 512-bit period kept
29 bits in 4000, 76% of them ones, without an alarm, because the tracker
is judged lost again and again and nothing is kept during each settle. The threshold follows a
droop only after the next calibration, which takes about 2048 bits, so a droop shorter than about
160 us is graded with the threshold from before it.


What is not met
---------------

Every item below stands in ``signoff/pending``, which CI prints, except the stretch rows, which
gate nothing.

- Supply power at tt is not met once tick_ctrl is counted. The analog blocks draw 205 uW, and the
  flow's vectorless estimate for tick_ctrl alone is 3.14 mW at its default activity, against the
  specification's 500 uW.
- tau is 128.8 ps at ss_cold on the extracted latch, over the stretch row's 100 ps. The
  extracted wiring adds about 15.5 fF to each latch node.
- model_agree reads the TDC block at the model's own start-to-stop times. It holds the model's
  latch law (tau, dead time and offset) to the transistors, but not the bin edges and decode origin
  that the model bench sweeps and quantises with. An earlier agree with its own sweep gave the same
  error of one unit at tt and ss_cold, at about 2.9 CPU min more a corner.
- A kept bit carries at most about 0.68 bit of min-entropy, and a one-LSB bias or a slow periodic
  disturbance raises no alarm (see Kept bits).

The stretch row model_droop is met: after a 50 mV droop the mean t_d is back within one unit of the
drooped circuit's own settled level within 0 to 8 iterations (CI run of commit b0669e5).

Plots
-----

Each plot is made by ``doc/datasheet_plots.py`` (``make datasheet``) from the run folders of the
run it names under it.

.. image:: datasheet_td_dvi.png

t_d against the input, transistors (noise source off) and model, at three corners (``agree``).

.. image:: datasheet_staircase.png

The injection staircase and its DNL at tt, extracted arrays (``inject``).

.. image:: datasheet_tdc.png

The TDC's transfer at tt with stop stepped in quarter bins (``tdc_bin``).

.. image:: datasheet_margin.png

Kept fraction and the least NIST proportion against the margin K, model at the tt parameters.

.. image:: datasheet_loop.png

The loop's convergence from code 0 in the whole circuit at the four corners (``cosim``).
