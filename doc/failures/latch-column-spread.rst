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

Cross-coupled pair and drain precharge at four times the area
-------------------------------------------------------------

Only the input pair, the boost capacitors and the isolation gate hang on out while it integrates. The cross-coupled pair and the precharge devices of the pair drains load pdrain, ndrain, setb and resetb alone, so they can grow without lowering the gain. Each was given four times its area at its own W/L:

=========  ==================  ==================  ==========================
Devices    Before              Now                 Kit sigma of the threshold
=========  ==================  ==================  ==========================
M3, M4     nfet 1/0.3 um       nfet 2/0.6 um       10.8 mV, now 3.9 mV
M5, M6     pfet 1/0.15 um      pfet 2/0.3 um       13.0 mV, now 7.6 mV
M9, M10    pfet 0.42/0.15 um   pfet 1.68/0.15 um   21.2 mV, now 10.3 mV
=========  ==================  ==================  ==========================

The kit sigma is σ(Id)/gm over 200 instances of the device with mismatch on (tt, gate-source voltage 0.8 V for the nfets and -0.9 V for the pfets, drain-source voltage of the same sign and 0.9 V). Pelgrom's 3.356 mV·um/sqrt(W·L) alone would give 6.1 and 3.1 mV for the nfets. The kit raises the sigma of narrow and short devices, so the larger devices gain more than a factor of two.

The shares below come from the method of section "Offset against the load on out", repeated for both cells in one run: the offset script's static deck at tt on the schematic, with one latch instance per shift, each MOSFET shifted by plus and minus three kit sigmas through a source in series with its gate and each MIM by three sigmas of its width, mismatch off, bisection over ±20 mV in 12 steps. A share is the offset change over six, and pairs of devices are summed in quadrature. The precharge devices were not listed before.

======================================  ===========  ===========
Devices                                 Before       Now
======================================  ===========  ===========
Input pair, four halves                 2.21 mV      2.22 mV
Boost capacitors CBP and CBN            1.82 mV      1.88 mV
Cross nfets M3 and M4                   1.62 mV      0.55 mV
Isolation nfets MSN1 and MSN2           0.41 mV      0.42 mV
Cross pfets M5 and M6                   0.65 mV      0.50 mV
Isolation pfets                         0.11 mV      0.12 mV
Drain precharge M9 and M10              0.60 mV      0.30 mV
Setb and resetb precharge M7 and M8     0.11 mV      0.06 mV
Quadrature sum                          3.43 mV      3.05 mV
======================================  ===========  ===========

Hand calculation of the shares that moved:

- M3 turns on once pdrain has fallen by about one threshold from vdd, and it then acts as a common-gate stage on pdrain, so a threshold step of M3 competes with the drain difference that the pair has built by then. The offset per millivolt of M3's threshold was 0.107 before and 0.100 now, because W/L and the current are the same. The share therefore follows the kit sigma: 1.15 mV × 3.9/10.8 = 0.41 mV a device, 0.59 mV for the two, against 0.55 mV measured.
- M5 and M6 take part only once setb or resetb has fallen a pfet threshold, after further gain in the nfets, so their ratio is smaller, 0.035 before. The nfets now carry four times the capacitance at the same gm and regenerate more slowly, which leaves more of the decision to the pfets. Their ratio rose to 0.047, and 0.035 × 1.35 × 7.6 mV = 0.36 mV a device against 0.35 mV measured. With the nfets enlarged and the pfets kept at 1/0.15 the pfets' share rose from 0.65 to 1.15 mV (3.21 mV in all), and with the nfets at 4/0.3 and the pfets at 4/0.15 (the same L, four times W) it was 0.92 mV, because a wider pfet gains gm faster than it loses sigma.
- M9 leaves pdrain at a level set by when it stops conducting as the clock rises. The ratio is 0.020 before and after, so the share halves with the sigma: 0.42 mV × 10.3/21.2 = 0.20 mV a device, 0.29 mV for the two, against 0.30 mV measured. A 0.84/0.3 um device gave 0.15 mV but did not fit beside M5 at its new size.
- The quadrature sum falls by the removed squares: sqrt(3.43² - 1.62² + 0.55² - 0.65² + 0.50² - 0.60² + 0.30²) = 3.00 mV, against 3.05 mV measured with the unchanged rows read again.

The pair and the boost capacitors, untouched, now hold 2.91 mV of the 3.05 mV, and 2.94 mV with the isolation gate, so no further growth of the other devices can take the sum much lower.

Decision time, power and input capacitance
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The latch decide and power testbenches (``signoff sim signoff/latch.toml latch_decide latch_power --corner CORNER``, with ``--schematic`` for the schematic) make no wrong decision at tt or ss_cold. The slowest decision is the 1 mV input at the 0.55 V level, where the pair carries little current and the drains discharge slowly.

==========================================  =============  ===========  =========
Figure                                      Schematic,     Schematic,   Extracted
                                            before         now          now
==========================================  =============  ===========  =========
Slowest decision, tt                        22.8 ns        42.5 ns      49.1 ns
Slowest decision, ss_cold                   22.4 ns        38.3 ns      53.7 ns
Power, tt                                   0.31 uW        0.44 uW      0.67 uW
Input capacitance at 0.75 V, tt             17.95 fF       17.95 fF     24.07 fF
==========================================  =============  ===========  =========

The ss_cold schematic figure for the new sizes comes from the same deck run by hand. At the level of out (0.78 V) and ss_cold, in a deck of two conversions with the inputs behind 10 kOhm and the kit loaded as signoff loads it, the schematic decides 10 mV in 7.0 ns, 1 mV in 8.8 ns and 0.1 mV in 10.7 ns. The delay grows by 1.83 ns per decade of input, a regeneration time constant of 1.83 ns/ln 10 = 0.8 ns (0.18 ns before), so even 1 uV decides within about 15 ns of the 75 ns strobe. The column gives the latch about ±11 mV at tt (out_difference of the column testbench).

Hand calculation. The slowest decision is set by the integration, the time in which the pair's current discharges pdrain and then setb by about a threshold each. The new devices add about 7.6 fF of gate to setb from M4 (0.9 um² more at 8.4 fF/um²), 3.8 fF from M6 and about 1.5 fF of junction, which roughly doubles the 10.5 fF that setb carried (gates, junctions and 4.15 fF of wiring), and the delay at 0.55 V grew by 1.86 times. The same capacitance sets the added power. About 13 fF more on each of setb and resetb and about 1 fF more on each pair drain are charged from vdd once a conversion, the pair drains fully and setb and resetb one and a half times on average (the losing side falls only part way), so 2 × 1 fF + 1.5 × 13 fF ≈ 21 fF, and 21 fF × (1.8 V)² × 2 MHz = 0.14 uW against 0.127 uW measured.

The input capacitance does not change on the schematic, since no new device touches inp or inn while the strobe is low. In the extracted cell it is 23.97 fF before and 24.04 fF now at 0.79 V (the same flat Magic extraction of both drawings, AC probe of the decide testbench), 0.07 fF more from the pgate and ngate strips, which are 1 um longer because the rows above the quad moved up by 1 um to make room for M3 and M4. That lowers the gain by 0.07 %.

The first drawing at the new sizes moved only the device rows and left the clock track and the setb and resetb tracks where they were. Its built-in offset was 2.81 mV at tt (offset script, ``--nominal``, extracted), because the clock coupled 761 aF to setb and 648 aF to resetb. Equalizing the two capacitors in the extracted netlist took the offset to 0.90 mV, and cutting the clock net in a flat extraction showed that the clock track over the quad now coupled to the nearer setb track (244 aF more than to resetb), which the clock track in the gate row had balanced before the rows moved apart. With the clock, setb and resetb tracks moved up by the same 1 um, the clock couples 811 aF to setb and 827 aF to resetb, and the built-in offset is -0.42 mV (0.17 mV in the previous drawing).

Offset and the column share
^^^^^^^^^^^^^^^^^^^^^^^^^^^

The offset script, 30 samples with seed 1 (``python3 bench/block/latch_offset.py --corner CORNER``, with ``--netlist build/extracted/latch.spice`` for the extracted cell from ``signoff extract signoff/latch.toml latch``, and ``--column build/signoff/column-CORNER/spec/column/CORNER/column.dat --steps 8`` for the column inputs):

===========================================  ===========  ===========
Figure, 30 samples                           tt           ss_cold
===========================================  ===========  ===========
Schematic before, static inputs              3.28 mV
Schematic now, static inputs                 2.71 mV      2.48 mV
Extracted now, static inputs                 3.27 mV      3.01 mV
Extracted now, column inputs                 3.17 mV      2.96 mV
Extracted before the MSN fix ("Cause")       2.90 mV      2.85 mV
===========================================  ===========  ===========

On the schematic the two netlists list their devices in the same order and take the same draws, and the offset falls from 3.28 to 2.71 mV sample by sample (correlation 0.94). The part removed, sqrt(3.28² - 2.71²) = 1.85 mV, matches the shares, sqrt(3.43² - 3.05²) = 1.57 mV, within what 30 draws allow. An extracted netlist lists its devices in another order, so each drawing takes its own draws, and 30 samples give its sigma only within about 13 %. The previous drawing, extracted flat with Magic and run the same way here, gave 2.62 mV at tt, and the new extraction with its devices put into the schematic's order (which did not bring back the schematic's draws) gave 3.35 mV. The extracted figures therefore neither confirm nor deny the 11 % that the shares predict. With the column's inputs the extracted latch reads within 0.29 mV (tt) and 0.39 mV (ss_cold) of its static figure sample by sample, with correlations of 0.996 and 0.992, so the isolation gate follows out at both corners.

The column testbench with the new latch (schematic cta, extracted latch) decides every conversion at tt and ss_cold, with a gain of 22.6 at tt and 24.3 at ss_cold and out - outr of about ±11 mV at tt for the two jots. The drawn cta does not match its schematic on this revision, so the run used the project's models configuration with the cta's layout key removed (``signoff sim CONFIG column --corner CORNER --out build/signoff/column-CORNER``), and its gain is the schematic cta's. Over the drawn gain of 20.0 (tt) and 22.0 (ss_cold) the latch's share at the column is:

==========================================  ===========  ===========
Share at the column                         tt           ss_cold
==========================================  ===========  ===========
Schematic before, static inputs             0.164 mV     not run
Schematic now, static inputs                0.136 mV     0.113 mV
Extracted now, static inputs                0.164 mV     0.137 mV
Extracted now, column inputs                0.159 mV     0.135 mV
==========================================  ===========  ===========

The sizes are kept. On the schematic's paired draws they take 0.03 mV off the column share at the price of twice the slowest decision and 0.13 uW, and they leave the share above 0.1 mV at both corners. If the offset is cancelled as sketched below, the loop nulls these devices' share as well, and they can return to their earlier sizes for speed and power.

Offset cancellation in the precharge
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The share stays above 0.1 mV, and the pair and the boost capacitors, which hold most of it, cannot grow without lowering the gain. The remaining step is to null the latch's offset while out and outr are both held at VOUT, and it was not built. A sketch:

- A trim pair of two small nfets sits in parallel with the input pair, drains on pdrain and ndrain and sources on tail, with its gates on two nodes trimp and trimn, each held on a MIM capacitor CH of about 100 fF. Its gm is about a tenth of the pair's, so ±130 mV between trimp and trimn covers ±13 mV at the input, four sigmas.
- While the cta resets, out and outr sit at VOUT, and the isolation gate passes VOUT to both pgate and ngate. The sequencer gives the latch one more strobe in that window. The decision, held in the SR stage, steers a charge pump that moves trimp by +δ and trimn by -δ or the reverse, so the latch's threshold walks towards zero and then toggles about it.
- A step of 0.1 fC (5 nA for 20 ns) moves each node by 1 mV, 2 mV differential, which is 0.2 mV at the input. From 13 mV the loop settles in 65 conversions (33 us). The trim must therefore be kept through power-down, and 1 fA of leakage on 100 fF moves it by 10 uV a millisecond.

Hand estimate of the residue. The bang-bang loop leaves a dither of ±δ, about δ/sqrt(3) = 0.12 mV rms at the input, and the latch's own noise in the calibration decisions averages over the loop's many steps. What the loop cannot see is the part of the offset that differs between a decision from rest at VOUT and a decision in the column, where the inputs follow out up to about 40 mV above VOUT and the previous decision kicks them. On the same 30 draws of the extracted latch this difference (column mode less static inputs, sample by sample) has a sigma of 0.29 mV at tt and 0.39 mV at ss_cold (part of it the 0.195 mV resolution of the column mode), so the residue is about sqrt(0.12² + 0.29²) = 0.31 mV at the input at tt and 0.41 mV at ss_cold, or 0.016 and 0.019 mV at the column with gains of 20.0 and 22.0, against 0.159 and 0.135 mV today.

The cost is one more strobe in every conversion, which doubles the latch's switching power (about 0.4 uW more at tt on the schematic, 0.7 uW on the extracted cell), two capacitors of about 50 um² each, the pump and its bias, a trim pair that adds about 1 fF to each pair drain, and one more output of the sequencer. The calibration decision kicks out and outr while the reset switches hold them at VOUT, so its kick returns through VOUT rather than into the next transfer.
