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
