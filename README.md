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
| tick_divider | cells/tick_divider.spice | 58 res_high_po units, vref at vdd/2 with 3.2 pF, taps 4/58 of vdd apart with no decoupling |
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

The CI run of commit b0669e5 (`.ci/run` on a clean clone with an empty HOME, on this 8-core machine)
took 69 min 45 s of wall time and 460.9 CPU min of user time (3.2 min of system time). It exited 0,
with 382 tests passed and `signoff/tick.toml` (27 of 27 spec items, three of three faults caught),
`signoff/tick_inject.toml` and `signoff/tick_latch.toml` all SIGNOFF PASS. That is far over the 180
CPU min that a 2-core machine allows within CI's 120-min cut-off, and the budget stands in
`signoff/pending` (budget_ci_cpu). The machine was slower that day, not the work larger: latch_tau
at tt alone (a `signoff sim` of commit b0669e5 on the idle machine) took 1.49 CPU min against the
0.77 min below, and the main run at tt took 42,877 time points against 42,880 in the CI run of
commit 33fe120, which took 29 min 56 s and 176.2 CPU min.

Each bench's CPU (user) time below is from `make times` at commit 33fe120, which was not rerun
since, one `signoff sim` a bench and corner, seven at a time (each run's time is its own process
tree's). The whole-circuit runs first extract the drawn blocks, which the times include. The model
bench's run at ss_cold exited 1 there because its model_nist row was then missed, and its time is
complete.

| Bench | tt | ss_cold | ss_hot | ff_cold | Plan's budget |
|---|---|---|---|---|---|
| latch_tau (tick.toml) | 0.77 min | 0.73 min | 0.68 min | 0.78 min | 1.5 min |
| latch_tau (tick_latch.toml, extracted) | 0.93 min | 0.83 min | 0.78 min | 0.76 min | 1.5 min |
| tdc_bin | 2.87 min | 2.87 min | 2.81 min | 3.42 min | 4 min |
| tdc_hold, 105 C at 1.62 V and 1.98 V | | | | 0.19 min | |
| inject (tick.toml) | 2.92 min | 2.94 min | 2.83 min | 3.69 min | 5 min |
| inject at ff_cold, 105 C, 1.62 V | | | | 1.85 min | 5 min |
| inject (tick_inject.toml, extracted) | 1.61 min | 1.65 min | 1.57 min | 1.69 min | 5 min |
| inject_carry (ten codes) | 0.11 min | 0.10 min | 0.11 min | 0.11 min | |
| inject_carry, 30 mismatch samples | 2.67 min | | | | |
| meta | 0.31 min | 0.38 min | 0.37 min | 0.43 min | 0.2 to 0.7 min |
| meta, 30 mismatch samples | 12.11 min | | | | 11 min |
| main, 96 bit cycles | 6.75 min | 7.72 min | 7.41 min | 7.47 min | 10 min at the slowest corner |
| cosim, closed loop, 82 bit cycles | 5.83 min | 6.26 min | 6.11 min | 7.72 min | 14 min at the slowest corner |
| model | 6.19 min | 7.02 min | 6.21 min | 6.31 min | 12 min |
| agree | 2.93 min | 3.18 min | 2.98 min | 3.21 min | 5 min |
| loop_bench (no corners) | 0.47 min | | | | 15 min with the flow |
| flow (no corners) | 8.79 min | | | | 15 min with loop_bench |

The benches sum to 158 CPU min. The rest of CI is the tests (1.8 min), the extraction of the drawn
blocks and the planted faults. The meta mismatch run is 1.1 min over the plan's figure, which the
whole budget absorbs.

The cuts that brought CI from about 250 CPU min to 176, each with its measurement in
`doc/design_notes.rst` and `doc/design_review.rst`:

- main and cosim pause at fixed points of every bit cycle and run the 20 ns around each start edge
  at xtrtol 2 and the rest at 20 (ngspice forces trtol to 1 with XSPICE devices). main fell from
  69,714 to 42,880 time points at tt, with 8 of 96 t_d one unit lower. A closed-loop bit cycle costs
  the same as a main-run one (721 against 715 time points); the 13 s once recorded was machine load.
- agree reads the TDC at its ten points' own times in place of a sweep, and the model bench measures
  at the drooped supply only what a droop moves.
- The flow's pins clear the power grid (2 um core margin), its repair has a reachable target, and
  only the detailed router runs on two threads: 9 CPU min, from 18.
- latch_tau, meta and inject_carry set each code with `alter` and need no reload, and the block
  benches solve with KLU.
- The two circuit faults rerun the carry bench's ten codes at each corner, not the 256-code staircase.
