Reset headroom at ss_cold
=========================

The cta headroom testbench (bench/block/cta_headroom.sp, schematic, ss_cold) misses the plan's headroom budget: A sits 37 mV below VDD, B at 97 mV, and the A source and B sink keep 31 mV and 16 mV across them. The A current falls to 3.2 uA. At tt the B sink also runs with only 38 mV across it.

Cause: at 8 uA the level shifts of MP (with MPD) and MN (with MND) add up to about 1.55 V at ss_cold, against a 1.62 V supply. Lengthening MP and MN for gain raised A by a further 0.1 V. The degenerated B sink needs about 0.2 V, which B never offers.

This is not fixed. Decisions at ss_cold were still correct in the cta block testbench, but the start condition then depends on history. Candidates are wider MP and MN, a lower reset current with a longer reset, and an undegenerated B sink.
