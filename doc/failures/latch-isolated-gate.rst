Isolated latch gates that follow the tail
=========================================

With the input pair's gates isolated at the strobe and nothing else on them, the latch made no decision at all within the strobe window for a 1 mV input at 0.75 V (latch decide testbench at tt, 4/1 um pair).

Cause: once isolated, each gate holds only its own charge. When the tail pulled the sources to ground, the gates followed them down through the gate-source capacitance, from 0.75 V to 0.51 V, and the pair was left at its threshold with a tail current too small to regenerate.

Fix: a boost capacitor from each gate to the delayed clock. Measured on a hand-written copy of the cell, the kit's smallest MIM capacitor (1 x 1 um, about 2.6 fF) restores the overdrive, and the 0.75 V decision then takes 2 ns. Its mismatch adds to the offset (2.7 mV with ideal capacitors against 3.9 mV with the kit's MIM at tt, 4/1 um pair), so the pair was lengthened to two 2/1.5 um halves a side, which gives 3.4 mV at tt, 3.0 mV at ss_cold and 3.9 mV at ff_hot (bench/block/latch_offset.py, 30 samples, seed 1).
