Reset headroom at ss_cold
=========================

The first cut's cta headroom testbench (schematic, ss_cold) missed the plan's headroom budget: A sat 37 mV below VDD, B at 97 mV, and the A source and B sink kept 31 mV and 16 mV across them. The column decided 81 % correctly at ss_cold.

Cause: with one gate node, A - B is |VGS| of MP plus VGS of MN at the reset current, about 1.55 V at ss_cold, against at most 1.32 V that 1.62 V allows with 0.1 V across each source and 50 mV of margin.

Fix: the gate is split. MP's gate in_p is clamped to VPRE_P = 0.20 V and MN's gate in_n to VPRE_N = 0.97 V, each through its own 0.5 pF from top, so A - B falls by 0.77 V. The B sink lost its degeneration. In the column testbench at ss_cold (schematic) A ends the reset at 1.301 V and B at 0.298 V, so the A source and its switch keep 0.32 V and the B sink and its switch 0.30 V, and the column decides 100 % correctly at every corner.
