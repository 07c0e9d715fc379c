Design notes
============
Design failures met while building the first whole circuit, each with its cause and fix. Figures
are schematic simulations at the corner named.

Latch too slow at ss_cold with standard-Vt devices
--------------------------------------------------
The first latch used nfet_01v8 and pfet_01v8 and gave tau = 55 ps at tt but 436 ps at ss_cold
(``latch_tau``). At release both gates sit at vdd/2 = 0.81 V, and at ss, -40 C the standard pfet
carries 0.2 uA/um there, so the pair regenerates in weak inversion. The pair now uses
nfet_01v8_lvt and pfet_01v8_lvt (see ``doc/table_gmid.png``), which gives 54 ps at tt and 71 ps at
ss_cold, and tau and the ring's stage delay now scale alike over the corners.

Slow detector output
--------------------
The skewed inverter first used a 2 um long pfet to put its threshold near 0.3 vdd. The edge that
matters is the output's rise, which that pfet drives, so stop came 1.2 ns after q crossed the
threshold and every t_d carried about 40 extra TDC units of dead time, which also lengthened the
whole-circuit run. A low-Vt nfet with a 0.5 um pfet keeps the threshold at 0.32 vdd (0.35 at
ss_cold) and brings stop within 0.37 ns of the crossing.

Equaliser and rail collapse weak at ss_cold
-------------------------------------------
Minimum standard-Vt transmission gates left q and qb 0.1 to 0.44 mV from vref after the 20 ns
reset at ss_cold, which showed as a DNL of 0.06 LSB in ``inject`` and would carry a resolved bit
into the next one. Both are now low-Vt gates. After a full swing, q - qb returns under 1 uV within
the reset phase at ss_cold.

Injection LSB high with the planned 0.1 V tap difference
---------------------------------------------------------
The held latch and detector load q with about 20 fF rather than 30 fF, so the coupling ratio was
near 0.6 and the LSB 0.48 mV at tt. C_s stays at 30 fF, which keeps the ratio less sensitive to
the cap corner, and the tap difference is 2/42 of vdd (86 mV at 1.8 V), giving 0.396 mV at tt.

Standard-Vt bottom-plate switches at mid-rail
---------------------------------------------
The array's switches pass tap_lo and tap_hi, both near vdd/2. Standard-Vt gates reach about
1 Mohm um there at ss, -40 C. They are now low-Vt transmission gates sized with their group.

Held step drained by the pair pfet
----------------------------------
Between inj and start the rails sit at vref, and the injection lifts both q and qb by about 22 mV
at ff, 105 C, 1.62 V, because every bottom plate of one array or the other moves to tap_hi. The pair
pfet whose source is the higher node then conducts with its Vgs near zero. A four-code cut of
``inject`` (codes 0, 127, 128 and 255) with the device currents saved showed 31 nA in that pfet at
code 255, against picoamps in the pair nfets, the equaliser and the collapse switches. The
8 um by 0.35 um low-Vt pfet sat at its minimum length, where its Vt rolls off, and the step fell by
14% between 2 ns and 9.5 ns after inj.

The pair pfet is now 7 um by 0.45 um, and the step falls by 1.5% over the same time. Its gate area
rises from 2.8 to 3.15 um2, which leaves the LSB at tt within 0.1%. The first attempt changed the
pfet alone and raised tau to 101.0 ps at ss_cold and 102.5 ps at ss_hot, over the stretch row's
100 ps. Doubling the header and footer to 16 um and 8 um, which do not load q, brought tau back to
94.6 ps and 96.0 ps. A wider pfet at 0.45 um would also do that, but 8 um already cost about 3% of the
LSB at ff, 105 C, 1.62 V with cap low.

All figures are from the schematic. Before is the 8 um by 0.35 um pfet with the 8 um header and 4 um
footer, and the same decks.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Figure
     - Before
     - After
     - Run
   * - LSB at ff, 105 C, 1.62 V, cap low
     - 0.260 mV
     - 0.309 mV
     - ``inject`` at that crossing (after: ``make crossings``)
   * - DNL at ff, 105 C, 1.62 V, cap low
     - 0.358 LSB
     - 0.036 LSB
     - ``inject`` at that crossing
   * - LSB at ff, -40 C, 1.98 V, cap high
     - 0.462 mV
     - 0.462 mV
     - ``inject`` at that crossing
   * - LSB at tt, ss_cold, ss_hot, ff_cold
     - 0.388, 0.372, 0.365, 0.401 mV
     - 0.387, 0.371, 0.365, 0.401 mV
     - end points of ``inject`` (before: of the four-code cut)
   * - tau at tt, ss_cold, ss_hot, ff_cold
     - 55.2, 72.4, 83.5, 36.2 ps
     - 61.8, 94.6, 96.0, 39.2 ps
     - ``signoff sim signoff/tick.toml latch_tau``
   * - least tau over the TDC bin
     - 1.64 (ff_cold)
     - 1.77 (ff_cold)
     - ``latch_tau`` over ``tdc_bin``
   * - least common mode after release
     - 0.73 V
     - 0.705 V (ss_cold)
     - ``latch_tau``
   * - offset sigma, least margin of 30 samples at tt
     - 7.0 mV
     - 6.96 mV, 35.2 mV
     - ``signoff sim signoff/tick.toml meta --corner tt --samples 30``

Drawn latch and array take a quarter of the LSB
------------------------------------------------
The extracted latch carries about 15.5 fF of wiring on each of q and qb (7.7 fF to other nets and
twice the 3.95 fF between q and qb), which the schematic did not have. With the extracted latch and
array in the whole-circuit configuration, the coupling ratio fell by about a quarter and the LSB
read 0.288, 0.283, 0.279 and 0.288 mV at tt, ss_cold, ss_hot and ff_cold, under the 0.3 mV floor
(``signoff sim signoff/tick.toml inject`` at the four corners). A larger C_s would have restored
the ratio but also loaded q, and the extracted tau at ss_cold was already near 125 ps.

The divider now has 60 units with the taps two units either side of vref, so the tap difference is
4/60 of vdd instead of 2/42, 1.40 times larger. The LSB of the same run is 0.403, 0.396, 0.391 and
0.403 mV. The longer tap legs first left 3.1% and 3.3% of the tap step unsettled at start at
ss_cold and ss_hot. Units 2.2 um wide instead of 1.41 um bring that to 0.79% and 0.72% (78 uA in the
string at tt). The arrays' own configuration now simulates them against the extracted latch, since
the latch's schematic without its wiring read the LSB a third high there. All figures are from the
extracted latch and arrays.

Bottom-plate wiring slows the small bits
----------------------------------------
The drawn array adds 30% to bit 7's bottom-plate capacitance and 1.25 to 3.4 times the units' own
to bits 3 to 0. With the schematic's switch sizes the small bits had not settled at start at
ss_cold, and the DNL of the extracted array was 0.27 LSB there against 0.022 on the schematic
(``signoff run signoff/tick_inject.toml``). On a copy of the ss_cold deck, bits 3 to 0 at 1.5 um
gave 0.138 LSB and every switch doubled gave 0.041 LSB. Every bottom-plate switch is now twice its
former width, and the whole-circuit configuration reads 0.049 LSB at ss_cold and 0.040 at ss_hot
with the extracted blocks.

Code edges against inj
----------------------
Code changes that fell on inj's falling edge glitched the select lines of the array. The code now
changes at the reset edge, while eq holds the floating nodes.

TDC odd taps a bin late
-----------------------
The odd taps pass a second inverter to rest low, so they reached the sampling flops about one bin
after the even taps and the codes came in pairs. Two minimum gates of extra load on each even tap
balance them.

TDC half laps offset by the flop's input
----------------------------------------
The kit flop's D input takes a rising edge 1.3 to 1.5 bins before an equal falling one, because its
input inverter has a weak high-Vt pfet. The two half laps were offset, codes 36 and 54 went missing
at ss_cold and the lap boundary stepped back one unit at tt. Skewed tap buffers pull falling taps
earlier and rising ones later, and the NAND's ring input is sized like an inverter's. The tap
positions now agree within 0.6 bin at the four corners.

Counter A stepped late
----------------------
Counter A's clock passed an inverter and a weak NOR, and the flop needs a whole clock pulse before
stop cuts it, so it stepped about 4 bins after its tap edge and left about one bin before the decode
changes counters. The counter gates now take stop through two inverters after the sampling clock,
and counter B's NOR takes tap 0 directly. Both counters step within about 2 bins of their edges.

Counter clear at ss_cold
------------------------
Clearing one counter bit raises the next bit's clock during the clear, and the kit flop's master
is reset only while its clock is high, through two slow series devices. A 0.3 ns clear left garbage
counts at ss_cold. tick_ctrl holds clr for the whole 20 ns reset phase, and stop falls during it, so
counter B cannot count the ring's rest level.

Whole-circuit run far over its CPU budget
-----------------------------------------
The first 4-bit run of ``main`` took 12 min. ngspice caps the step at the print step, and a
20 ps print step forced 20 ps steps through every idle stretch. The run now uses a 2 ns print
step, the default relative tolerance (1e-3, against 1e-4 before), KLU and trapezoidal
integration, and places the per-bit noise steps on clock edges so that they add no breakpoints.
Each change and the time it gave is in the README's budget table. The run remains over the 10 min
budget, because each clock edge still costs about 25 steps and the TDC's kit flops are half of the
1100 transistors.

Whole-circuit runs held at trtol 1
----------------------------------
A bit cycle of the closed loop (``cosim``) was recorded at about 13 CPU s against 7.1 s for one of
``main``. With ``rusage all`` after ``tran`` and both run side by side at tt, the two take the same
effort: 715 time points and 2,700 Newton iterations a bit cycle in ``main`` (96 bit cycles) and 721
and 2,720 in ``cosim`` (82 bit cycles), spread over the bit cycle alike, and perf puts Icarus and
d_cosim under 0.1% of either run over 20 bit cycles. Yet the CPU time of a closed-loop bit cycle
was 31% above that of ``main`` in one side-by-side pair (8.7 against 6.6 s) and 6% below it in the
next (7.6 against 8.1 s). The 13 s came from a loaded machine, not from the loop.

The effort itself is set by ngspice holding trtol at 1 whenever XSPICE devices are present. A quiet
clock edge costs about 22 accepted time points and a bit cycle about 530, and 40% of them fall in
the 3 ns after start rises, where the latch resolves and the TDC runs at about 9 ps a step. Both
benches now pause the transient 38 and 58 ns into every bit cycle (start rises at 40 ns), run that
window at trtol 2 and the rest at trtol 20, and end ``main`` 2 ns after its last record. A
``resume`` after the run has finished starts it again, so each one is guarded, and the end of the
run is checked against its stop time or the closed loop's end state.

The attempts, all ``main`` with 96 bit cycles at tt, against trtol 1 throughout:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Step control
     - Time points
     - Iterations
     - t_d of the 96 bits
   * - trtol 1 throughout (before)
     - 69,714
     - 262,911
     - reference
   * - trtol 2 throughout
     - 54,642
     - 220,015
     - 8 one unit lower
   * - trtol 3 throughout
     - 47,060
     - 191,616
     - 33 one unit lower, td_rise 13 against 14
   * - 7 outside the window, 1 inside
     - 54,057
     - 214,850
     - identical
   * - 7 outside, 2 inside
     - 47,676
     - 197,162
     - 8 one unit lower
   * - 20 outside, 1 inside
     - 49,266
     - 197,212
     - identical, power of the analog blocks 200.96 against 199.92 uW
   * - 20 outside, 2 inside
     - 43,089
     - 180,288
     - 8 one unit lower, power of the analog blocks 200.95 uW
   * - 20 outside, 2 inside, run ending after the last record (kept)
     - 42,880
     - 179,469
     - the same 8 one unit lower

Over 8 bit cycles, Gear integration took 40% more time points, a 10 ns step ceiling 2% fewer, and
trtol 50 outside the window 5% fewer than 20. In every run above the bits, the metastable code
(133), td_rise (14) and bits_differ (1) were unchanged except where the table says otherwise. The
moved t_d are all one unit shorter, a mean shift of 0.08 units, well inside the 1.5% bin error that
the default relative tolerance already carries.

At ss_cold the same window at trtol 1 gave td_rise 10 in 10.3 CPU min, over the 10 min budget, and
at trtol 2 it gives 9 (22 t_d one unit lower). Against the CI run of 49df0e9, td_rise now reads 9
against 8 at ss_hot and 8 against 9 at ff_cold. In ``cosim`` at tt the loop visits the same codes
and td_rise reads 10.69 against 10.88. One sample there moved by two units (67 to 65). It lies
about 12 units above its neighbours at the same code, so its dVi is some 1,000 times smaller than
theirs, below the solver's own 1 uV voltage tolerance, and it moves with any change of step.

The runs with the kept step control, one ``signoff sim`` each, two at a time on the shared machine,
CPU user time of the whole command:

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``main`` CPU, 96 bit cycles (budget 10 min)
     - 7.0 min
     - 8.2 min
     - 7.7 min
     - 8.2 min
   * - ``main`` time points
     - 42,880
     - 46,636
     - 42,723
     - 42,346
   * - td_rise, bits_differ
     - 14, 1
     - 9, 1
     - 9, 1
     - 8, 1
   * - ``cosim`` CPU, 82 bit cycles (budget 14 min)
     - 6.5 min
     - 6.9 min
     - 6.2 min
     - 6.8 min
   * - ``cosim`` time points
     - 36,617
     - 40,926
     - 36,533
     - 36,355
   * - loop_td_rise
     - 10.69
     - 12.31
     - 10.31
     - 8.62

TDC kit flops too slow with real capacitance
--------------------------------------------
The kit's standard-cell SPICE carries no junction areas, and the TDC's tap buffers and counters were
tuned against it. With the 22 kit flops replaced by their Magic-extracted netlists (``signoff
extract``), neither coarse counter counted at ss_cold in ``tdc_bin``. Counter A's first clock pulse
was about 210 ps wide and counter B's first low pulse about 310 ps, and the extracted dfrtp_1 toggles
on neither. In one of the 126 steps a sampling flop still read 0.57 vdd 3 ns after stop. At tt the
same substitution gave a monotonic error of 17 units.

The flops are now our own devices inside tick_tdc, each with its junction areas. The nine sampling
flops are static master-slave flops of 16 devices. The counter bits are single-phase toggle bits of
13 devices, whose clear also blocks a clock edge that comes during it, and done is the same bit with
its input node charged while stop is low. Each counter clock is a NAND and a 2x inverter gated by
stop_m. The TDC falls from 700 to 435 devices, and the tap buffers are no longer skewed.

Three things failed on the way. A NOR gate with the new clock load left counter A a 152 ps pulse at
ss_cold, and the bit read 0.47 vdd. A 1 um long keeper in the sampling flop's slave held every fine
output at its start value at ss_cold. With the master gate's pfet on stop_s, the flops took falling
taps 1.6 bins before rising ones at tt and the decode stepped back one unit. The slave now has clocked
feedback, the master gate's pfet closes a stage after its nfet, on stop_bb, so a rising tap still
passes while a falling one is cut, and tap 0's buffer pfet is 4x because r0 falls through the NAND's
series pair. Before that last change tap 0 rose about a bin late and position 1 of each lap went
missing at ss_cold.

All figures after are from the schematic, ``signoff sim signoff/tick.toml tdc_bin --corner
tt,ss_cold,ss_hot,ff_cold``, and ``main`` at tt. Before is the kit's plain netlists, except where
the extracted ones are named.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Before
     - After
     - Run
   * - bin at tt, ss_cold, ss_hot, ff_cold
     - 30.0, 41.5 ps (tt, ss_cold)
     - 30.2, 41.7, 42.7, 22.2 ps
     - ``tdc_bin``
   * - monotonic error, four corners
     - 17 units at tt, no count at ss_cold (extracted)
     - 0, 0, 0, 0 units
     - ``tdc_bin``
   * - range at tt, ss_cold, ss_hot, ff_cold
     - 34.6, 47.8 ns (tt, ss_cold)
     - 34.8, 48.0, 49.1, 25.6 ns
     - ``tdc_bin``
   * - decode origin at tt, ss_cold
     - -5.55, -6.80 units
     - -4.63, -5.89 units
     - ``tdc_bin``
   * - each counter's step after its tap edge
     - within 2 bins
     - A up to 1 bin, B up to 2.25 bins
     - ``tdc_bin``, all four corners
   * - CPU of ``tdc_bin``
     - 4.3 min a corner
     - 2.4 min a corner
     - ``tdc_bin``, user time
   * - td_rise, bits_differ, timeouts at tt
     - not rerun
     - 14 units, 1, 0
     - ``signoff sim signoff/tick.toml main --corner tt``
   * - CPU of ``main`` at tt, 12 bits, both run side by side
     - 2.17 min
     - 1.85 min
     - ``main`` with TICK_MAIN_BITS=12, user time

Counter counts lost after stop at ff, 105 C
-------------------------------------------
The counter bits and done were dynamic. After stop the output of a bit whose clock was low had no
driver, and a bit whose clock was high held its evaluate node on its own capacitance. At ff, 105 C
leakage moved both within the 18 ns that tick_ctrl waits before reading. A deck with the ``tdc_bin``
cells at ff, 105 C, res and cap low, stop 3 ns after start, read 19 ns after stop gave coarse_a5
0.80 V at 1.62 V where it never toggled, and coarse_a4 and coarse_a5 0.62 and 0.59 V at 1.98 V. All
three bits had their clocks high. With stop held and the read at 25 ns, coarse_a5 read 0.66 V at
1.62 V, and coarse_a3, a4, a5 and coarse_b0 read 0.22, 0.43, 0.39 and 0.20 V at 1.98 V.

Every bit and done now has two keepers and is static. The output keeper is a pair of minimum
series stacks from the bit's inverter, gated by the clock and its complement, so it holds only
while the clock is low and nothing else drives the output. The evaluate node has its own minimum
inverter and a 1 um long keeper pair, whose nfet goes through the clocked evaluate device. The
clear pulls that inverter's output low, so the keeper lets the clear raise the evaluate node.
Bits a5 and b5 and done gained the inverter the other bits already had. The TDC grows by 123
devices to 558.

Two things failed on the way. Keepers 1 um long that held the output from its inverter at all
times, with the evaluate node held from the output, left bit 0's output at 0.79 V during a clock
pulse at ss_cold, since the keeper's nfet outran the output pfet. With stop 16 laps after start
the counters read 0, ``tdc_bin`` gave a monotonic error of 17 units at tt and ff_cold, and at
ss_cold the codes spanned 17 of the 27 bins the sweep must cover. With the evaluate node held by
its own inverter, the same output keeper still lost bit 0's rise, and the evaluate keeper held a
low at 0.55 V against the clear, so a bit cleared with its clock high came back set.

The figures at ff, 105 C are from the schematic, in the deck above at both supplies. The rest are
from the schematic, ``signoff sim signoff/tick.toml tdc_bin --corner tt,ss_cold,ss_hot,ff_cold``
and ``signoff sim benches/crossings.toml tdc_bin --corner ff_hot_low,ss_cold_low``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Before
     - After
     - Run
   * - worst coarse bit or done, 19 ns after stop, 1.62 and 1.98 V
     - 0.80 V on a 0 at 1.62 V, 0.62 V on a 0 at 1.98 V
     - within 1.2 mV of its rail
     - ff, 105 C deck
   * - worst coarse bit or done, 3 to 25 ns after stop, 1.62 and 1.98 V
     - 0.66 V on a 0 at 1.62 V, 0.43 V on a 0 at 1.98 V, at 25 ns
     - within 3.9 mV of its rail
     - ff, 105 C deck, stop held
   * - bin at tt, ss_cold, ss_hot, ff_cold
     - 30.2, 41.7, 42.7, 22.2 ps
     - 30.2, 41.7, 42.7, 22.2 ps
     - ``tdc_bin``
   * - monotonic error, four corners
     - 0, 0, 0, 0 units
     - 0, 0, 0, 0 units
     - ``tdc_bin``
   * - range at tt, ss_cold, ss_hot, ff_cold
     - 34.8, 48.0, 49.1, 25.6 ns
     - 34.8, 48.0, 49.1, 25.6 ns
     - ``tdc_bin``
   * - decode origin at tt, ss_cold
     - -4.63, -5.89 units
     - -4.61, -6.08 units
     - ``tdc_bin``
   * - bin, monotonic error, range at ff_hot_low, ss_cold_low
     - 31.9, 41.7 ps, 0, 0 units, 36.7, 48.0 ns
     - 31.9, 41.7 ps, 0, 0 units, 36.7, 48.0 ns
     - ``crossings.toml tdc_bin``
   * - CPU of ``tdc_bin`` at tt
     - 2.04 min
     - 2.60 min
     - ``tdc_bin`` at tt, user time, run one after the other

Counter B lost counts under the whole circuit's pin loads
---------------------------------------------------------
The agree bench at ss_cold gave an error of 54 units. The start-to-stop times were within 9 ps of
the model and every point decoded from counter A was exact, but counter B read 0 or 1 where it
should have read 3. The counter bits drove their pins directly, so the 9 fF of wire that tick_core
puts on each TDC output sat on the bit node. At ss_cold counter B's clock is high for about 312 ps
on its first step. Bit 0 took 259 ps to cross mid-rail and its inverter had not switched when the
clock fell, so the output keeper saw the old level and pulled the bit back. ``tdc_bin`` missed this
because it loaded each pin with a 1x1 MIM.

Each of the twelve counter bits now drives its pin through an inverter pair. The first inverter is
minimum, so the bit node gains one small gate, and the second is 2x for the wire and a flop input.
done and the fine bits are not exposed in the same way, because their keepers switch on only when
stop falls, after the read. ``tdc_bin`` now loads every pin with tick_core's 9 fF, and the TDC
grows by 48 devices. Bit 0's inverter now switches about 32 ps before counter B's clock falls at
ss_cold, read on waveforms under a 100 ps step ceiling. The margin is thin, and a wider clock pulse
for counter B or a stronger stage after bit 0 would widen it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Before
     - After
     - Run
   * - agree error at ss_cold
     - 54 units
     - 1 unit
     - ``signoff sim signoff/tick.toml agree --corner ss_cold``
   * - bin at tt, ss_cold, ff_cold
     - 30.2, 41.7, 22.2 ps
     - 30.2, 41.7, 22.2 ps
     - ``tdc_bin``
   * - monotonic error at tt, ss_cold, ff_cold
     - 0, 0, 0 units (MIM loads)
     - 0, 0, 0 units (9 fF loads)
     - ``tdc_bin``
   * - decode origin at tt, ss_cold, ff_cold
     - -4.61, -6.08, -3.89 units
     - -4.61, -6.05, -3.89 units
     - ``tdc_bin``
   * - hold error at ff, 105 C, 1.62 and 1.98 V
     - 0.014, 0.071 % of vdd
     - 0.0063, 0.0085 % of vdd
     - ``signoff sim signoff/tick.toml tdc_hold --corner ff_cold``

Tracker thrown off by long sets
-------------------------------
With sets of 128 samples the probe sums are 32 times those of a 4-sample set, and at a gain
shift of 2 the first update moved the tracker's position about 10 codes off the point
(``tick.loop_bench``, model plant at tt). The shift now adds log2(set size / 4), so one set moves
the position by the same amount whatever the set length.

Lost-tracker test fired on noise
--------------------------------
The first test for a moved point compared one 8-set block with the running level. t_d has a long
upper tail, so single blocks fell 1.5 units a sample below the level often enough to restart the
climb 3 to 9 times in 12 000 bits, each restart costing a 4096-bit settle. Two blocks in a row are
now needed, which gave 1 to 2 restarts (``tick.loop_bench`` at tt, model plant with one LSB of
noise).

Model parameters skewed by the bench drivers
--------------------------------------------
The model's latch run first drove bias, eq, inj and start through the latch_tau deck's own kit
buffers. At ss_cold bias fell late and the dead time t_0 read about 45 ps long, while tau did not
move. The model's runs now drive the phases directly with 100 ps edges, as the dac_bridge models
do in the whole circuit. Its TDC sweep likewise takes stop from tick_detect, because a kit buffer
driving stop moved the decode origin by 0.8 unit, and runs at reltol 1e-4, because at the default
tolerance the ring ran about 1% slow (bin 30.20 against 29.80 ps at tt) and the model read a unit
low (``model`` and ``agree`` benches, attempts in ``signoff/pending``).

Drooped staircase fitted to the nominal shape
---------------------------------------------
To save the model bench's second staircase run, we took the nominal staircase's shape at the
drooped supply and fitted only a gain and an offset to 13 codes that the loop uses, with a bound
of 0.02 LSB on the worst miss. At tt the fit missed by 0.6 uV and the scaled staircase matched a
full drooped one within 1.0 uV. At ss_cold it missed by 15 uV at its own codes and by 21 uV
(0.05 LSB) against a full drooped staircase, and the bench stopped at the bound. Lead-in codes
before each fitted code changed nothing, so the droop moves the array's shape and not the order of
the codes. The drooped staircase is run in full again. Only the TDC's edges are taken from the
nominal sweep, scaled by the drooped ring's own lap, which agrees with a full drooped sweep within
the sweep's half-bin step (origin -3.095 against -3.036 units at ss_cold).

Synthesis with the kit's adder map
----------------------------------
The flow's default maps adders onto the kit's full adder cells, which builds ripple chains. On the
loop's sums the worst path at synthesis was 41.7 ns at the slow corner, against 28.3 ns with
ABC's own adders, so ``flow/config.mk`` leaves the map out.

Flow of tick_ctrl far over its time
-----------------------------------
The first complete flow of tick_ctrl (6704 cells) took 57 CPU min against a plan of 10. Pin access
ran twice, once in global routing and again in the detailed router (447 s and 421 s). Timing
repair ran at the floorplan, after the clock tree and after global routing on about 1000 endpoints
that the first loop RTL could not meet (614 s in all). The die at 35% utilisation was 392 um
square, global routing put 34% to 47% of its demand on met1 and met2 and under 7% on met3 and
met4, so the detailed router spent its passes on met1 shorts (4209 after the first pass), and the
kit's KLayout deck ran deep on four threads. The flow now runs pin access once with one access
point a pin, repairs 5% of the failing endpoints and not after global routing, places at 50%
utilisation, derates met1 in global routing, and runs the DRC deck flat on one thread. The next
complete run took 27 CPU min, most of it in detailed routing. On the same layout the flat
one-thread DRC and the kit's deep deck both found the planted met1 and met2 faults of a small test
layout.

Pins on the grid's via stacks
-----------------------------
The flow of the pipelined tick_ctrl (7281 cells) ended with 22 routing and 44 KLayout DRC
violations, every one a met3 spacing between VSS and a pin on the east edge (code_in, code,
threshold, td). With the default 1 um core margin the grid's last met4 strap fell on the core's
east edge, and its via stack down to the met1 rails put met3 0.22 um from pins that reach 0.8 um
into the die, where 0.3 um is needed. The detailed router spent six of its ten passes on them, in
both of its runs. A 2 um core margin clears the pins, and the next run read no violations.

Setup slack lost after placement
--------------------------------
With the pins clear the slow corner still missed setup by 0.32 ns. The repair after the clock tree
read +0.64 ns on placement parasitics and stopped, because its 0.2 ns margin was met. The worst
paths start at set_len, which arrives 4 ns into the clock behind a hold buffer, and run through
the set size's clamp and compares and the tracker's counts to the enable of level. That repair
now aims 1.3 ns over and takes every endpoint under the margin, and the routed netlist kept 1.0 ns
of setup slack. The slow corner's figure is now its hold slack.

Each run is ``signoff sim benches/long.toml flow`` (no corners), with the CPU user time of the
whole ``signoff sim`` process:

.. list-table::
   :header-rows: 1

   * - Change
     - slack_slow_ns
     - slack_fast_ns
     - violations
     - CPU
   * - pipelined RTL, one thread
     - -0.3549
     - 0.1547
     - 66
     - 1074 s
   * - 2 um core margin, two threads
     - -0.3159
     - 0.1551
     - 0
     - 613 s
   * - setup repaired to 1.3 ns on every endpoint after the tree, metric reports skipped
     - 0.5206 (setup 0.9872)
     - 0.1550
     - 0
     - 605 s
   * - antenna margin in global routing, one thread but for the detailed router
     - 0.5194 (setup 1.0221)
     - 0.1550
     - 0
     - 542 s (cpu_min 9.01)

The last two changes only cut CPU. At the stock antenna margin the routed wires still broke the
rule on one or two nets, and the detailed router ran again after the diodes went in (about 95 s).
With a 30% margin in global routing the check after routing finds nothing. On the same input
global placement took 46 s of CPU on two threads and 21 s on one, the clock tree 15 and 11 s,
global routing 46 and 37 s, and the detailed router 310 and 364 s, so the router alone runs on
two threads.

Block benches over their CPU time
---------------------------------
latch_tau, meta and inject_carry changed their code with ``alterparam`` and ``reset``, and every
reset reloads the whole circuit with the kit's models, about 1 s a run. They now set the code
sources with ``alter`` and keep the circuit loaded, which gives the same figures to every printed
digit, the mismatch samples of meta and inject_carry included. latch_tau's four fit points ran
30 ns at a 5 ps gear step ceiling, 6026 time points each, although only the regeneration after
22 ns needs fine steps, because ngspice holds one ceiling for a whole run. They now end at 27 ns,
2.3 ns after the latest stop at ss_cold, and take the trapezoidal rule at 10 ps. Every deck above
and inject solve with KLU.

We met these on the way:

- Gear at 10 ps for the fit points read tau 80.384 ps at tt against 80.664 ps at 5 ps and
  80.729 ps at 2.5 ps. The trapezoidal rule at 10 ps reads 80.664 ps, 128.854 ps at ss_cold
  (gear at 5 ps 128.839, at 2.5 ps 128.903) and 51.432 ps at ff_cold (gear at 5 ps 51.451).
- A 1 ns step ceiling in ``inject`` cut the time points by 19% over the first 40 codes, but moved
  Vd by up to 8.6 uV and doubled the tap error, and 2 ns moved Vd by 61 uV. The staircase keeps
  its 0.5 ns.
- The TDC sweep with the trapezoidal rule at the default tolerance took about 60% of gear's CPU,
  but its decoded code stepped back one unit four times (monotonic error 1) and the decode origin
  moved from -4.61 to -6.31 units at tt, so that rule needs reltol 1e-4 here as well.
- ``tdc_bin`` runs at the default tolerance, where the ring runs slow. At tt the bin reads
  30.232 ps, against 29.799 ps at reltol 1e-4, 29.587 ps at 1e-5 and 29.697 ps with the
  trapezoidal rule at 1e-4. At 1e-4 the sweep keeps a monotonic error of 0 and gives a decode
  origin of -4.11 units (-4.10 trapezoidal), but takes 2.7 (gear) or 1.8 (trapezoidal) times the
  time points, so the bench is unchanged.
- A deck run by hand outside signoff misses its start-up file, which sets ngbehavior=hsa. One
  latch_tau fit point at ss_cold then read t_d 11 ps long. ``SPICE_USERINIT_DIR`` pointed at a copy
  of the run's ``spice/.spiceinit`` gives signoff's figures.

The CPU (user) figures are from ``signoff sim`` runs on one thread, two at a time on a shared
machine, where one run's CPU moves by up to a third. The probe rows ran the run's own deck with
``rusage``, both variants side by side.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Bench and corner
     - Before
     - After
     - Figures
   * - ``latch_tau`` at tt, probe deck with ``rusage``
     - 67.1 s, 29362 points (``alter`` only)
     - 49.8 s, 18566 points
     - tau 80.664 ps both
   * - ``latch_tau`` at ss_cold
     - 77.5 s
     - 50.7 s
     - tau 128.839 to 128.854 ps
   * - ``latch_tau`` of ``signoff/tick_latch.toml`` at tt
     - 74.6 s
     - 56.5 s
     - tau 80.632 to 80.635 ps
   * - ``latch_tau`` of ``signoff/tick_latch.toml`` at ss_cold
     - 73.3 s
     - 46.0 s
     - tau 128.924 to 128.916 ps
   * - ``meta`` at tt with its 30 samples
     - 616 s
     - 540 s
     - identical, worst margin 37.465 mV
   * - ``inject`` at ff_cold and at 105 C, 1.62 V
     - 218 s
     - 180 s
     - identical, LSB 0.30796 mV at 105 C
   * - ``inject`` of ``signoff/tick_inject.toml`` at tt, probe deck with ``rusage``
     - 113.2 s
     - 98.8 s
     - identical
   * - ``inject_carry`` at tt with its 30 samples
     - 168 s
     - 113 s
     - identical

NIST proportion under its limit at ss_cold
------------------------------------------
After the latch_tau deck moved to trapezoidal fit steps, the model's ss_cold parameters changed only
in the fourth digit (t0 2.5945 to 2.5946 ns, the TDC origin by 0.02 unit), yet the least NIST
proportion fell from 0.99 to 0.95 and the kept fraction from 0.664 to 0.647. The deck change is not
the cause. Every kept bit is a probe bit half a code from the tracker's position, so the proportion
over 100 sequences is a draw that lands near the limit, and any change of the stream redraws it. With the same parameters and 21 stream seeds
(a run outside CI) it averaged 0.974 and read 0.95 twice. No seed was chosen to pass. The margin K
does not cure it. Over 11 seeds at ss_cold, K = 3.5 kept 0.73 to 0.81 of raw bits and fell under 0.96
in 3 seeds (0.92 worst), K = 4.5 kept 0.36 to 0.41 and fell under in 1 (0.94), and K = 5 kept 0.25,
too few for 100 sequences. K stays at 4. With the 58-unit divider (next note) the bench's own seed
reads 0.97 at ss_cold, so the row is met, but the spread over seeds was not rerun with those
parameters and the proportion still sits near its limit until kept bits are issued at the tracker's
position on a finer step.

LSB under 0.3 mV at ff, 105 C, 1.62 V with the whole circuit's wire loads
-------------------------------------------------------------------------
The inject and inject_carry benches instantiated the divider, arrays, latch and detector without
tick_core's wire loads, and read the LSB at ff, 105 C, 1.62 V with res and cap low at 0.308 mV.
tick_core puts 2.4 fF of route on each latch node behind the 30 fF series MIM, which lowers the
coupling ratio by about 3.4%. At 1.62 V the tap step is at its smallest, and at ff and 105 C the
collapsed latch drains about 1.5% of the step before start, so the 3% of margin was used up. With
the loads the same bench read 0.29765 mV.

The wire loads now sit in ``cells/tick_wires.spice``, which tick_core and both injection benches
instantiate, so the two cannot drift apart. The divider has 58 units in place of 60, which puts the
taps 4/58 of vdd apart and raises the LSB by 60/58 at every corner. Over the 48 combinations of ss,
tt and ff, 1.62 and 1.98 V, -40 and 105 C and res and cap low and high, the carry bench with the
loads spans 0.298 to 0.475 mV, and a factor of 1.030 would centre that spread in the window. 60/58
is the nearest ratio of whole units with vref at mid-rail and two units from each tap. A larger C_s
would also have raised the ratio, but it loads q and the drawn array would change. This was the first
attempt and it met the row.

All figures are from the extracted latch and arrays with the divider and detector as schematics.
Before is the 60-unit divider in the same benches with the loads (commit 9ee4409), after is commit
17d8546. The sweep over 48 combinations is one ``signoff sim`` of the carry bench in a configuration
built for it under ``build/``, which is not committed.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Figure
     - Before
     - After
     - Run
   * - LSB at ff, 105 C, 1.62 V, res and cap low
     - 0.29765 mV
     - 0.30769 mV
     - ``signoff sim signoff/tick.toml inject`` (``inject_lsb_ff_hot``)
   * - LSB at tt, ss_cold, ss_hot, ff_cold
     - 0.389, 0.384, 0.379, 0.388 mV
     - 0.402, 0.397, 0.392, 0.402 mV
     - the same run (``inject_lsb``)
   * - DNL, worst of the four corners
     - 0.053 LSB
     - 0.053 LSB
     - the same run (``inject_dnl``)
   * - LSB over the 48 combinations
     - 0.29776 to 0.47523 mV
     - 0.30781 to 0.49161 mV
     - carry bench, ``lsb_mv``
   * - LSB over the five crossings of ``benches/crossings.toml``
     -
     - 0.3077 to 0.4916 mV
     - ``make crossings``
   * - least NIST proportion at tt, ss_cold, ss_hot, ff_cold
     - 0.98, 0.95, 0.96, 0.98 (CI run of commit 33fe120, 60 units, no loads)
     - 1, 0.97, 0.98, 0.98
     - ``signoff sim signoff/tick.toml model``
   * - kept fraction, least of the four corners
     - 0.496 (ff_cold, the same CI run)
     - 0.529 (ff_cold)
     - the same run

ngspice and d_cosim traps
-------------------------
- ``>`` in a ``.control`` expression is a redirection. Comparisons use ``gt`` and ``lt``.
- ngspice lowercases ``.model`` strings, so d_cosim cannot load a vvp file whose path has capitals.
  The benches copy the compiled logic into the run folder and name it relatively.
- Icarus through d_cosim passes one 32-bit word a port, so the logic's input vector limits N to 17.
- ``resume`` after a transient has finished starts the run again ("Note: run starting"), and a
  ``stop when`` condition stays armed until ``delete``. A deck that pauses its run deletes its stops
  before each resume and resumes only while the last time point is short of the stop time.
- ``set xtrtol`` takes effect at the next ``tran`` or ``resume``.
- ``reset`` after ``alterparam`` reloads the whole circuit with the kit's models. A source's value
  changes with ``alter`` and needs no reload.
