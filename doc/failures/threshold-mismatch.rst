Threshold mismatch above its limit
==================================

The specification allows a threshold sigma of 0.3 mV at tt and ss_cold on the extracted core. Each attempt below was measured on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Design
     - Result
   * - First cut
     - One gate node, 8 uA reset, no CO, gain 13
     - 0.74 mV at tt from the 23 of 30 samples inside the search range, so near 1.1 mV in truth (CI run of the first cut)
   * - Split gate, first
     - CO, L = 1 um, 4 uA reset for 100 ns, level shifters always connected
     - Shares at tt (bench/block/cta_shares.py): 1.05 mV for the cta alone, of which 0.66 and 0.78 mV come from the two A-side reset sources
   * - Split gate, second
     - 6 uA A-side reset, level shifters switched out after reset, stronger out switch, balanced clamps
     - Shares at tt: 0.33 mV for the cta alone. threshold with 30 samples at tt: 0.66 mV with the first latch and 0.69 mV with the isolated-input latch, every sample inside the search
   * - Kick compensation
     - The second design with MIM capacitors that cancel the drain kicks on the mirror gates (for power), 4 um out switches and the drawn latch
     - Shares at tt: 0.58 mV for the cta alone, the A-side sources 0.35 mV and the B-side sinks 0.21 mV each, because without the overshoot of the kicked gates the reset finishes less. threshold with 30 samples: 0.75 mV at tt and 0.99 mV at ss_cold, every sample inside the search
   * - Short strong reset
     - 8 uA A-side and 6 uA B-side reset for 75 ns, the same charge with t0 halved
     - Dropped before a mismatch run: the larger mirrors kicked their gates harder and power rose to 22.6 uW at tt (column testbench)

What remains: the two A-side reset sources carry 0.35 mV each and the B-side sinks 0.21 mV each at tt, because the tail that out integrates after it floats still depends on the current at the end of reset. The overshoot of the kicked mirror gates had helped the reset to finish, at 1.9 uW of active power that the 20 uW limit could not carry. A Monte Carlo run of out - outr alone over 12 seeds (the shares deck with the kit's mismatch switched on) gives 0.47 mV, so the shares, whose quadrature sum is 0.33 mV, miss part of the spread. Neither the sink, the sampler and the bench followers, which the shares leave out, nor the kit's shared draw for MIM copies made with m accounts for it in the measured shares, and the gap is not explained yet. The latch adds about 0.16 mV (3.4 mV over a gain near 21).

With the cta and the latch drawn and extracted (design failure note "First cta layout", section "Fourth cta layout"), the threshold testbench reads 0.59 mV at tt and 0.75 mV at ss_cold with 30 samples (``signoff sim signoff/hatchreadout.toml threshold --corner tt`` and ``--corner ss_cold``), every sample inside the search. The row stays open with that best figure. The reset-source share falls with the square root of their area and with the charge per reset, but the area slows the bias mirrors after power-down (wake-up limit 2 us at ss_cold) and the charge costs active power (18.0 uW at tt against 20 uW).
