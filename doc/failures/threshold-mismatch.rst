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
   * - Reset revision
     - A sources at 3.8 times the area, B sinks in strong inversion at 3 times the area, source gates held in power-down, 0.2 uA bias copy
     - Shares on the schematic at tt: 159 uV for each A-side source and 43 uV for each B-side sink, at 18.34 uW. The reset after the strobe, strong-inversion A sources and a larger A area without the hold were dropped (design failure note "Reset revision against power and wake-up")
   * - Sources at L = 4 um
     - A sources at W = 170 um, L = 4 um with a restore pfet on each drain, latch isolation gate 1.1 um wide, latch cross-coupled pair and drain precharge at four times their area
     - Drawn and extracted core: 0.241 mV at tt and 0.276 mV at ss_cold with 30 samples, met (design document "Charge-transfer amplifier", section "Mismatch")
   * - Gates parked in power-down
     - ``park_bias`` and ``park_vbn`` hold the reset-source gates at vss in power-down, and the sink's bias copy has no cascode (design failure note "Reset-source gates after a power-up")
     - Drawn and extracted core: 0.290 mV at tt and 0.309 mV at ss_cold with 30 samples, which the changed netlist draws anew, missed at ss_cold. Over 90 samples at ss_cold 0.277 mV, against 0.270 mV on the core before

Before the reset revision, the two A-side reset sources carried 0.35 mV each and the B-side sinks 0.21 mV each at tt, because the tail that out integrates after it floats still depends on the current at the end of reset. The overshoot of the kicked mirror gates had helped the reset to finish, at 1.9 uW of active power that the 20 uW limit could not carry. A Monte Carlo run of out - outr alone over 12 seeds (the shares deck with the kit's mismatch switched on) gives 0.47 mV, so the shares, whose quadrature sum is 0.33 mV, miss part of the spread. Neither the sink, the sampler and the bench followers, which the shares leave out, nor the kit's shared draw for MIM copies made with m accounts for it in the measured shares, and the gap is not explained yet. The latch adds about 0.16 mV (3.4 mV over a gain near 21).

With the cta and the latch drawn and extracted (design failure note "First cta layout", section "Fourth cta layout"), the threshold testbench read 0.59 mV at tt and 0.75 mV at ss_cold with 30 samples (``signoff sim signoff/hatchreadout.toml threshold --corner tt`` and ``--corner ss_cold``), every sample inside the search. The row stayed open with that figure until the reset revision (section "Budgets on the drawn core"). The reset-source share falls with the square root of their area and with the charge per reset, but the area slows the bias mirrors after power-down (wake-up limit 2 us at ss_cold) and the charge costs active power (18.0 uW at tt against 20 uW).

Shares script stopped on an unsaved signal
------------------------------------------

Once the column step was read from the precharge edge (design failure note "Column step read across an edge", section "Column step read inside the precharge kick"), bench/block/cta_shares.py stopped with "no signal precharge". It kept its own list of the signals to write, and the measurement that it shares with the column testbench had started to read one more.

Fix: the script writes precharge with the others, and a pytest case runs its measurement on a synthetic column waveform that notes every signal asked for and fails when one is missing from the script's list.

Spread at ss_cold that belonged to no device
--------------------------------------------

The shares had been taken on the schematic at nominal passives. At ss_cold their sum with the latch came to about 0.54 mV against 0.755 mV from the threshold testbench on the extracted core, and the 30 samples' mean lay above the nominal threshold at both corners.

Cause: two effects that the shares did not see. At ss_cold the kit's MIM capacitance is 11.5 % high, so CT_A and CT_B grow while the reset currents stay, and the reset passes more of each source's mismatch on. In the drawn cell level_p and level_n carry about 30 fF of wiring each, and MPD goes on charging level_p from A after the level switch opens, through the whole interrogation. That current follows the thresholds of MPD and MP, and MND does the same on B, so at ss_cold the shares of MPD, MND and MP grow from 33, 8 and 13 uV on the schematic to 230, 88 and 76 uV on the extracted core. The samples' mean above the nominal threshold is the mean of these seeds' own draws, as the kit's draws read back from each sample and projected through the shares show.

Fix: the script loads the corner's passives as signoff does and simulates the extracted cta and latch with ``--drawn``. Its sum then lay within 25 % of the threshold testbench at both corners (0.721 against 0.586 mV at tt, 0.759 against 0.755 mV at ss_cold). With the reset clamp of in_n the kit's draws fall on other devices, and the 30 samples read 0.867 and 1.151 mV against a sum of 0.729 and 0.794 mV. Projected through the shares, these samples' own draws give 0.778 and 0.871 mV, within 25 % of the samples at both corners. The level shifters' share belongs to the drawn cell and stays in the budget until the cell changes.

On that core, sample by sample the closure at ss_cold is a cancellation. The seeds' draws give 0.76 of the population's spread, the search moves about 1.2 times as far as the shares because it works where the transfer's gain is lower, and the latch decides in the column with about twice the spread that the latch offset script finds. The latch's larger spread in the column came from its isolation gate, which at ss_cold followed out and outr with a time constant of 10 to 60 ns that each sample's draw of the gate's nfet changed by a factor of three per sigma (design failure note "Latch spread in the column"). The figures and runs are in the design document "Charge-transfer amplifier", section "Mismatch".

Budgets on the drawn core
-------------------------

With the A sources at L = 4 um the row was met on the drawn and extracted core, 0.241 mV at tt and 0.276 mV at ss_cold (``signoff sim signoff/hatchreadout.toml threshold --corner CORNER --samples 30 -j 3``). With the reset-source gates parked in power-down the netlist draws the 30 samples anew, and they read 0.290 and 0.309 mV, so the row is missed at ss_cold, while 90 samples at ss_cold read 0.277 mV against 0.270 mV before. The design target of 0.19 mV is not met, and three of the budgets that were set for it are missed. The shares are from ``python3 bench/block/cta_shares.py CORNER --drawn`` for main's devices, on the core before the gates were parked, and the latch's from bench/block/latch_offset.py on the extracted latch with the column's inputs.

.. list-table::
   :header-rows: 1
   :widths: 28 12 20 40

   * - Budget
     - Limit
     - Drawn, tt and ss_cold
     - Cause and the step that remains
   * - Each A-side reset source
     - 0.08 mV
     - 0.071 and 0.081 mV
     - Met at tt and 1 uV over at ss_cold, where CT is 11.5 % high and the reset ends further from settled. The remaining lever is to cut the static bias between resets and give its 1.26 uW to the A sources, about 45 uV at tt by hand (design document, section "Budgets").
   * - Each B-side sink
     - 0.06 mV
     - 0.093 and 0.096 mV
     - The schematic gives 48 and 51 uV. The drawn sinks are twelve units of 1 um, whose narrow-width term raises their kit sigma by 1.16 and their sensitivity by 1.27, and the rest (1.37) is not traced. A drawing of four 3 um units gave 63 uV at tt, but the wider fingers carry more current from the same diode, and on the schematic the column's power rose by 0.32 uW at tt, which the power margin below does not leave (design document "Charge-transfer amplifier", section "Layout").
   * - Latch at the column
     - 0.1 mV
     - 0.161 and 0.138 mV
     - The input pair and the boost capacitors hold 2.91 mV of the offset and set the gain, so sizing cannot reach 0.1 mV. Offset cancellation while out and outr sit at VOUT is sketched but not built (design failure note "Latch spread in the column").
   * - Power at tt, margin under 20 uW
     - 0.5 uW
     - 0.007 uW (19.99 uW, running column)
     - The schematic draws 18.65 uW over the same conversions. The drawing adds 1.34 uW: the wiring of the A block (86 fF on each ``source_a``, recharged to vdd every period, 0.36 uW), the local inverters' outputs (0.54 uW), the drawn latch (about 0.38 uW with its larger devices) and about 0.1 uW on vout that is not traced. Cutting the static bias between resets would also free about 1.3 uW here.
   * - Drawn gain against the schematic's
     - 80 %
     - 80 % at tt, 81 % at ss_cold, 76 % at ff_hot
     - The drawing acts as 39 fF more on ``out`` at ff_hot against 22 fF at tt, not traced (design failure note "First cta layout", section "Gain at ff_hot at the final reset sizes").
