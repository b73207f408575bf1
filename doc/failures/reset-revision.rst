Reset revision against power and wake-up
========================================

The reset sources were redesigned so that their mismatch no longer leads the threshold spread (design document "Charge-transfer amplifier", section "Reset"). Before the revision the A-side sources carried 345 uV and the B-side sinks 209 uV each per kit sigma at tt, at 18.25 uW. Every figure below comes from the schematic, with ``signoff sim signoff/hatchreadout.toml BENCH --corner CORNER --schematic`` and ``python3 bench/block/cta_shares.py tt --only 'xsource_a|xsink_b'``, at tt unless a corner is named. The attempts below were dropped, and the design that was kept is described in the design document.

Reset after the strobe
----------------------

The reset was moved to slots 18 to 1, after the strobe at slot 17, with the precharge closing at slot 18 as well, so that out stays held while MP and MN carry the reset currents. The end of reset then comes 150 ns before the float and 375 ns before the strobe. With t0 of 47 ns (A side) and 34 ns (B side), the hand model gives 0.66 and 0.64 of the threshold per unit of end-current change, and the shares fell to 250 and 150 uV, 0.72 of their earlier values. The sequencer testbench and its reset test passed.

Three rows broke. The gain fell from 24.8 to 22.6 at tt, the noise at ff_hot rose to 0.125 mV against 0.12 mV (signal charge 1.17 fC per mV, f of MP 0.48), and the jot change at ss_cold rose from 0.031 mV to 0.062 mV against 0.04 mV.

Cause: the tail of MP and MN decays 50 ns longer before the transfer, so both carry less current through the transfer and less of the column's step reaches out. The jot change grows because the reset now starts at slot 18, where the next jot is selected, and ends 100 ns after it where it ended 150 ns after it, so A and B keep more of the column's settling.

Fix: the reset stays in slots 0 to 3.

Strong-inversion sources on the sink's bias port
------------------------------------------------

The A sources were drawn at W = 12 um, L = 5 um (twelve fingers) from a W = 1 um, L = 5 um diode on ``bias``, and the B sinks at W = 9 um, L = 8 um from a W = 1 um, L = 8 um unit, so that both run at about 2.5 uA and 4 uA per square with gm/I near 7.6 and 11 /V. The shares fell to 74 and 24 uV, but the column testbench refused its first conversion, whose column step read 0.166 mV at tt and 0.215 mV at ss_cold against 0 mV.

Cause: a kit DC sweep gives the strong-inversion diode 1.30 V at 0.5 uA at ss_cold, which leaves ``bias`` at 0.32 V (0.57 V at tt), below the 0.5 V that the sink's cascoded bias copy needs (design failure note "Sink bias copy out of saturation at ss_cold"). The reset kicks then reach the sink through its copy.

Fix: the A sources take their gate from the bias port's diode in moderate inversion, which keeps ``bias`` at 0.52 V at ss_cold.

A sources on their own diode
----------------------------

The A sources (W = 12 um, L = 5 um) were then given their own strong-inversion pfet diode (W = 1 um, L = 5 um), fed with 0.5 uA by an nfet copy of ``vbn_local``, so that ``bias`` kept only the moderate diode and its copy. With the 2.5 um compensation capacitors of the earlier design the reset edges moved the new gate node by 70 mV and ``vbn_local`` by 80 mV (a probe of the column testbench), the A current rose to 8.4 uA and the power to 22.5 uW (shares 71 and 25 uV). With capacitors of 4.5 um and 5 um the A sources delivered 5.49 uA and the B sinks 3.92 uA at the end of reset, the shares were 142 and 58 uV, the power 20.79 uW, and the first conversion's column step lay 0.104 mV off at tt against a tolerance of 0.1 mV.

Cause: the third static branch costs 0.9 uW from vdd, which the power row does not leave, and the long channels in strong inversion move more charge onto their gates when the drains jump than the overlap alone that the earlier capacitors were sized for.

Fix: dropped. The A sources gain their matching from area on the bias port's diode.

Four times the A-source area on the bias port
---------------------------------------------

The A sources were drawn at W = 96 um, L = 2 um (eight fingers), the W/L of the earlier sources at four times their area, with the B sinks in strong inversion on ``vbn_local``. The shares fell to 167 and 39 uV at 3.69 uA and 4.98 uA, but the wake-up testbench refused its first conversion at ss_cold, whose column step read 0.149 mV.

Cause: the source gates put about 2.2 pF on ``bias``. Through the 2 us of power-down in the wake-up testbench the floating diode charged ``bias`` from 0.52 V to 0.65 V, and after the release the sink's 0.5 uA took about 1 us to bring it back, while the sink's bias copy carried the movement into the column.

Fix: an nfet switch between each diode and its source or sink gates (``hold_bias`` and ``hold_vbn``) opens in power-down, so the gates keep their level and only the small diode nodes move. The wake-up then reads 1.70 us at ss_cold.

B side at L = 10 um and 16 um
-----------------------------

With the B sinks at W = 6 um, L = 10 um (six fingers) and the ``vbn_local`` diode at W = 1 um, L = 16 um, the column testbench ran, but every run of bench/block/cta_shares.py stopped at its operating point with every cta node at NaN. The same deck with the B sinks at L = 8 um ran. The cause was not found. Every nfet of the B side is drawn at L = 8 um.

What remains
------------

The kept design gives 0.46 of the A-side share (159 uV) and 0.21 of the B-side share (43 uV) at tt, and 177 uV and 45 uV at ss_cold, at 18.34 uW (design document "Charge-transfer amplifier", sections "Reset", "Mismatch" and "Budgets"). The A sources stay about three times above their target of 50 uV, the B sinks just above their 40 uV, and the power 0.04 uW above the 18.3 uW that the row leaves on the schematic. The hand budget in the design document shows that the A side reaches it only with about 0.94 pC a node and strong inversion together, which needs about 3 uW more than the power row leaves unless the static bias is cut between resets.

A sources at L = 4 um
---------------------

The A sources of main and replica were drawn at W = 184 um, L = 4 um (sixteen fingers), the W/L of the L = 2 um sources at four times their area, and comp_bias grew from 2.6 um to 3.7 um square with the source width. By hand the current spread per kit sigma halves (0.74 % to 0.37 %) at the same gm/I, which would bring each A share from 159 uV to about 80 uV at tt. The shares fell to 68.5 uV at tt and 76.4 uV at ss_cold, and the B sinks read 47.7 uV and 51.0 uV. Two rows broke. The column testbench at ss_cold refused conversion 1, whose column step read -0.892 mV against -1.0 mV (0.1 mV allowed), and the power at tt rose from 18.34 uW to 18.58 uW, above the 18.55 uW that the row leaves on the schematic (20 uW less the drawn core's 0.95 uW and 0.5 uW of margin).

Cause: a copy of the column testbench's deck at tt and ss_cold, run by ngspice with signoff's settings and with ``bias``, ``bias_gate`` and ``source_a`` saved, shows that the drains of the sources pull ``bias_gate`` down by about 50 mV when the switches close, against 14 mV that comp_bias puts back from the edge of ``reset``, so the gates sit 31 to 36 mV low through every reset (23 to 30 mV at L = 2 um). The kick is mostly channel charge, which grows with the area, and the gate capacitance grew with it. When reset ends, the L = 4 um source refills its own drain and channel from its few microamperes, so ``source_a`` needed about 50 ns to come within 10 mV of vdd, against about 15 ns at L = 2 um, and ``bias_gate`` and ``bias`` stayed low up to the precharge release. The sink's bias copy carried that into ``col`` (the fix below confirms it), which then rose by 0.10 to 0.11 mV between the release and the strobe in the conversions without a column step at ss_cold (0.05 mV with the L = 2 um sources), and the worst conversion missed its step by 0.113 mV (0.056 mV before). The extra power is drawn when the switches close on the larger sources, 350 fC a period from vdd in the first 10 ns of each reset against 222 fC before.

Fix: a pfet of W = 1 um, L = 0.25 um on ``reset`` (restore_a and restore_a_replica) pulls each source drain back to vdd when reset ends, so ``source_a`` is back within 35 mV of vdd 5 ns after the end of reset at tt, against 275 mV without it. In the copy of the deck with the two pfets added, it raised the power at tt to 18.76 uW (the sources' gates settle 1.7 mV lower between resets, so they carry 4 % more), so the sources were trimmed to W = 170 um at L = 4 um, the W/L of 10.6 bias diodes at 3.7 times the area of the L = 2 um sources. This design was kept. Every figure below is from the schematic, with ``signoff sim signoff/hatchreadout.toml BENCH --corner CORNER --schematic`` and ``python3 bench/block/cta_shares.py CORNER --only 'xsource_a|xsink_b'``.

======================================  ===========  ===========  ===========  ============
Figure                                  L = 2 um     L = 4 um,    Kept, tt     Kept,
                                        sources, tt  W = 184, tt               ss_cold
======================================  ===========  ===========  ===========  ============
A share per kit sigma (xsource_a)       159 uV       68.5 uV      74.0 uV      81.7 uV
B share per kit sigma (xsink_b)         43 uV        47.7 uV      47.6 uV      50.6 uV
A source at the end of reset            3.94 uA      3.90 uA      3.75 uA      3.40 uA
A shortfall at the end of reset         26.6 %       18.9 %       20.4 %       24.7 %
B shortfall at the end of reset         22.9 %       25.3 %       24.7 %       26.3 %
Worst column step error                 0.027 mV     0.041 mV     0.031 mV     0.075 mV
Power                                   18.34 uW     18.58 uW     18.45 uW     16.31 uW
======================================  ===========  ===========  ===========  ============

The kept design meets the rows that were run on the schematic: the column testbench decides 100 % at tt, ss_cold and ff_hot with every column step within 0.075 mV, the wake-up at ss_cold reads 1.70 us nominal and in two mismatch samples (``--samples 2``, because the testbench takes no single sample), and the noise at ff_hot 0.114 mV. The threshold testbench's 30 samples on the schematic at tt (``signoff sim signoff/hatchreadout.toml threshold --corner tt --schematic --samples 30 -j 3``) read 0.189 mV against 0.309 mV with the L = 2 um sources, and 0.179 mV at ss_cold.

The shares fell further than the area alone gives, and the hand model of the reset (design document, section "Hand model of the reset") accounts for the ratio. The kit's spread per source falls by sqrt(184 / 680) = 0.52, and the reset's gain onto the end current falls from 1.54 to 1.38 because the shortfall at tt falls from 26.6 % to 20.4 %, which leaves 0.47 of 159 uV, 74 uV, as measured (81.7 / 177 = 0.46 at ss_cold). The shortfall falls because the larger drain of the source, held at vdd between resets, puts more charge into A when the switch closes: A jumps by 54 mV in the first 2 ns at tt (120 fC on CT_A) against 22 mV (48 fC) at L = 2 um. The B sinks did not change, and their share rose 11 % with their own shortfall, by the gain onto the end current (1.70 to 1.77) and 3.5 % more tail charge per unit of end-current change, which gives 46 uV by hand against 47.6 uV.

The A share stays 17 uV above the 57 uV on the schematic that an 80 uV target on the extracted core leaves, since the drawn core has read up to 40 % above the schematic on these sources, and at ss_cold it is 1.7 uV above 80 uV even on the schematic. A smaller source current is no lever, because the reset's gain onto the end current grows as the shortfall does. Cutting the static bias between resets would afford more reset charge: the diode and its copy take 0.7 uA from vdd, 1.26 uW, and each 0.1 pC more per node and reset costs 0.72 uW for the A sources of main and replica. If those 1.26 uW went into the A sources, about 0.17 pC more a node (1.47 times the reset current) would take T/τ from 2.95 to 4.3, the shortfall at tt from 20 % to about 6 % and the gain from 1.38 to about 1.20, and t0 from 45 ns to about 26 ns, which cuts the tail's charge per unit of end-current change to 0.70. That gives about 45 uV at tt (hand estimate with the model's formulas, not built). The same cut needs hold switches that sample the source gates around each reset. Moving to strong inversion needs its own diode branch (section "A sources on their own diode").

On the drawn and extracted core the A sources carry 71 uV at tt and 81 uV at ss_cold, and the threshold testbench reads 0.241 and 0.276 mV (design document "Charge-transfer amplifier", section "Mismatch"). The drawing's 86 fF of wiring on each ``source_a`` ends the A reset further than on the schematic, but the drawn B sinks read twice the schematic's share (design failure note "Threshold mismatch above its limit", section "Budgets on the drawn core").
