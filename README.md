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

Schematic simulations of the transistor blocks (kit devices, junction areas, estimated wire loads
in tick_core). Each figure names the bench that made it, run with
`signoff sim signoff/tick.toml BENCH --corner CORNER` on this commit; the main rows also come from
the CI run. Figures from the main run carry the seeded noise source and are estimates.

RESULTS_TABLE

tau/bin, from the latch_tau and tdc_bin figures above:

TAU_BIN_TABLE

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

`make main CORNER=ss_cold` runs another corner. `make signoff` runs every check, as CI does, and
`make plots` remakes the gm/ID and delay tables and their plots in `doc/`.

## Run time

RUN_TIME_TABLE
