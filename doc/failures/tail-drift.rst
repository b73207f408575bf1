Out drifting with unbalanced tails
==================================

With CT_A = 11 and CT_B = 12 units (2.74 pF and 3.0 pF) and a 4 uA reset, out drifted over the transfer window by -30 mV at tt, +37 mV at ff_hot and -300 mV at ss_cold (column testbench without the jot offsets, schematic). At ss_cold the gain fell to 12.4 and the threshold to 0.11 mV, because out approached B and MN lost its saturation.

Cause: the tails balance only where CT_A·n_p = CT_B·n_n. The weak, unfinished A-side reset (see the note on the threshold following the reset current) lowered the P tail most at ss_cold, and CT_A had been raised to make up for it at tt.

Fix: with the 6 uA A-side reset the P tail starts where the plan expects, and CT_A = 9, CT_B = 14 units (2.24 pF and 3.49 pF) balance the tails. The drift is now about -10 mV at tt, 0 mV at ff_hot and -190 mV at ss_cold against VOUT = 0.78 V, and out stays at least 0.2 V from A and B at every corner. The replica carries the same drift, so out - outr is not moved by it.
