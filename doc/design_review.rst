Design review
=============

The plan was reviewed by reading before any design work, and a second reading of the plan and the
specification added three cases later. Each finding is listed with its failing case, its severity,
the fix and the test or run in this repository that covers it. Where the part that covers a finding
is not built yet, that part is named and the finding is on the pending list in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The injection LSB leaves its window at the cap crossings
     - A 5 fF C_s against a 15 fF C_q gives a coupling ratio of 0.20 to 0.30 over the MIM's area and
       edge tolerance, and with the supply the LSB spans 1.7 to 1.8 to 1, more than the window's 1.67.
       The locked corners pair ss with cap high and ff with cap low and hide it.
     - serious
     - C_s near C_q (30 fF MIM against about 30 fF of own node), tap difference near 0.1 V.
     - ``inject`` bench at the four corners; the supply and cap crossing is a listed run (see
       ``signoff/pending``).
   * - 2
     - A 15 fF latch node cannot hold a 7 mV offset
     - Wn 1 um and Wp 2.5 um at 0.15 um give about 16 mV sigma, and the worst of 30 samples exceeds
       the 29 to 33 mV that the span allows.
     - serious
     - 0.75 um2 of nfet and 3.15 um2 of pfet gate a side, so C_q is near 30 fF.
     - ``meta`` bench (``meta_margin_mc``, 30 samples), which prints the offset in mV.
   * - 3
     - Nothing bounds tau against the TDC bin
     - A 25 ps latch read through a 40 ps stage gives tau/bin of 0.6 and a rise of about 2 units.
     - fatal
     - tau of at least 1.5 bins at every corner, bin at most 50 ps at ss_cold with buffered taps.
     - ``latch_tau`` and ``tdc_bin`` at every corner, tau/bin tabulated in the README, and
       ``main_td_rise`` at every corner.
   * - 4
     - Coarse and fine codes slip by one ring period
     - The wave in flight at stop reaches the counter's tap after the sampling flops have fired, so
       about one sample in 14 reads a whole period off.
     - serious
     - Two counters half a lap apart, chosen by the fine code, fine counted by ones, N odd (9).
     - ``tdc_bin`` sweeps stop over two ring periods in quarter-bin steps and prints
       ``monotonic_error_units``, held by the project's ``tdc_monotonic`` row at every corner.
   * - 5
     - A timeout cannot be recognised
     - With bias stuck the latch never resolves, the counter is read while rippling and keep is
       asserted every cycle with a constant bit.
     - serious
     - A done flop in tick_tdc, set by stop and cleared by clr, passed through two flops in tick_ctrl.
       done low gives the top code, keep low and timeout high.
     - ``tests/test_timeout.py`` (stop path cut by a patch on a copy) and the timeout cases of the
       Icarus bench ``tests/rtl/tick_ctrl_tb.sv``.
   * - 6
     - The loop cannot climb out of code 0
     - Four-sample sets tie far from the point, so a one-code climb gains 0.3 units against the 3
       that the row needs.
     - serious
     - 16-code first step, direction kept on ties, reversal and halving on a drop of more than one
       unit, saturation at the ends.
     - The loop and its bench are not built yet.
   * - 7
     - The planned model fault moves nothing
     - A larger unit capacitor cancels in C_u/C_f and moves the LSB by 1.3%.
     - serious
     - The fault becomes C_s drawn at twice its side, which raises the LSB by about 1.6.
     - The fault comes with the model, which is not built yet.
   * - 8
     - The taps cannot settle with decoupling on them
     - At 40 uA the taps see 6 to 7 kohm, and 370 to 480 fF of bottom plates leave 1% to 5% of the
       step missing at start.
     - minor
     - No decoupling on the taps, string near 50 uA, taps fed from the decoupled vref through one
       unit each.
     - ``inject`` prints ``tap_error_pct`` at every corner.
   * - 9
     - The rail release can fire both detectors
     - A footer ahead of the header lets q and qb fall together into the detector threshold.
     - minor
     - Header and footer driven by one start stage, the header one inverter earlier.
     - ``latch_tau`` prints the common-mode minimum after release at every corner.
   * - 10
     - The CPU budget missed the staircase and the closed-loop run
     - A 256-code staircase of the whole circuit takes about 27 min at ss.
     - minor
     - The staircase runs the arrays and the divider with the latch held collapsed and no TDC.
     - ``inject`` bench; the per-bench times of the CI log in the README.
   * - 11
     - Once its step is down to one code, the loop walks away from the point
     - With tau/bin 1.5, 1 LSB of noise and a step of 1, the mean t_d falls by less than one unit a
       set beyond four codes, so the climb never reverses and the code runs to an end.
     - serious
     - To be built with the loop: compare each mean with the best since the last reversal, keep the
       step at least 1 and enlarge it again while the mean stays well below that best.
     - Not built yet; listed in ``signoff/pending``.
   * - 12
     - A fixed t_d threshold keeps forced bits when the supply droops
     - The latch regenerates from vdd/2 while the ring sees full vdd. With standard devices tau rises by
       about 29% from 1.8 V to 1.62 V and the ring slows by 9%, so tau/bin grows and a threshold set at
       1.8 V accepts larger inputs at 1.62 V.
     - serious for the plan
     - The latch's low-Vt pair follows the ring. At tt, 1.8 V to 1.62 V moves tau from 55.2 ps to
       64.4 ps and the bin from 30.1 ps to 35.8 ps, so tau/bin goes from 1.83 to 1.80
       (``latch_tau`` and ``tdc_bin`` with ``--at vdd=1.62``). The single threshold rule for the model
       and tick_ctrl (derived from t_d at known codes far from the point) comes with the loop.
     - tau/bin at each corner in the README; the droop runs above are listed runs, not rows; the
       threshold rule is on the pending list.
   * - 13
     - Both coarse counters run on after stop
     - The edges in flight after stop opens the ring gate are counted by both counters, so a t_d of
       17 units can read 35.
     - serious
     - Each counter's clock is gated by stop at its own tap, so the counter whose edge is far from
       stop holds a clean count.
     - ``tdc_bin`` sweep and the project's ``tdc_monotonic`` row at every corner.

Review of the first cut
-----------------------

The first whole circuit was read again with its netlists, benches and records, and three short
benches were rerun at tt with one element added. The findings below were fixed in the second step.
Figures are from the schematic unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - tau was taken from the nominal mid-code, not from the latch's own balance point
     - The two-point estimate at codes 130 and 150 read 128.8 ps with 1 fF added to q alone and
       45.5 ps with 1 fF on qb, for a latch of about 55 ps. 1 fF moves the balance point by
       0.63 mV, and an extracted latch carries imbalances of that size.
     - serious
     - ``latch_tau`` bisects to the balance code in the same run, times t_d 2 and 24 codes beyond
       the two codes that bracket it, and fits t_d = a - tau ln|dV - V_os| with V_os searched
       inside that bracket (``tick/tau.py``). Its stop node carries the TDC's own stop input.
     - ``latch_tau`` at every corner. At tt (``signoff sim`` of the bench and of two copies with one
       1 fF capacitor added): 55.11 ps balanced, 55.88 ps with 1 fF on q, 56.00 ps with 1 fF on
       qb, offsets -0.07, +0.65 and -0.74 mV; both within 1.7% of the balanced figure.
   * - 15
     - No block bench gave the model the dead time that makes up most of t_d
     - Over 1 to 20 mV, t_d runs from 37 to 30 units at tt with about 27 units of dead time, and
       the model must hold that to about half a unit.
     - serious
     - ``tdc_bin`` prints ``decode_origin_units``, the decoded code less the start-to-stop time at
       the pins in bins, and ``latch_tau`` drives the TDC's own stop load.
     - ``tdc_bin`` at every corner: -5.547 units at tt and -6.797 at ss_cold
       (``signoff sim signoff/tick.toml tdc_bin --corner tt,ss_cold``).
   * - 16
     - The TDC stop sweep missed the laps where t_d lies
     - The main run's t_d sits at 27 to 45 units (1.5 to 2.5 laps) but the sweep covered 2 to 4
       laps, so counter B's step near code 27 was never swept.
     - minor
     - The sweep places stop from 1.25 to 3 laps after start in quarter bins (22.5 to 54 units,
       126 steps), through counter B's steps at 27 and 45 and counter A's at 36.
     - ``tdc_monotonic`` at every corner: 0 units at tt and ss_cold in the run above.
   * - 17
     - The recorded run times were waits for cores
     - The README gave the main run 27 to 32 min from the run folders of a CI run in which
       benches queue for cores. Run alone it takes about 8 CPU min at tt.
     - minor
     - Bench times are CPU (user) times of one process tree, measured by ``make times``
       (``tick/bench_times.py``, one ``signoff sim`` a bench and corner).
     - The README's run-time table.
   * - 18
     - ``make main`` lost results on a mistyped corner
     - ``make main CORNER=nokit`` emptied the previous run before failing, and a second corner
       replaced the first.
     - minor
     - ``tick/main_run.py`` checks the corner, the kit and the tools before anything runs, keeps
       each corner in ``build/main/CORNER/``, prints the bits done of 96 while it runs, and ends
       with the figures and the table's path.
     - ``tests/test_main_run.py``.
   * - 19
     - The README did not serve a newcomer
     - It gave no port list, no tool versions, no key to the per-bit table, and not the state of
       every row of the specification.
     - minor
     - The README carries port tables of tick_core and tick_ctrl, a prerequisites table, a legend
       for the per-bit table and the status of every row.
     - The README.
   * - 20
     - The kit's standard-cell netlists carry no junction areas
     - The TDC's tap alignment and counters were tuned against the kit flops' plain netlists. With
       the kit cells replaced by their Magic extractions (``signoff extract``), ``tdc_bin`` gave a
       monotonic error of 17 units at tt (bin 30.1 ps), and at ss_cold neither counter counted: the
       first counter clock pulses (about 210 ps and 310 ps) are too short for the extracted dfrtp_1.
     - serious
     - The 22 kit flops are replaced by flops of our own inside tick_tdc, each MOS with its junction
       areas (static master-slave samplers, single-phase toggle counter bits, NAND-gated counter
       clocks). ``tdc_bin`` gives a monotonic error of 0 at the four corners and a bin of 41.7 ps at
       ss_cold.
     - ``tdc_bin`` at every corner (``tdc_monotonic``, ``tdc_bin``, ``tdc_range``).
   * - 21
     - A few attofarads of code-dependent coupling onto q equal one unit once the arrays are drawn
     - The arrays carry code and ~code, so a parasitic from bit i's nets onto f or q adds in q - qb:
       about 0.12 fF between bot7 and q's route is about one LSB of DNL at the major carry.
     - serious
     - In the drawn array no sel, code, inj or bottom-plate net couples to out or f except through
       each unit's identical plate (0.277 to 0.280 fF a unit to f), f joins on met4 columns and a
       strip in every row gap, and the sel pairs run outside the array.
     - ``inject_dnl`` on the extracted array at the four corners (``signoff/tick_inject.toml`` and
       the whole-circuit configuration), and ``inject_dnl_mc`` over 30 mismatch samples.
   * - 22
     - The held latch leaks the injected step
     - At ff, 105 C, 1.62 V the LSB read 0.295 mV (0.271 mV with cap low) against the 0.3 mV floor,
       and a larger tap ratio moves the failure to the fast, cold, high-supply crossing.
     - serious
     - The pair pfet whose Vgs sits near zero during the hold is 0.45 um long instead of 0.35 um,
       and the header and footer are doubled to keep tau (``doc/design_notes.rst``).
     - The project's row ``inject_lsb_ff_hot`` (ff_cold at 105 C and 1.62 V) and ``make crossings``
       (``doc/crossings.rst``).
   * - 23
     - Circuit faults stop reaching the simulation once a block is drawn
     - A patch to ``cells/tick_inject.spice`` alone leaves the extracted array unchanged, so the
       planted DNL fault would no longer be caught.
     - serious
     - ``swap_inject_bits`` patches the schematic and ``layout/core.py`` alike and rebuilds with
       ``make layout``, so LVS still matches and the extracted array carries the slip.
     - The fault run of ``signoff/tick.toml``.
   * - 24
     - The drawn latch and array carry more node capacitance than the schematic estimate
     - The extracted latch adds about 15.5 fF to each of q and qb, and with both blocks extracted
       the LSB read 0.279 to 0.288 mV at the four corners.
     - serious
     - Taps 4/60 of vdd apart (was 2/42), units 2.2 um wide to keep the taps settling, and the
       arrays' own configuration simulated against the extracted latch.
     - ``inject_lsb`` in all three configurations and ``inject_lsb_ff_hot``.
   * - 25
     - The TDC's own counter bits were dynamic
     - At ff, 105 C, 1.62 V a counter bit that never toggled read 0.80 V 19 ns after stop, when
       tick_ctrl reads it, and at 1.98 V two bits read 0.62 V and 0.59 V. ``tdc_bin`` reads 3 ns
       after stop and did not see it.
     - serious
     - Keepers on every counter bit and on done, active only where nothing else drives the node.
     - The project's row ``tdc_hold`` (ff_cold at 105 C, 1.62 V and 1.98 V): 0.07% of vdd worst,
       against 35.5% with the counters as they were.

Review of the loop
------------------

The loop, the alarm and the threshold rule in tick_ctrl were given the same review before they were
signed off. The reviewer had no part in their design, read the plan and the RTL, and ran the RTL in
Icarus against model plants (``tick.closed_loop.run`` with ``tick.model.uniform`` at the tt, slow and
fast ratios of tau to bin) on fixed seeds. Findings 26 to 28 and 32 were fixed, and the fixes are
guarded by cases of the ``loop_bench`` bench. Figures are from the model plants.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - A stop that comes from one side only is not caught
     - A bit that resolves to 0 never sets done. At set_len 16 and 128 about 75% of bits time out at
       random, never set_len in a row, and 1141 and 1845 bits were kept over 10 000, every one a 1,
       with alarm low.
     - serious
     - Timeouts are also counted over each block of 256 raw bits, and 8 or more raise the alarm.
       The alarm then stands until a whole block is clean, up to 512 bits after the fault ends.
     - ``loop_bench`` cases ``one_sided_stop`` and ``timeouts_release``.
   * - 27
     - A droop between the near and the far calibration group halves the margin
     - With the near group measured before a droop (tau up 30%, bin up 10%) and the far group after
       it, tau/bin read 1.81 against 3.15, and K acted as 2.44 instead of 4 for 2048 bits.
     - serious
     - The two groups are interleaved bit by bit, so both see the same supply.
     - ``loop_bench`` case ``droop`` (threshold within one unit of the rule before and after).
   * - 28
     - Near a span end the far group is shortened and t_f is not corrected
     - At a point 10 mV from either end the far distances were clamped by the span, the threshold sat
       about one unit high, K acted as 4.43 and the kept fraction fell from 0.62 to 0.42.
     - serious
     - A calibration bit that has no room on its own side takes its nominal distance on the other
       side. Both sides cannot lack room, because the span is wider than twice 74 codes.
     - ``loop_bench`` case ``span_end_threshold`` (0.16 unit between code 230 and mid-span).
   * - 29
     - Every kept bit carries its probe's half-code offset
     - At a point of 127.4, kept bits issued on the upper probe were 61% ones and those on the lower
       probe 37%, so 63% of kept bits can be guessed from the issued code. The four NIST tests
       still pass (least proportion 0.98), because the interleaved probes cancel the bias on average.
     - serious
     - None in tick_ctrl. A whole code cannot sit closer than half an LSB to the point, and one LSB
       is about one sigma of noise. The datasheet states the min-entropy (about 0.68 bit per kept
       bit given the code) and that a conditioner is needed before the key store. A finer final
       step of the array would lower it.
     - ``loop_bench`` prints ``kept_ones_upper_probe`` and ``kept_ones_lower_probe``.
   * - 30
     - fine, the coarse counts and bit are sampled at the same edge as done
     - A stop 50 ps before the capture edge, with the fine flops settling 100 ps after it, gave
       td = 360 against 347 with done seen.
     - minor
     - None in this step. It needs a stop within a clock edge of the end of the capture phase, near
       the end of the TDC's range, where t_d is far above any threshold.
     - Not covered.
   * - 31
     - A lost tracker climbs again from gain shift 2 and settles again
     - At the slow ratio with 0.45 mV of noise one seed left the tracker on the point, restarted at
       shift 2, and kept nothing for 4096 bits. The plan's resume within 2 codes of the old position
       is not built.
     - minor
     - Not fixed. The return needs two 8-set blocks 1.5 units low, which fired 1 to 2 times in
       12 000 bits on noise.
     - ``loop_bench`` figures ``converge_*_tracker_starts``.
   * - 32
     - A set_len write that leaves the set size unchanged restarted the climb
     - 5 to 6, both rounded to 4, kept nothing for 4152 bits, and the restart climbed from a far
       calibration code.
     - minor
     - Only a change of the set size restarts the climb, and it starts from the tracker's centre.
     - ``loop_bench`` case ``set_len_6``.
   * - 33
     - The end alarm fires during a climb from code 0 or 255
     - The climb visits an end legitimately, and alarm stood for the first 13 bits.
     - minor
     - Not fixed. Nothing is kept then, because the tracker has not settled.
     - ``loop_bench`` cases ``converge_*``.

The loop as built departs from the plan in these points, each a choice the plan left open or a
case it did not meet:

- With loop_en low the code comes from code_in and the threshold pin is a raw threshold in TDC
  units, with no calibration, alarm or settle mask. The 96-bit main run uses this mode.
- After the tracker starts, calibration bits alternate with tracker bits until the first 32 are
  done. After that one calibration bit goes out every 64 bits, so a full calibration takes about
  2048 bits. A calibration bit that times out is issued again, so every group holds 16 bits.
- tau/bin comes from a serial divider over 29 clocks, once a calibration. The set means still need
  no divider.
- The gain shift is 2 plus log2 of the sets since the tracker started, up to 9, plus log2(set size / 4),
  because sets of 128 at shift 2 threw the position about 10 codes off.
- The tracker is judged lost only after two 8-set blocks in a row, each more than 1.5 units a sample
  below the running level. One block alone fired on the long upper tail of t_d 3 to 9 times in
  12 000 bits.
- A climb set drops the bit issued before the set ended, so it costs set_len + 1 bits.
- The pass-fraction alarm counts every bit in its 256-bit blocks, calibration bits included.

Run-time review
---------------

The benches of the model, agree, closed-loop and flow rows were first built outside CI, because
together they would have taken CI past its CPU budget. They were then measured where their CPU
goes, cut, and put back in ``signoff/tick.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - Seven locked rows were not measured in CI
     - loop_td_rise, model_kept, model_nist, model_agree and the three flow rows stood in a file
       outside ``signoff/``, so a landing could miss them unseen.
     - serious
     - Every bench in ``signoff/tick.toml``, with its CPU cut (rows 35 to 38).
     - CI run of commit 33fe120
   * - 35
     - A closed-loop bit cycle looked 1.8 times as costly as a main-run one
     - Side by side at tt, 721 time points and 2,724 Newton iterations a bit cycle against 715 and
       2,697, and Icarus with d_cosim under 0.1% of either run. The 13 s a bit cycle was machine load.
       About 40% of the points fall in the 3 ns after start, where ngspice's forced trtol of 1 holds.
     - minor
     - Both runs pause at 38 and 58 ns of each bit cycle and run that window at xtrtol 2, the rest
       at 20. main went from 69,714 to 42,880 time points, with 8 of 96 t_d one unit lower at tt.
     - ``main`` and ``cosim`` print time_points and rejected_points
   * - 36
     - The model and agree benches swept the TDC over more than they read
     - At tt the sweep at reltol 1e-4 took 177 of the model's 617 s and 174 of agree's 326 s, and
       the drooped supply repeated it.
     - minor
     - agree reads the TDC at its ten points' own start-to-stop times; the model scales its edges by
       the drooped ring's lap. A drooped staircase fitted to the nominal shape missed by 0.05 LSB at
       ss_cold, so that run stays whole (design notes).
     - ``model_agree`` and ``model_kept`` at every corner
   * - 37
     - The circuit faults reran the 256-code staircase at every corner
     - swap_inject_bits and cs_double each cost about 10 CPU min.
     - minor
     - Both aim at the carry bench's nominal rows (ten codes), inject_carry_dnl and inject_ends_lsb.
     - the faults check
   * - 38
     - The flow's IO pins met the power grid at the die's edge, and the slow corner missed
     - 22 routing violations and 44 KLayout DRC errors, every one met3 between a pin and VSS; setup
       -0.355 ns at ss_n40C_1v60, because the repair after the tree stopped at +0.64 ns on placement
       parasitics.
     - serious
     - A 2 um core margin, and a 1.3 ns setup margin on every endpoint after the tree.
     - ``flow_violations``, ``flow_slack_slow``
   * - 39
     - The injection benches lacked tick_core's wire loads
     - With 2.4 fF of route on each latch node the LSB at ff, 105 C, 1.62 V, cap low read 0.298 mV.
     - minor
     - Loads shared from one file, taps 4/58 of vdd apart.
     - ``inject_lsb_ff_hot``, ``inject_lsb``
