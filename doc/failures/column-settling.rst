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
