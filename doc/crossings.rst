Crossings
=========

The column and settling testbenches also run at the crossings of the supply, temperature and passive ranges that the three sign-off corners leave out. ``make crossings`` runs signoff/crossings/crossings.toml with ``signoff sim``, outside CI, with the cta and the latch drawn and extracted and the sink and the track gate from their schematics. ss_cold repeats the sign-off corner for reference. The figures below come from ``signoff sim signoff/crossings/crossings.toml column settling -j 4 --out build/signoff/crossings`` on the cta with the reset sources matched by area (A sources W = 170 um, L = 4 um) and their gates parked in power-down, and the latch with its enlarged cross-coupled pair.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Decisions
     - Threshold
     - Gain
     - Jot difference
     - Residual at clamp opening
     - Column time constant, falling and rising
   * - ss_cold
     - ss, 1.62 V, -20 C, high
     - 100 %
     - 0.561 mV
     - 21.4
     - 0.023 mV
     - 0.017 mV
     - 24.0 and 22.6 ns
   * - ff_hot_low
     - ff, 1.62 V, 85 C, low
     - 100 %
     - 0.333 mV
     - 17.1
     - 0.036 mV
     - 0.048 mV
     - 27.9 and 26.9 ns
   * - ss_cold_fast_passives
     - ss, 1.62 V, -20 C, low
     - 100 %
     - 0.506 mV
     - 18.9
     - 0.012 mV
     - 0.008 mV
     - 21.4 and 18.2 ns
   * - ff_hot_slow_passives
     - ff, 1.98 V, 85 C, high
     - 100 %
     - 0.490 mV
     - 15.8
     - 0.044 mV
     - 0.077 mV
     - 30.2 and 29.1 ns

The threshold is the column testbench's zero crossing of out - outr over the first 16 of its conversions. The residual is the settling testbench's worst column level at the clamp opening against its level at the strobe, and the time constant its fit of the column from 50 ns to 150 ns after each change of jot. Every crossing decides correctly and keeps the threshold inside 0.3 to 0.7 mV.

The jot difference misses its 0.04 mV at ff, 1.98 V, 85 C with high passives, with 0.044 mV, and nowhere else. There the column is at its slowest (30.2 ns), with the follower's gm per current lowest when hot and CS at its high corner, and the residual at the clamp opening, 0.077 mV, is the largest of the four. The residual did not change with the reset sources, while the jot difference fell from 0.070 mV with them, and to 0.044 mV from 0.050 mV with the gates parked and the sink's bias copy without its cascode. Why it fell was not traced. The column line itself is a bench model of ideal resistors and capacitors, the same at every crossing. The settling branch of the design failure note "Column settling after a change of jot" shows the cure and its price: an ideal 7 uA sink brings the ff_hot corner to 0.0007 mV, but 1 uA more costs 1.8 uW at tt, which the power row does not leave. This crossing stays listed in signoff/pending. Power at ff, 1.98 V, 85 C with high passives reads 23.4 uW over the running conversions, which the specification does not bound outside tt.

The run before the reset-source gates were parked gave thresholds of 0.608, 0.343, 0.538 and 0.517 mV, gains of 21.3, 17.0, 18.8 and 13.9 and a jot difference of 0.023, 0.034, 0.012 and 0.050 mV. The run on the earlier reset sources, with the reset clamp of in_n, gave thresholds of 0.523, 0.384, 0.514 and 0.562 mV, gains of 17.6, 14.7, 16.0 and 14.6 and a jot difference of 0.032, 0.037, 0.009 and 0.070 mV. The run before the reset clamp of in_n, with the 4 um cascode, gave a jot difference of 0.075, 0.032, 0.022 and 0.063 mV. The earlier run with the 12 um cascode gave a jot difference of 0.069, 0.038, 0.019 and 0.072 mV and a residual of 0.023, 0.054, 0.011 and 0.086 mV, in the order of the table.
