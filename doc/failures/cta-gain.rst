CTA gain below plan
===================

The plan sized the charge-transfer gain as f·(CT_A + CT_B)/CO, about 40 at the strobe. With MP and MN at L = 0.15 um the cta block testbench (bench/block/cta_conversion.sp, schematic, tt) gave 8.8 mV at out per mV of column step, with 3.5 mV of decision margin against the 5 mV wanted.

Cause: the estimate left out the drain conductance of MP and MN. At the tail currents gds/Id is about 1.9 /V for the pfet and 1.65 /V for the nfet at L = 0.15 um, so every millivolt on out returns tail charge through both devices. This acts as roughly 0.2 pF on out against the 56 fF of CO.

Fix in the first cut: MP at L = 0.18 um and MN at L = 0.25 um, which gives 14.7 per mV at tt, 17.6 at ss_cold and 11.5 at ff_hot in the same testbench, with at least 5.5 mV of margin. This is enough for correct decisions, but a 4 mV latch offset still maps to about 0.27 mV at the column, which breaks the mismatch budget. Reaching 40 needs a cascode on out or much longer devices, both of which cost headroom at ss_cold. This stays open and is carried by the threshold_sigma row.
