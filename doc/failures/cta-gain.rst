CTA gain below plan
===================

The plan sized the charge-transfer gain as f·(CT_A + CT_B)/CO, about 40 at the strobe. With MP and MN at L = 0.15 um the cta block testbench (schematic, tt) gave 8.8 mV at out per mV of column step.

Cause: the estimate left out the drain conductance of MP and MN. At the tail currents gds/Id is about 1.9 /V for the pfet and 1.65 /V for the nfet at L = 0.15 um, so every millivolt on out returns tail charge through both devices. The first cut had no CO at all, so out was the midpoint of two devices in series and its gain was their drain-conductance limit: 13 at tt, 17.6 at ss_cold and 11.5 at ff_hot.

Fix: MP and MN are drawn at L = 1 um, where the kit's devices show gm/gds of 300 to 400 (pfet) and 127 to 145 (nfet) at 50 nA over the three corners, and out carries an explicit CO of cap_mim_m3_1 (43 fF) in the common-centroid array. Cascodes were considered and left out, because four stacked devices do not fit between A and B at ff_hot. The column testbench (schematic) then reads a gain of 22.5 at tt, 23.4 at ss_cold and 18.8 at ff_hot. The gain against CO is shown in the cta section of the design document.
