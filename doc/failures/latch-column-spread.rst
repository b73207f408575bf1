Latch spread in the column
==========================

With the cta's mismatch switched off, the threshold testbench's samples on the core before the reset clamp of in_n spread by 0.342 mV at ss_cold and 0.287 mV at tt, where the latch offset script over the gain gave 0.167 and 0.177 mV (design document "Charge-transfer amplifier", section "Latch in the column"). One sample at ss_cold decided only at -23 mV of out - outr.

Cause
-----

At ss_cold the isolation gate hardly conducts at the level of out and outr. Its nfet MSN (0.42/0.15 um) has its gate at 1.62 V and its source near 0.75 V, so it sits in weak inversion, and its pfet MSP sees the body effect of the vdd well. The time constant with which pgate follows inp, from an AC analysis of the extracted cell with the strobe low, is given below.

===================  ==========  ==========  ==========
Input level          0.747 V     0.78 V      0.81 V
===================  ==========  ==========  ==========
ss_cold, both        9.6 ns      24 ns       59 ns
ss_cold, MSP alone   294 ns      152 ns      83 ns
tt, both             0.15 ns                 0.22 ns
===================  ==========  ==========  ==========

The kit's sigma of MSN's threshold is 55 mV at this size, and one sigma multiplies the time constant at 0.747 V by 3.6 (35 ns) or divides it by 3.2 (3.1 ns).

A sample of the threshold testbench at ss_cold, replayed with the latch's nodes saved (``python3 bench/block/cta_shares.py --replay build/signoff/threshold-ss_cold --quiet cta --only 'sample_(26|6|1)$|^ss_cold$' --save xcolumn.xlatch.pgate,xcolumn.xlatch.ngate,...``, extracted cta and latch), shows what the gate has to follow in every conversion:

- When the strobe falls, the pair's drains precharge to vdd and lift pgate and ngate through their gate-drain capacitance to 28 mV above out, from where they relax at the slow time constant of 0.8 V.
- After the precharge release out dips by 40 mV and then rises into the strobe at 0.13 mV/ns, and the gate follows 1.0 mV behind in the nominal run.

The latch then decides on the gates, not on out and outr, and each gate's lag follows its own MSN draw. At tt the time constant is below 0.25 ns and the gates follow out within 0.05 mV.

Hand calculation. The lag of a gate behind a ramp is S·τ, 0.13 mV/ns × 9.6 ns = 1.25 mV for the nominal switch, against 1.0 mV in the column run. With one MSN one sigma slow (35 ns) and the other one sigma fast (3.1 ns), the two gates lag by 4.5 and 0.4 mV, which moves the latch's threshold by 4 mV at its input, or 0.24 mV at the column with a gain of 17, while the latch's own offset sigma is 2.85 mV. A gate two sigma slow has not relaxed from the overshoot by the strobe, so the spread has a long tail. Written as a first-order model of each gate, with the time constant from the AC analysis (an e-fold per 35 mV of level and per 45 mV of MSN threshold), started 28 mV above out and driven by the column's own (out + outr)/2, the model predicts each sample's shift from the kit's draws of MSN and MSP in that sample. Over the offset script's 30 samples at ss_cold (seed 1, draws read back from the deck) it predicts a sigma of 3.6 mV against 2.5 mV measured as the difference between the script's column mode and its static inputs on the same draws, with a correlation of 0.93 sample by sample. The model reads high for the slowest samples, whose gates the pair's own coupling also moves.

The offset script had missed this because its inputs sat on fixed levels and every bisection step started from the operating point, where pgate equals inp whatever the switch. Its ``--column`` option now drives both inputs with (out + outr)/2 of a column testbench run (column.dat, its last whole conversion), on 96 fF each, through the sequencer's strobe timing, with one conversion of +20 mV decided ahead of the bisected one. The two modes on the same 30 draws of the drawn latch before the fix (``python3 bench/block/latch_offset.py --corner CORNER --netlist build/extracted/latch.spice``, and with ``--column build/signoff/column-CORNER/spec/column/CORNER/column.dat --steps 8``):

========  ==============  =============
Corner    Static inputs   Column inputs
========  ==============  =============
tt        2.90 mV         2.80 mV
ss_cold   2.85 mV         3.70 mV
========  ==============  =============

Fix
---

MSN is 1.1 um wide and MSP 1 um. The wider nfet loses most of the kit's narrow-channel threshold rise, and its sigma falls to 19 mV. On the schematic the time constant at ss_cold is then 0.78 ns at 0.747 V and 3.2 ns at 0.81 V, and a 60 mV slower MSN (three sigma) gives 2.7 and 12 ns, so every gate has relaxed long before the strobe. A 2 um nfet would halve these again, but its bottom gate contact would reach the clock track. The mismatch of the channel charge that MSN leaves on the gate when it opens scales with W·L·σ(Vth), 3.1 um2·mV against 3.5 um2·mV before, so the wider gate adds no offset. MSP opens first, and its charge returns through MSN.

The remaining gap to the specification's 0.1 mV is the latch's own offset (section "Offset against the load on out").

Offset against the load on out
------------------------------

1 mV at the column moves 1.54 fC onto out at tt, and out carries about 96 fF in all, of which the latch's input is 21.7 fF (drawn, at 0.55 V). A latch offset of σ at its input therefore reads σ·96 fF/1.54 fC at the column, and 0.1 mV allows 1.6 mV at tt (1.7 mV at ss_cold, gain 17.1). The latch's shares at tt, each device shifted by three kit sigmas either way with static inputs on the schematic, are listed below (bisection of the offset script's deck with one latch instance per shift).

======================================  ====================
Devices                                 Offset at the input
======================================  ====================
Input pair, four halves                 2.19 mV
Boost capacitors CBP and CBN            1.70 mV
Cross nfets M3 and M4                   1.71 mV
Isolation nfets MSN1 and MSN2           0.96 mV
Cross pfets M5 and M6                   0.80 mV
Isolation pfets                         0.12 mV
Quadrature sum                          3.49 mV
30 samples, static inputs               2.90 mV
======================================  ====================

The pair and the boost capacitors set most of the input capacitance, because the isolation gate conducts while out integrates. Scaled together by k, their offset falls as 1/sqrt(k) while the input capacitance rises as k·21.7 fF and the gain as 16.1·96/(74 + 21.7·k). Even with the cross-coupled devices and the isolation gates taken to zero, the best column figure of this cell is 0.12 mV at k = 3.4, where the gain has fallen to 10.4. A preamplifier ahead of the StrongARM removes the latch's own terms but not its input pair's. The pair alone, sized at its best against the load it puts on out, gives 0.095 mV at a gain near 12, and so leaves nothing for the rest of the preamplifier and the latch behind it. The cell therefore cannot reach 0.1 mV by sizing at a gain of 16 to 20. The step that remains is to cancel the offset in the precharge phase, when out and outr are both held at VOUT, or to trim it.

Late isolation without boost capacitors
---------------------------------------

Since the boost capacitors carry 1.70 mV of the offset, the isolation gate was made to open after the tail fires, so that out would hold the gates up while the pair forms its channels and no boost would be needed. On a copy of the schematic with MSN and MSP 1 um wide, CBP and CBN removed, MSN driven by an inverted copy of the clock and MSP by a second inversion of it, the offset script at tt (static inputs, 30 samples) left 22 samples outside its ±25 mV range, and the others lay between -23 and +18 mV.

Cause, not analysed further: while the gates are still joined to the inputs, the pair's channel charge and the first fall of its drains are drawn from the input nodes, so the decision follows the imbalance of that kick rather than the input. The idea was dropped.
