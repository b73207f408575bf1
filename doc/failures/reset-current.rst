A-side reset current above its design value
===========================================

The first cut's cta block testbench (schematic, tt) measured 10.1 uA into A during reset against the 8 uA design value, because its pfet mirror held its gate between resets and charge sharing pulled the held gate down when reset rose.

Fix: the reset sources are biased continuously from the bias diode and switched at their drains, so their gates are not held. The drain switching still kicks the gates through the overlap capacitance, which is treated in the note on mirror drain kicks.
