Crossings
=========

The locked corners pair ss with cap high and ff with cap low, and each holds its supply at one end
of the range. The block benches ``latch_tau``, ``tdc_bin``, ``inject`` and ``meta`` are therefore
run once more, outside CI, at the crossings that those corners leave out. The configuration is
``benches/crossings.toml``, which sits outside ``signoff/`` so that CI does not run it, and
``make crossings`` runs it on three cores. The last run, of the design at commit 17d8546 with the
layout built from it, took 83.6 min of CPU time (user time of the whole make) and 28.3 min on three
cores, while a model run shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 16

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ``ss_cold_low``
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ``ff_hot_low``
     - ff
     - 1.62 V
     - 105 C
     - low
   * - ``ff_hot_high``
     - ff
     - 1.62 V
     - 105 C
     - high
   * - ``ff_cold_high``
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ``ss_hot_low``
     - ss
     - 1.62 V
     - 105 C
     - low

In that run the latch and both arrays are the netlists extracted from the drawn blocks, and the
divider, detector and TDC are schematics. signoff labels the whole configuration as schematic,
because it is of kind models. The limits are the specification's rows. tau is held to the extracted
row's 150 ps.

``tdc_bin`` reads the TDC about 3 ns after stop, while tick_ctrl reads it about 19 ns after stop.
That later read is held by the project's row ``tdc_hold`` of ``signoff/tick.toml``, at ff_cold with
105 C and both supplies, because the counter bits once lost their counts there (see the design
notes).

The injection benches load the latch nodes, taps and phases with tick_core's own wire loads
(``cells/tick_wires.spice``). The LSB is lowest at ``ff_hot_low`` and highest at ``ff_cold_high``.

signoff's verdict for each row, over the five crossings:

.. list-table::
   :header-rows: 1
   :widths: 40 16 10 8 14 12

   * - Row
     - Limit
     - Worst
     - Unit
     - Where
     - State
   * - Regeneration time constant tau, extracted latch
     - at most 150
     - 115.41
     - ps
     - ss_cold_low
     - met
   * - TDC fine bin (lap time over fine codes a lap)
     - at most 100
     - 42.663
     - ps
     - ss_hot_low
     - met
   * - Largest step back of the decoded t_d with stop swept in quarter bins
     - at most 1
     - 0
     - TDC units
     - ss_cold_low
     - met
   * - TDC range, 64 laps of the coarse counters
     - at least 20
     - 25.587
     - ns
     - ff_cold_high
     - met
   * - Injection LSB, differential at q and qb
     - at least 0.3, at most 0.5
     - 0.30769
     - mV
     - ff_hot_low
     - met
   * - Injection DNL magnitude, under 1 LSB
     - at most 0.99
     - 0.11534
     - LSB
     - ff_hot_low
     - met
   * - Metastable point to the nearer end of the injection span
     - at least 10
     - 38.655
     - mV
     - ff_hot_low
     - met

Every figure, with the folder of its run under ``build/crossings``:

.. list-table::
   :header-rows: 1
   :widths: 12 14 14 14 34

   * - Bench
     - Row
     - Crossing
     - Figure
     - Run
   * - latch_tau
     - tau
     - ss_cold_low
     - 115.4 ps
     - ``build/crossings/spec/latch_tau/ss_cold_low``
   * - latch_tau
     - tau
     - ff_hot_low
     - 88.2 ps
     - ``build/crossings/spec/latch_tau/ff_hot_low``
   * - latch_tau
     - tau
     - ff_hot_high
     - 97.69 ps
     - ``build/crossings/spec/latch_tau/ff_hot_high``
   * - latch_tau
     - tau
     - ff_cold_high
     - 57.15 ps
     - ``build/crossings/spec/latch_tau/ff_cold_high``
   * - latch_tau
     - tau
     - ss_hot_low
     - 113.4 ps
     - ``build/crossings/spec/latch_tau/ss_hot_low``
   * - tdc_bin
     - tdc_bin
     - ss_cold_low
     - 41.68 ps
     - ``build/crossings/spec/tdc_bin/ss_cold_low``
   * - tdc_bin
     - tdc_bin
     - ff_hot_low
     - 31.88 ps
     - ``build/crossings/spec/tdc_bin/ff_hot_low``
   * - tdc_bin
     - tdc_bin
     - ff_hot_high
     - 31.88 ps
     - ``build/crossings/spec/tdc_bin/ff_hot_high``
   * - tdc_bin
     - tdc_bin
     - ff_cold_high
     - 22.21 ps
     - ``build/crossings/spec/tdc_bin/ff_cold_high``
   * - tdc_bin
     - tdc_bin
     - ss_hot_low
     - 42.66 ps
     - ``build/crossings/spec/tdc_bin/ss_hot_low``
   * - tdc_bin
     - tdc_monotonic
     - ss_cold_low
     - 0 TDC units
     - ``build/crossings/spec/tdc_bin/ss_cold_low``
   * - tdc_bin
     - tdc_monotonic
     - ff_hot_low
     - 0 TDC units
     - ``build/crossings/spec/tdc_bin/ff_hot_low``
   * - tdc_bin
     - tdc_monotonic
     - ff_hot_high
     - 0 TDC units
     - ``build/crossings/spec/tdc_bin/ff_hot_high``
   * - tdc_bin
     - tdc_monotonic
     - ff_cold_high
     - 0 TDC units
     - ``build/crossings/spec/tdc_bin/ff_cold_high``
   * - tdc_bin
     - tdc_monotonic
     - ss_hot_low
     - 0 TDC units
     - ``build/crossings/spec/tdc_bin/ss_hot_low``
   * - tdc_bin
     - tdc_range
     - ss_cold_low
     - 48.01 ns
     - ``build/crossings/spec/tdc_bin/ss_cold_low``
   * - tdc_bin
     - tdc_range
     - ff_hot_low
     - 36.73 ns
     - ``build/crossings/spec/tdc_bin/ff_hot_low``
   * - tdc_bin
     - tdc_range
     - ff_hot_high
     - 36.73 ns
     - ``build/crossings/spec/tdc_bin/ff_hot_high``
   * - tdc_bin
     - tdc_range
     - ff_cold_high
     - 25.59 ns
     - ``build/crossings/spec/tdc_bin/ff_cold_high``
   * - tdc_bin
     - tdc_range
     - ss_hot_low
     - 49.15 ns
     - ``build/crossings/spec/tdc_bin/ss_hot_low``
   * - inject
     - inject_lsb
     - ss_cold_low
     - 0.3234 mV
     - ``build/crossings/spec/inject/ss_cold_low``
   * - inject
     - inject_lsb
     - ff_hot_low
     - 0.3077 mV
     - ``build/crossings/spec/inject/ff_hot_low``
   * - inject
     - inject_lsb
     - ff_hot_high
     - 0.3787 mV
     - ``build/crossings/spec/inject/ff_hot_high``
   * - inject
     - inject_lsb
     - ff_cold_high
     - 0.4916 mV
     - ``build/crossings/spec/inject/ff_cold_high``
   * - inject
     - inject_lsb
     - ss_hot_low
     - 0.3187 mV
     - ``build/crossings/spec/inject/ss_hot_low``
   * - inject
     - inject_dnl
     - ss_cold_low
     - 0.02891 LSB
     - ``build/crossings/spec/inject/ss_cold_low``
   * - inject
     - inject_dnl
     - ff_hot_low
     - 0.1153 LSB
     - ``build/crossings/spec/inject/ff_hot_low``
   * - inject
     - inject_dnl
     - ff_hot_high
     - 0.08813 LSB
     - ``build/crossings/spec/inject/ff_hot_high``
   * - inject
     - inject_dnl
     - ff_cold_high
     - 0.01685 LSB
     - ``build/crossings/spec/inject/ff_cold_high``
   * - inject
     - inject_dnl
     - ss_hot_low
     - 0.02057 LSB
     - ``build/crossings/spec/inject/ss_hot_low``
   * - meta
     - meta_margin
     - ss_cold_low
     - 40.79 mV
     - ``build/crossings/spec/meta/ss_cold_low``
   * - meta
     - meta_margin
     - ff_hot_low
     - 38.66 mV
     - ``build/crossings/spec/meta/ff_hot_low``
   * - meta
     - meta_margin
     - ff_hot_high
     - 48.13 mV
     - ``build/crossings/spec/meta/ff_hot_high``
   * - meta
     - meta_margin
     - ff_cold_high
     - 62.74 mV
     - ``build/crossings/spec/meta/ff_cold_high``
   * - meta
     - meta_margin
     - ss_hot_low
     - 40.17 mV
     - ``build/crossings/spec/meta/ss_hot_low``
