Out drifting with unbalanced tails
==================================

With CT_A = 11 and CT_B = 12 units (2.74 pF and 3.0 pF) and a 4 uA reset, out drifted over the transfer window by -30 mV at tt, +37 mV at ff_hot and -300 mV at ss_cold (column testbench without the jot offsets, schematic). At ss_cold the gain fell to 12.4 and the threshold to 0.11 mV, because out approached B and MN lost its saturation.

Cause: the tails balance only where CT_A·n_p = CT_B·n_n. The weak, unfinished A-side reset (see the note on the threshold following the reset current) lowered the P tail most at ss_cold, and CT_A had been raised to make up for it at tt.

Fix: with the 6 uA A-side reset the P tail starts where the plan expects, and CT_A = 9, CT_B = 14 units (2.24 pF and 3.49 pF) balance the tails. With the reset kicks compensated (see the note on mirror drain kicks) out drifts by +50 to +65 mV at tt and ff_hot and by -20 to 0 mV at ss_cold from VOUT = 0.78 V, and stays at least 0.25 V from A and B at every corner (column testbench, schematic). The replica carries the same drift, so out - outr is not moved by it.
