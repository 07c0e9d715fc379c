# olona-tick

olona-tick is a true random number generator for a SKY130 radio SoC, supplying pairing and session
keys. Each bit comes from a cross-coupled latch that is collapsed to mid-rail, given a small
differential charge by an 8-bit injection code, and released. A ring TDC measures how long the
latch takes to resolve, t_d = tau ln(K dVf/dVi). The grader keeps a bit only when t_d reaches a
threshold set in units of tau, and a loop moves the code to maximise the mean t_d. Neither
looks at bit values, so a bit forced by a PA burst or a droop resolves quickly and is dropped instead of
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
| tick_latch | cells/tick_latch.spice, drawn by layout/core.py | Low-Vt cross-coupled pair on virtual rails (nfet 3/0.25 um, pfet 7/0.45 um a side), header and footer from one start stage, rail collapse and equaliser to vref |
| tick_inject | cells/tick_inject.spice, drawn by layout/core.py | 255 unit MIMs in binary groups plus a termination unit in common centroid with a dummy ring, low-Vt bottom-plate switches, 30 fF series MIM to the latch node |
| tick_divider | cells/tick_divider.spice | 60 res_high_po units, vref at vdd/2 with 3.2 pF, taps 4/60 of vdd apart with no decoupling |
| tick_detect | cells/tick_detect.spice | Skewed inverters (threshold 0.32 vdd) on q and qb, OR for stop, bit from the qb side |
| tick_tdc | cells/tick_tdc.spice | 9-stage gated ring, buffered taps, 9 static master-slave sampling flops, two 6-bit toggle counters half a lap apart with stop-gated clocks, done bit; every flop our own, with junction areas |
| tick_ctrl | rtl/tick_ctrl.sv | Phase sequencer, t_d decode, coarse climb and fine tracker, calibration and threshold rule, grading, alarm, output registers |
| tick_core | cells/tick_core.spice | Top netlist with the logic through d_cosim and the estimated wire loads of the routes between blocks |

No feedback amplifier or self-biased block is in the design, so no stability or start-up row
applies.

## Drawn core

tick_latch and tick_inject are drawn by one gdstk script, `layout/core.py` (`make layout`), from
Magic's device generators and the kit's standard cells placed by reference. signoff checks both with
Magic and KLayout DRC and netgen LVS and extracts them with capacitance only, and every bench of the
whole circuit simulates the extracted netlists.

| tick_latch (26 um by 34 um) | tick_inject (one of two) |
|---|---|
| ![tick_latch](doc/tick_latch_layout.png) | ![tick_inject](doc/tick_inject_layout.png) |

- The pair sits in common centroid, ABBA in one row for each device type with a dummy at each end,
  and q and qb carry equal drain diffusion and equal routes to the top edge. The equaliser and
  collapse switches sit on the axis, the kit-cell drivers beside the core.
- The array is 16 by 16 unit MIMs of 1 um with a ring of dummies on vss. Bits 7, 6 and 5 take whole
  rows mirrored about the centre, and bits 4 to 0 runs in the outer rows. f joins on met4 columns
  and a strip in every row gap, so every unit sees the same parasitic to f. Cs sits at the edge on
  the latch side, and the switches, drivers and sel pairs sit west of the array, away from f and out.
- The pictures are made from the GDS by `make layout-plots` (`layout/plot.py`).

## Prerequisites

| Tool | Version used here | Why |
|---|---|---|
| ngspice | 45, with XSPICE d_cosim and KLU | every bench; d_cosim runs tick_ctrl in the whole circuit |
| Icarus Verilog | 13.0 | the logic in d_cosim and the RTL bench; Icarus 12 fails on the bench |
| Yosys | 0.69 with read_slang built in | synthesis check of tick_ctrl |
| signoff | 1.6c | the project's sign-off (see Use) |
| Magic | 8.3.629 | DRC and extraction of the drawn blocks (run by signoff) |
| netgen | 1.5.321 | LVS of the drawn blocks (run by signoff) |
| KLayout | 0.30.8, and the klayout module of $PYTHON_EXE | DRC of the drawn blocks (run by signoff), the layout pictures |
| OpenROAD-flow-scripts | under $FLOW_HOME, platform sky130hd, with OpenROAD 26Q2 | the flow of tick_ctrl (`flow/run.py`) |
| sky130A kit | under $PDK_ROOT, with sky130_fd_pr and sky130_fd_sc_hd | devices, models, standard cells, the flow's Liberty corners |
| Python | 3.11, packages pinned in requirements.txt (numpy, pytest, gdstk) | post scripts, the model, the NIST tests, the loop's harness, tests, the layout script |
| matplotlib | 3.9.2 (requirements-plot.txt), outside CI | the plots of `doc/` |

## Results

The datasheet, `doc/datasheet.rst`, holds the ports, the bit cycle, the loop's operation and every
row of the specification with its figure at each corner, where it comes from (model, schematic or
extracted layout) and the run that made it. Every open row and part is listed in `signoff/pending`,
which CI prints.

## Use

`signoff` is a tool this project needs: it is the project's sign-off, installed on the machine,
and it judges the benches against the locked limits in `signoff/*.limits.toml`. Only a run whose
last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list.

The commands below do all the set-up on a fresh machine (a Python environment in `build/venv` with
the pinned packages of `requirements.txt`, the logic compiled with Icarus, the drawn blocks written
to `build/gds`):

| Command | What it does |
|---|---|
| `make test` | Icarus bench, Yosys synthesis check and the pytest tests |
| `make main` | the 96-cycle whole-circuit run at tt (`CORNER=ss_cold` for another corner) |
| `make layout` | the drawn latch and array, `build/gds/tick_latch.gds` and `tick_inject.gds` |
| `make extract` | the layout, then the extracted netlists in `build/extracted/` |
| `make signoff` | every configuration, as CI does |
| `make crossings` | the block benches at the supply, temperature and passive crossings |
| `make times` | the CPU time of every bench at every corner, one run each |
| `make layout-plots`, `make plots` | the layout pictures, the gm/ID and delay tables and their plots in `doc/` |
| `make datasheet FROM=... RUN=...` | the datasheet's table of rows and its plots from a finished signoff run |
| `python3 -m tick.loop_bench` | the loop's self-checking bench, the RTL in Icarus against the model |
| `python3 -m tick.nist FILE [--block M]` | the four NIST tests on a file of ASCII 0 and 1, one `name = P-value` a line |

`make main` checks the corner, the kit and the tools before it runs, prints the bits done as it
goes, and ends with the figures and the path of the per-bit table, `build/main/CORNER/bits.txt`.
Each corner keeps its own folder. The table has one line a bit cycle:

| Column | Meaning |
|---|---|
| bit | bit cycle, from 0 |
| code | injection code of that cycle, stepped over the span as round(255 i / 95) |
| value | the latch's bit (bit_out) |
| td | resolution time in TDC units (2047 on a timeout) |
| keep | 1 when td reached the threshold pin |
| timeout | 1 when stop never came |

## Run time

Times are CPU (user) times of one `signoff sim` a bench and corner, measured by `make times` at
commit 7eb894a (seven runs at a time; each run's time is its own process tree's). A run of the
whole-circuit configuration first extracts the drawn blocks, which the times include. The inject
runs of `signoff/tick.toml` also hold the ff_cold row at 105 C and 1.62 V, so each is two runs.

| Bench | tt | ss_cold | ss_hot | ff_cold | Plan's budget |
|---|---|---|---|---|---|
| latch_tau (tick.toml) | 1.26 min | 1.25 min | 1.21 min | 1.21 min | 1.5 min |
| latch_tau (tick_latch.toml, extracted) | 1.17 min | 1.23 min | 1.20 min | 1.24 min | 1.5 min |
| tdc_bin | 3.15 min | 3.06 min | 2.72 min | 3.70 min | about 4 min |
| tdc_hold, 105 C at 1.62 V and 1.98 V | | | | 0.16 min | |
| inject (tick.toml, two runs) | 4.82 min | 4.72 min | 4.65 min | 4.71 min | 5 min a run |
| inject at ff_cold, 105 C, 1.62 V alone | | | | 2.29 min | 5 min |
| inject (tick_inject.toml, extracted) | 1.89 min | 1.92 min | 1.77 min | 1.86 min | 5 min |
| meta | 0.48 min | 0.38 min | 0.37 min | 0.43 min | 0.2 to 0.7 min |
| meta, 30 mismatch samples | 10.74 min | | | | 6 to 21 min |
| inject_carry, 30 mismatch samples | 3.00 min | | | | |
| main, 96 bit cycles | 9.74 min | 10.95 min | 8.94 min | 9.21 min | 10 min at the slowest corner |

The benches added with the loop and the model were timed by their own `signoff sim` runs on a
machine shared with three to eight other runs, so their times are high by up to about a half
(an earlier latch_tau took 1.3 to 1.6 min alone and 2.2 to 2.7 min there). They now run in CI
with the rest of `signoff/tick.toml`.

| Bench | tt | ss_cold | ss_hot | ff_cold | Plan's budget |
|---|---|---|---|---|---|
| loop_bench (no corners) | 0.8 min | | | | 10 min with the flow |
| model (two supplies) | 23.2 min | 26.3 min | 27.3 min | 25.1 min | 12 min |
| agree | 13.7 min | 17.4 min | 14.3 min | 13.1 min | 5 min |
| cosim, up to 128 bit cycles | 18.3 min | 23 min wall | 21 min wall | 23 min wall | 14 min |
| flow (no corners) | 9.0 min | | | | 10 min with loop_bench |

The main run is over its budget at ss_cold and stays on the pending list. The attempts, each at tt
on one thread:

| Attempt | Change | Result |
|---|---|---|
| 0 | 20 ps print step (which ngspice also takes as the step ceiling), reltol 1e-4 | 4 bits in 12 min |
| 1 | 1 ns print step, so idle stretches take 1 ns steps | first 230 ns in 98 s instead of 296 s |
| 2 | default reltol (1e-3) | 230 ns in 67 s; 36 s a bit over 14 bits of a 96-bit run |
| 3 | KLU, trapezoidal steps, noise steps on clock edges, faster detector (less ring time a bit) | 96 bits in 8.0 CPU min with the kit flops and the schematic latch and arrays |
| 4 | the TDC's flops of our own (435 devices in place of 700, before the counters' keepers) | 12 bits in 1.85 CPU min against 2.17 with the kit flops, both with the extracted latch and arrays and run side by side |

The extracted latch and arrays cost more than the TDC's own flops saved, and the counters' keepers
(558 TDC devices) took some of the saving back. Device bypass, a larger trtol and a higher itl4
changed nothing.

The CI run of commit 49df0e9 ran for about 72 min of wall time on 8 cores, over the 60 min it
must stay under: 15.6 min for the 337 tests (slowed by leftover runs of an earlier CI attempt that
shared the machine; 7.2 min alone), 41.5 min for the spec check of `signoff/tick.toml` and its three
planted faults (all caught), most of it the main run, which now takes about 24 CPU min a corner with
the TDC's output buffers (`signoff/pending`, budget_main_cpu), then the arrays' and the latch's own
configurations. The earlier CI run of commit 7eb894a took 37 min.
