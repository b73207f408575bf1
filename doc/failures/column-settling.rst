Column settling after a change of jot
=====================================

The column testbench alternates two jot followers whose thresholds differ by 30 mV, with a further row-to-row level change of 10 mV. With a follower of W = 4 um, L = 0.15 um the column was still moving by 0.1 to 0.3 mV when the clamp opened (column testbench by hand, schematic, tt), which the CTA reads as a false step.

Causes, each measured in the same run:

- The follower's gm at 4 uA sets the column time constant with 2 pF of line and 1 pF of CS. A follower in moderate inversion gave about 40 ns.
- With L = 0.15 um the follower's gain was only 0.94 because of its drain conductance, so a 1 mV jot step gave 0.94 mV on the column.
- The idle jot's level was changed in the middle of the other jot's conversion. Its gate still couples into the column through its gate-source capacitance, which moved the column by about 0.1 mV at slot 10.
- Turning the track gate on through slots 18 and 19 did not help, because closing the clamp at slot 0 then kicked the column instead.

Fixes: the bench follower is W = 60 um, L = 0.5 um in its own well, which runs in weak inversion at 4 uA and has a gain near 0.98. The idle jot's level and step change in slot 19 after its last use, while the track gate is open. The column steps then measured within 0.05 mV of their intended size at tt.

Remaining pole at 4 uA
----------------------

With those fixes the two jots' thresholds still differed by 0.157 mV at tt and 0.301 mV at ff_hot (column testbench, schematic). The settling testbench, which holds CS on VPRE so that no clamp takes part, showed col still 0.15 mV (tt) and 0.25 mV (ff_hot) from its final level at slot 7, and under 0.021 mV at slot 11.

The slow pole is the column itself: the follower's gm against about 3.4 pF (2 pF of line, 1 pF of CS, the two bench followers and wiring). The follower runs in weak inversion, so its gm per current is fixed by the slope factor, 23 per volt at tt and 20 per volt at ff_hot (92 uS and 79 uS at 3.93 uA, operating point of the column path, schematic). The time constant is 37 ns at tt and 44 ns at ff_hot, against 225 ns from the jot change at slot 18 to the clamp opening at slot 7. A wider follower does not help (gm rises by 5 % from W = 60 um to 240 um). The sink's internal nodes follow col within the same time constant and move by at most 0.3 mV on the cascode gate, which changes the column by about 35 uV at 50 ns and nothing by slot 7. The track gate adds about 13 kOhm at ss_cold with col at 1.0 V, which delays top behind col by about 13 ns and is not the limit.

At ss_cold a second, slower path appears in the whole column: CS charges through the track gate and the clamp gate in series from slot 0, and the clamp gate is 52 kOhm at ss_cold with in at 0.75 V (3.5 kOhm at tt), so col at slot 7 sat 0.6 to 1.3 mV from its final level. That clamp belongs to the input of the CTA and is not changed here. A clamp in the CTA's split gate needs R·C under about 20 ns at ss_cold to keep this below 0.01 mV.

Fix: the sink carries 6 uA (six units), which raises the follower's gm by half.

.. list-table:: Settling testbench, schematic, col at slot 7 and slot 11 against slot 17, worst conversion
   :header-rows: 1

   * - Corner
     - Slot 7, 4 uA
     - Slot 7, 6 uA
     - Slot 11, 6 uA
     - First conversion after wake-up, 6 uA
   * - tt
     - 0.147 mV
     - 0.015 mV
     - 0.0003 mV
     - 0.006 mV
   * - ss_cold
     - 0.107 mV
     - 0.012 mV
     - 0.0003 mV
     - 0.005 mV
   * - ff_hot
     - 0.247 mV
     - 0.029 mV
     - 0.0008 mV
     - 0.013 mV

The column testbench then gives a threshold difference between the jots of 0.0054 mV at tt and 0.024 mV at ff_hot. At 7 uA the slot-7 residual at ff_hot falls to 0.011 mV (settling testbench by hand, schematic).

Slot 0 kick after the split gate
--------------------------------

With the track gate off in slots 18 and 19, CS stayed at the old jot's level and took its change of charge from the column when the track gate closed at slot 0, which kicked the column by about 10 mV and restarted its settling. Holding the track gate on through slots 18 and 19 alone moved the kick to the clamp's closing at slot 0. The clamps now close again at slot 18 and the track gate stays on, so CS follows the next jot's selection with its far plates held. The column testbench then gives a jot difference of 0.003 mV at tt and 0.034 mV at ff_hot (schematic). At ss_cold it is 0.064 mV, because the falling column still carries about 0.05 mV at the clamp release at slot 6, and that row stays open.

Column time constant and the sink's mirror
------------------------------------------

The column settles with a time constant near 25 ns at tt, which had been read against about 11 ns for 2 pF over the follower's gm at 6 uA. That estimate leaves out CS, which the follower charges through the track gate from slot 18 to the clamp opening, and it assumes a gm per current near 30 per volt, where the follower shows 23 per volt at tt. The follower's body sits on its source, so the column sees gm alone, not gm plus gmb, and its slope factor is 1.68. The AC admittance of col, with the selected follower, the idle one, the sink, the track gate and 1 pF of CS held on vpre, is a capacitance of 3.07 pF from 100 kHz to 10 MHz at tt.

.. list-table:: Column pole, hand calculation against the fits (schematic)
   :header-rows: 1

   * - Corner
     - Follower gm
     - Column capacitance
     - 1/gm and 1 kOhm of line
     - Calculated tau
     - AC pole of col
     - Fitted tau, falling and rising col, W = 12 um
     - Same, W = 4 um
   * - tt
     - 137 uS at 5.96 uA
     - 3.07 pF
     - 8.3 kOhm
     - 25.4 ns
     - 26.0 ns
     - 25.2 and 25.7 ns
     - 24.7 and 23.6 ns
   * - ss_cold
     - 156 uS at 5.95 uA
     - 3.17 pF
     - 7.4 kOhm
     - 23.5 ns
     - 25.1 ns
     - 24.6 and 25.7 ns
     - 24.1 and 22.8 ns
   * - ff_hot
     - 117 uS at 5.94 uA
     - 2.99 pF
     - 9.5 kOhm
     - 28.4 ns
     - 28.8 ns
     - 28.2 and 28.4 ns
     - 27.8 and 26.9 ns

The capacitance is the 2 pF line, about 1 pF of CS (a 22.2 um square MIM) and under 0.1 pF from the idle follower's gate, the sink's drain and wiring. The gm, the capacitance and the AC pole come from an operating point and an AC run of the settling testbench's cells by hand, with the selected follower's gate 50 mV below the idle one's, as after a falling change. The fits are the column_tau_falling_ns and column_tau_rising_ns figures of ``signoff sim signoff/hatchreadout.toml settling --corner CORNER``, which fit the log of col's distance from its level at the next strobe from 50 ns to 150 ns after the clamp closes at slot 18. W is the width of the sink's cascode, below.

A second, slower pole belongs to the sink. A change of col reaches the cascode gate (ibias) through the cascode's gate capacitance, about 3.4 fF with W = 12 um (from the AC transfer of col to ibias), and the reference current carries that charge through Rcas into the mirror's gate node vbn. There it decays with

tau = (1/gm_ref + Rref)·(C_vbn + C_ibias) + Rcas·C_ibias = 425 kOhm × (62 fF + 35 fF) + 250 kOhm × 35 fF = 50 ns,

where 1/gm_ref is 58 kOhm and Rref 367 kOhm (tt, operating point of the sink alone, schematic). C_vbn is the gates of Mout, Mref and Mbias (155 fF, of which the degeneration bootstraps all but 58 fF) and half of Rcas's 9 fF of poly, and C_ibias is the two cascode gates (31 fF) and the other half. The AC transfer of col to vbn has its pole near 3.1 MHz (51 ns). The kit's model puts half of each resistor's poly capacitance at each end, so the degeneration adds 41 fF on sout, which follows vbn within 2.4 ns and sets no slow pole. In the settling testbench at tt, run by hand with a 0 V meter in series with the sink, the sink current moved by up to 51 nA within 1 ns of a rising change and by -8.6 nA some 20 ns after a falling one, decayed with about 42 ns and still differed by up to 0.5 nA at the clamp opening. Through the follower this error outlasts the column's own pole, and the fitted tail of a rising col grew from 22 ns to 42 ns between 50 ns and 200 ns after the change. With an ideal 6 uA source in place of the sink's output, col fitted 24.1 ns falling and 21.7 ns rising, and its worst residual at the clamp opening fell from 0.027 mV to 0.019 mV (settling testbench run deck at tt by hand). A single exponential over the whole tail mixes the two poles and reads about 30 ns.

Fix: the cascode is 4 um wide instead of 12 um, which cuts the transfer of col into vbn by about three (0.96 % against 0.35 % at 1 MHz, AC run of the sink alone, schematic, tt). The sink keeps 99 % of its current down to 0.5 V on col at ss_cold, as with the wide cascode (DC sweep of the sink alone, schematic). A capacitor on the cascode gate removes more of the kick but holds the gate back after power-down is released. With an RC filter of 1 MOhm and 0.5 pF between ibias and the cascode gates, the column testbench refused its first conversion at ff_hot (column step 0.74 mV off its intended size), so no filter is used.

.. list-table:: Before and after the narrow cascode (signoff sim, cta and latch drawn and extracted, sink and sampler from their schematics)
   :header-rows: 1

   * - Figure and testbench
     - tt
     - ss_cold
     - ff_hot
   * - Jot difference, column, W = 12 um
     - 0.0002 mV
     - 0.069 mV
     - 0.041 mV
   * - Jot difference, column, W = 4 um
     - 0.005 mV
     - 0.075 mV
     - 0.035 mV
   * - Worst residual at the clamp opening, settling, W = 12 um
     - 0.027 mV
     - 0.023 mV
     - 0.053 mV
   * - Worst residual at the clamp opening, settling, W = 4 um
     - 0.022 mV
     - 0.018 mV
     - 0.047 mV

The jot difference at ff_hot is set by the column's settling at the clamp opening, and it falls by about four for every microampere of column current, as exp(-t·gm/C) near 200 ns predicts. It was 0.122, 0.028 and 0.0007 mV with an ideal 5, 6 and 7 uA source in place of the sink's output (the run deck of ``signoff sim signoff/hatchreadout.toml column --corner ff_hot`` rerun with ngspice after that one change), and 0.134 mV with the sink cut to five units (``signoff sim``, five units). The column current therefore stays at 6 uA, although noise would have allowed five units (0.116 mV at ff_hot, sink term 48.8 uV against 51.5 uV with six).

Jot difference at ss_cold
-------------------------

At ss_cold the jot difference does not come from the column's settling. With an ideal 6 or 12 uA source, with the line capacitors also cut to a tenth, with a 100 Ohm track gate or with the selection delayed by a 3 ns RC it stayed between 0.067 and 0.079 mV, while with both jots at the same level it fell to 0.002 mV. An ideal gate drive gave 0.052 mV. Each of these is the run deck of ``signoff sim signoff/hatchreadout.toml column --corner ss_cold`` rerun with ngspice after that one change, with the cta and latch extracted.

The difference follows the resistance of the clamp on the CTA's in_n. At ss_cold that clamp is the 6 um pfet alone, 7.9 kOhm with in_n at 0.97 V (the nfet is 54 MOhm), against 2.5 kOhm at tt and 1.0 kOhm at ff_hot (operating points of the drawn sizes). An ideal switch in parallel with the in_n clamps of main and replica, closed with the clamp, gave the following.

.. list-table:: Extra in_n clamp switch, column testbench run deck at ss_cold by hand, cta and latch extracted
   :header-rows: 1

   * - Switch
     - In_n clamp resistance
     - Jot difference
   * - none
     - 7.9 kOhm
     - 0.067 mV
   * - 30 kOhm
     - 6.3 kOhm
     - 0.049 mV
   * - 8 kOhm
     - 4.0 kOhm
     - 0.025 mV
   * - 2 kOhm
     - 1.6 kOhm
     - 0.002 mV

The same switch on in_p changed nothing (0.064 mV), and at ff_hot the switch on in_n changed nothing either (0.043 mV). The 30 mV change of col between the jots passes CS_N and the in_n clamp, and in_n stays displaced by R·CS_N times that change in volt-seconds, whatever the column's speed. B at the end of reset then differs by 0.24 mV between the jots, against 0.04 mV with both jots at the same level and 0.05 mV with the 2 kOhm switch, because the reset does not finish and keeps part of what MN carried while in_n was displaced. The jot difference rises by about 0.0105 mV per kOhm of in_n clamp resistance above 1.5 kOhm, so 0.02 mV needs about 3.4 kOhm at ss_cold. That clamp belongs to the CTA and is not changed here. Four times the width of the pfet clamps of main and replica gave 0.005 mV at ss_cold, but the column testbench then refused its first conversion at ff_hot (column step 0.22 mV off), so the clamp's charge has to be balanced again with any such change.

The two mechanisms have opposite signs. The first jot's threshold is the higher one at ss_cold and the lower one at ff_hot. The wide cascode's kick had added to the difference at ff_hot and taken part of it away at ss_cold, so the narrow cascode moves the ss_cold figure from 0.069 mV to 0.075 mV, and the row stays open at ss_cold.

In_n clamp through the reset
----------------------------

The displacement of in_n matters only while the reset stores it, so in_n is now held harder through the reset alone. A pfet of 8 um on ``reset_b`` lies across each in_n clamp, main and replica, and opens at slot 4, two slots before the clamp, which takes up its charge before in_n floats. The clamp pfet itself is 10 um instead of 6 um (4.7 kOhm at ss_cold), which holds in_n in slots 18 and 19, when the change of jot starts. Each variant below is the run deck of ``signoff sim signoff/hatchreadout.toml column`` at its corner rerun with ngspice with the clamp devices of the extracted cta resized or added, main and replica alike.

.. list-table:: In_n clamp variants, column testbench run decks, cta and latch extracted
   :header-rows: 1

   * - Variant
     - Jot difference, ss_cold
     - Jot difference, ff_hot
     - Threshold, ff_hot
   * - 6 um clamp pfet (before)
     - 0.075 mV
     - 0.035 mV
     - 0.541 mV
   * - 14 um clamp pfet
     - 0.025 mV
     - 0.039 mV
     - 0.338 mV
   * - 14 um clamp pfet, in_p nfet 3 um
     - 0.029 mV
     - 0.036 mV
     - 0.850 mV (0.878 mV at ss_cold)
   * - 14 um clamp pfet, in_n nfet 8 um
     - 87.5 % correct
     - 50 % correct
     -
   * - 8 um pfet on reset_b
     - 0.055 mV
     - 0.036 mV
     - 0.545 mV
   * - 24 um and 48 um pfet on reset_b
     - 0.049 mV
     -
     -
   * - 16 um pfets on clamp_b and precharge in series, with 8 um on reset_b
     - 0.012 mV
     - column step 0.30 mV off
     -
   * - 14 um pfet on NOT(clamp·precharge_b + reset), an AOI gate
     - 0.017 mV
     - 0.038 mV
     - 0.552 mV
   * - 10 um clamp pfet, 8 um on reset_b (chosen)
     - 0.032 mV
     - 0.0375 mV
     - 0.469 mV
   * - 12 um clamp pfet, 8 um on reset_b
     - 0.025 mV
     - 0.038 mV
     - 0.409 mV

A pfet on ``reset_b`` alone leaves the part of the displacement that slots 18 and 19 put in, and it saturates near 0.049 mV. A wider clamp pfet removes that part as well, but its own charge at the clamp release reaches the column through CS_N, which moves the threshold at ff_hot. The series pair, whose gates also move at slots 6 and 8, kicks in_n while it floats, and the column step check fails. The AOI gate moves only inside the clamp window and keeps every threshold in place, but it needs a logic gate on the axis with two new nets, while the row is bound by ff_hot, where the column's own settling sets the figure for every variant. The chosen variant adds one pfet to each half and widens another.

With the new clamps drawn (``signoff run signoff/cta.toml``: PASS, LVS 63 devices), ``signoff sim signoff/hatchreadout.toml column`` gives a jot difference of 0.0024 mV at tt, 0.032 mV at ss_cold and 0.0375 mV at ff_hot, every decision correct, and the threshold testbench 0.551, 0.502 and 0.503 mV. The 8 um gates on ``reset_b`` add 0.14 uW at tt (19.20 uW). A paired mismatch run on the schematic at tt, 30 samples with the same draws (``signoff sim signoff/hatchreadout.toml threshold --corner tt --schematic``, once as built and once with the reset pfets held off and the clamp pfet at 6 um in a copy), gave 0.614 mV against 0.630 mV with a correlation of 0.987 between the samples, so the new clamps add no spread. The ±3 sigma shares of the extracted devices are 0.3 uV for the reset pfet and 22 uV for the 10 um clamp pfet at tt.
