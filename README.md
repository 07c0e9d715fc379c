# olona-tick

olona-tick is a true random number generator for a SKY130 radio SoC, supplying pairing and session
keys. Each bit comes from a cross-coupled latch that is collapsed to mid-rail, given a small
differential charge by an 8-bit injection code, and released. A ring TDC measures how long the
latch takes to resolve, t_d = tau ln(K dVf/dVi). The grader keeps a bit only when t_d reaches a
threshold, and a loop (still to be built) moves the code to maximise the mean t_d. Neither looks at
bit values, so a bit forced by a PA burst or a droop resolves quickly and is dropped instead of
passing as random. The design follows the resolution-time quality control of Tokunaga, Blaauw and
Mudge, "True Random Number Generator With a Metastability-Based Quality Control" (IEEE JSSC, 2008),
Sections II and III.

A 50 MHz clock and four phases a bit give 12.5 Mb/s raw. The supply range is 1.62 V to 1.98 V and
the temperature range -40 C to 105 C.

## Block diagram

```
                  vref tap_lo tap_hi
  tick_divider ────────┬─────────────┐
                       │             │
  code  ──► tick_inject ──Cs──► q ─┐ │
  ~code ──► tick_inject ──Cs──► qb ┤ tick_latch ──q,qb──► tick_detect ──stop──► tick_tdc
                                   │   ▲ eq bias start         │ bit              │ fine, coarse_a,
                                   │   │                       ▼                  ▼ coarse_b, done
  clk ─────────────────────────────────┴──────────────── tick_ctrl (SystemVerilog, d_cosim in ngspice)
                                                         bit_out, td, keep, timeout, valid
```

| Block | File | Contents |
|---|---|---|
| tick_latch | cells/tick_latch.spice | Low-Vt cross-coupled pair on virtual rails, header and footer from one start stage, rail collapse and equaliser to vref |
| tick_inject | cells/tick_inject.spice | 255 unit MIMs in binary groups plus a termination unit, low-Vt bottom-plate switches, 30 fF series MIM to the latch node |
| tick_divider | cells/tick_divider.spice | 42 res_high_po units, vref at vdd/2 with 3.2 pF, taps 2/42 of vdd apart with no decoupling |
| tick_detect | cells/tick_detect.spice | Skewed inverters (threshold 0.32 vdd) on q and qb, OR for stop, bit from the qb side |
| tick_tdc | cells/tick_tdc.spice | 9-stage gated ring, buffered taps, 9 sampling flops, two 6-bit counters half a lap apart with stop-gated clocks, done flop |
| tick_ctrl | rtl/tick_ctrl.sv | Phase sequencer, t_d decode, grading, timeout, output registers |
| tick_core | cells/tick_core.spice | Top netlist with the estimated wire loads and the logic through d_cosim |

No feedback amplifier or self-biased block is in the design, so no stability or start-up row
applies.

## Results

Every figure below is from the schematic (kit devices with junction areas, estimated wire loads in
tick_core), made by the named bench in the CI run of commit ebeb940 (`.ci/run` on a clean clone,
`signoff run signoff/tick.toml`, SIGNOFF OPEN). The main run carries the seeded noise source sized
from the latch's .noise, so its figures are estimates. Limits are the specification's, except the
two rows marked as the project's own.

| Row (limit) | Bench and figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| tau, ps (150 extracted; stretch 100) | latch_tau.tau_ps | 55.2 | 72.4 | 83.5 | 36.2 |
| Common-mode minimum after release, V | latch_tau.cm_min_v | 0.845 | 0.734 | 0.782 | 0.902 |
| TDC bin, ps (100) | tdc_bin.bin_ps | 30.1 | 41.5 | 42.5 | 22.1 |
| TDC range, ns (own row, 20) | tdc_bin.range_ns | 34.6 | 47.8 | 48.9 | 25.4 |
| Monotonic error, units (own row, 1) | tdc_bin.monotonic_error_units | 0 | 0 | 0 | 0 |
| Injection LSB, mV (0.3 to 0.5) | inject.lsb_mv | 0.388 | 0.372 | 0.365 | 0.401 |
| Injection DNL, LSB (0.99) | inject.dnl_lsb | 0.023 | 0.022 | 0.006 | 0.007 |
| Tap error at start, % | inject.tap_error_pct | 0.009 | 0.109 | 0.051 | 0.008 |
| Metastable margin, mV (10) | meta.margin_mv | 49.4 | 47.4 | 46.5 | 51.2 |
| Metastable margin, 30 mismatch samples, mV (10) | meta.margin_mv | 35.7 worst | | | |
| Offset, 30 mismatch samples, mV | meta.offset_mv | sigma 7.0, -13.0 to 13.1 | | | |
| t_d rise, units (3) | main.td_rise_units (estimate) | 7 | 7 | 7 | 7 |
| Bits differ at m -20 and m +20 (1) | main.bits_differ (estimate) | 1 | 1 | 1 | 1 |
| Supply power, uW (500 at tt) | main.power_uw | 141 | 107 | 104 | 190 |
| Noise at the decision, mV rms | main.noise_sigma_mv (.noise estimate) | 0.428 | 0.348 | 0.457 | 0.389 |

tau/bin, from the latch_tau and tdc_bin figures above:

| Corner | tau (ps) | bin (ps) | tau/bin |
|---|---|---|---|
| tt | 55.2 | 30.1 | 1.83 |
| ss_cold | 72.4 | 41.5 | 1.75 |
| ss_hot | 83.5 | 42.5 | 1.97 |
| ff_cold | 36.2 | 22.1 | 1.64 |

In the main run the metastable point sits at code 127.5 at every corner, t_d is 37 units at the
nearest codes and 30 units 50 codes away at tt, and no bit timed out. The threshold pin is held at
12 units there, below the start-to-stop dead time of about 27 units, so every resolved bit is kept.
A threshold rule for the grader comes with the loop.

Pending rows and parts not built yet are in `signoff/pending`, which CI prints.

## Use

`signoff` is a tool this project needs: it is the project's sign-off, installed on the machine,
and it judges the benches against the locked limits in `signoff/tick.limits.toml`. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

The two commands below do all the set-up on a fresh machine (a Python environment in `build/venv`
with the pinned packages of `requirements.txt`, and the logic compiled with Icarus):

```
make main     # the 96-cycle whole-circuit run at tt: per-bit table and figures
make test     # Icarus bench, Yosys synthesis check and the pytest tests
```

`make main` takes about 30 minutes on one core. `make main CORNER=ss_cold` runs another corner. `make signoff` runs every check, as CI does, and
`make plots` remakes the gm/ID and delay tables and their plots in `doc/`.

## Run time

The whole-circuit run is over the plan's budget of 10 CPU minutes at the slowest corner. Its
1100 transistors cost about 8 ms a Newton iteration, and every clock edge still takes about 25
time steps. The budget stays on the pending list. The attempts so far, each at tt on one thread:

| Attempt | Change | Result |
|---|---|---|
| 0 | 20 ps print step (which ngspice also takes as the step ceiling), reltol 1e-4 | 4 bits in 12 min |
| 1 | 1 ns print step, so idle stretches take 1 ns steps | first 230 ns in 98 s instead of 296 s |
| 2 | default reltol (1e-3) | 230 ns in 67 s; 36 s a bit over 14 bits of a 96-bit run |
| 3 | KLU, trapezoidal steps, noise steps on clock edges, faster detector (less ring time a bit) | 96 bits in 30 min (about 19 s a bit) |

Device bypass, a larger trtol and a higher itl4 changed nothing. Compact flops of our own in place
of the TDC's kit flops (half of the transistors) would save about a fifth more.

The CI run of commit ebeb940 took 56 min of wall time on 8 cores: 10 min for the tests (most of it
the timeout test's two whole-circuit bits with the ring running unstopped), 43 min for the spec
check and 4 min for the planted fault. The benches took, by the times of their run folders:

| Bench | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| latch_tau | 1.2 min | 1.3 min | 1.3 min | 1.3 min |
| tdc_bin | 13.3 min | 15.1 min | 12.9 min | 18.7 min |
| inject | 4.7 min | 4.5 min | 4.4 min | 4.4 min |
| meta | 0.7 min | 0.6 min | 0.7 min | 0.7 min |
| main | 28.0 min | 31.8 min | 27.3 min | 29.0 min |

The 30 mismatch samples of meta took about 0.7 min each. tdc_bin sweeps stop over two ring periods
in quarter bins (144 start-stop cycles), so it is also over the plan's minute a block bench.
