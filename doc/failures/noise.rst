Input-referred noise above its limit
====================================

The noise estimate (noise testbench) must stay at or under 0.12 mV at every corner. It is worst at ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Design
     - Result at ff_hot
   * - First cut
     - One gate node, f = 0.43, sink at 4 uA with 0.1 V of degeneration
     - 0.143 mV: CTA nodes 94 uV, clamp 57 uV, sink 87 uV, output 29 uV (CI run of the first cut)
   * - Sink and transfer
     - Sink at 6 uA with 0.2 V of degeneration, the transfer two slots earlier (f near 0.56), the sink term taken at top, split gate with CO
     - 0.123 mV: CTA nodes 75 uV, clamp 68 uV, sink 68 uV, output 15 uV
   * - Larger coupling capacitors
     - CS_P and CS_N at 0.75 pF each, reference step 37.5 mV (schematic)
     - 0.117 mV, but the jot difference at ff_hot rose from 0.034 mV to 0.097 mV because the column carries 0.5 pF more, so it was not kept
   * - Filtered sink mirror
     - RC filter on the sink's mirror gate
     - Sink term 34 uV below 100 MHz, but the filtered gate broke the wake-up (see the note on the filtered sink mirror)
   * - Stronger degeneration
     - 0.4 V of degeneration in both sink branches and in the cta's bias copy (resistors twice as long), the cta and the latch drawn and extracted
     - 0.117 mV: CTA nodes 78 uV, clamp 69 uV, sink 50 uV, output 16 uV. 0.101 mV at tt and 0.088 mV at ss_cold

The clamp term grew when the clamps opened two slots after reset instead of three, because the first interrogation then absorbs less of the clamp's kT/C. A lower noise needs more coupling capacitance with a faster column (more sink current, so more power) or a sink filter with a strong bypass during wake-up. With the cta drawn and extracted and 0.2 V of degeneration the estimate was 0.126 mV at ff_hot (CTA nodes 78 uV, clamp 69 uV, sink 69 uV, output 16 uV). With 0.4 V the sink's noise current is close to the resistor's own, 4kT/R, and the estimate is under 0.12 mV at every corner. The estimate reads low in its CTA-node term, and with that term from transient the row is missed (design review J1). The sink's compliance rises from about 0.5 V to about 0.7 V, against a lowest column of 0.98 V at ss_cold, and the wake-up at ss_cold stays at 1.70 us.
