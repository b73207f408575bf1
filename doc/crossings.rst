Crossings
=========

The column and settling testbenches also run at the crossings of the supply, temperature and passive ranges that the three sign-off corners leave out. ``make crossings`` runs signoff/crossings/crossings.toml with ``signoff sim``, outside CI, with the cta and the latch drawn and extracted and the sink and the track gate from their schematics. ss_cold repeats the sign-off corner for reference.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Decisions
     - Threshold
     - Gain
     - Jot difference
     - Residual at clamp opening
   * - ss_cold
     - ss, 1.62 V, -20 C, high
     - 100 %
     - 0.515 mV
     - 17.6
     - 0.069 mV
     - 0.023 mV
   * - ff_hot_low
     - ff, 1.62 V, 85 C, low
     - 100 %
     - 0.480 mV
     - 14.6
     - 0.038 mV
     - 0.054 mV
   * - ss_cold_fast_passives
     - ss, 1.62 V, -20 C, low
     - 100 %
     - 0.517 mV
     - 16.2
     - 0.019 mV
     - 0.011 mV
   * - ff_hot_slow_passives
     - ff, 1.98 V, 85 C, high
     - 100 %
     - 0.610 mV
     - 13.6
     - 0.072 mV
     - 0.086 mV

The threshold is the column testbench's zero crossing of out - outr over its 16 conversions, and the residual is the settling testbench's worst column level at the clamp opening against its level at the strobe. Every crossing decides correctly and keeps the threshold inside 0.3 to 0.7 mV. The jot difference misses its 0.04 mV at ss_cold and at ff, 1.98 V, 85 C with high passives, where the column line's resistance slows its settling. That row is on the pending list with the ss_cold figure. Power at ff, 1.98 V, 85 C with high passives reads 21.6 uW, which the specification does not bound outside tt. An earlier run of the same crossings with every cell from its schematic gave the same picture (jot difference 0.064 and 0.065 mV at the two missing crossings).
