Charge-transfer amplifier
=========================

The cta cell holds the main CTA, the replica CTA, their coupling and reference capacitors, their clamps and out switches, the switched reset currents and their local bias. It is an xschem leaf cell (xschem/cta.sch and xschem/cta.sym), netlisted by ``make`` into build/xschem/cta.spice, and is drawn by layout/cta.tcl.

Circuit
-------

Each CTA has a split gate. MP takes the sampled column from ``top`` through CS_P onto ``in_p``, and MN through CS_N onto ``in_n``. While the clamps are closed, ``in_p`` is held at VPRE_P and ``in_n`` at VPRE_N, so the two gates sit 0.77 V apart and A and B both reset inside the supply at ss_cold. MP's source is A (CT_A to vss), MN's source is B (CT_B to vss), and both drains meet at ``out``, which carries CO and is precharged to VOUT by a transmission gate. The REF step reaches ``in_p`` and ``in_n`` through CREF_P and CREF_N. Every gate node is on the top plate of its capacitors.

The gain is f·(CT_A + CT_B)/C_out, where C_out is CO plus the drain, switch, wiring and latch capacitance on ``out``. MP and MN are drawn at L = 1 um, where the kit's devices show gm/gds of 300 to 400 (pfet) and 127 to 145 (nfet) at 50 nA over the three corners, so the drain conductance stays small against C_out over the transfer window and no cascode is needed. Doubling CO from 43 fF to 86 fF lowered the gain as the capacitance ratio predicts:

==========  =================  =================  ============  ==========
Corner      Gain, CO = 43 fF   Gain, CO = 86 fF   f·ΣCT         C_out
==========  =================  =================  ============  ==========
tt          20.2               14.5               2.2 pC/V      110 fF
ss_cold     21.2               14.7               2.1 pC/V      97 fF
ff_hot      17.4               13.4               2.5 pC/V      145 fF
==========  =================  =================  ============  ==========

The gains come from the column testbench with the cta and latch from their schematics (``signoff sim --schematic``, out switches then 1 um and 2 um wide), and f·ΣCT and C_out from fitting 1/gain against CO. C_out holds the drain conductance and the Miller charge of MP and MN as an equivalent load. The drawn cell adds about 28 fF of wiring on ``out`` and more drain area, so CO is now 3 um square (about 20 fF), which gives the drawn cell a gain of 14.1 to 17.6 (design failure note "First cta layout", section "Fourth cta layout").

The replica is built and timed exactly as the main CTA, with its own clamps onto its own CS_P' and CS_N' (to vss) and CREF dummies to vss. It shares no node with the main CTA.

Reset
-----

During reset (slots 0 to 3) the clamps hold ``in_p`` and ``in_n`` and the out switch holds ``out`` at VOUT. A switched current flows into each A node and out of each B node (3.83 uA and 4.92 uA at the end of reset at tt on the schematic, running column), and the level shifters MPD and MND are connected to their clamp levels through switches that close with reset alone. A rises toward the level where MP and MPD carry the current, near VPRE_P + \|VGS,MP\|, and B falls toward VPRE_N - VGS,MN. MPD and MND are W = 1 um, L = 2 um. When reset ends, MP and MN start the first interrogation from the current that they carry, whatever their thresholds. An 8 um pfet on ``reset_b`` holds ``in_n`` to VPRE_N beside its clamp through the reset, because a change of jot moves ``in_n`` through CS_N and the clamp's resistance (4.7 kOhm at ss_cold), and the unfinished reset would keep that displacement in B. It opens two slots before the clamp, which takes up its charge (design failure note "Column settling after a change of jot", section "In_n clamp through the reset").

The reset does not finish. The column testbench reads, at the end of reset, each source's current from the step of the vdd current (A side) and of the vss current less the displacement current of CT_A and CT_B (B side) when reset ends, the level shifters' currents from the steps of the VPRE_P and VPRE_N sources less the gate displacement of MP and MN, and the shortfall of the current into each node against its source, CT·dV/dt over the source current (``reset_end_pct``, worst of main and replica). CT is read from the extracted cell, MIM and wiring. The currents, shares and shortfalls are means over the second pass of the testbench's pattern, where the column runs, and the headroom is the least over the first pass, which holds the return of the reset-source gates from vss. Column testbench, cta and latch drawn and extracted, ``signoff sim signoff/hatchreadout.toml column --corner CORNER``:

==========  ==========  ==========  =========  =========  ===========  ===========  ============  ============
Corner      A source    B sink      MPD share  MND share  A shortfall  B shortfall  A headroom    B headroom
==========  ==========  ==========  =========  =========  ===========  ===========  ============  ============
tt          3.88 uA     4.78 uA     4.6 %      2.7 %      14.4 %       26.6 %       0.55 V        0.30 V
ss_cold     3.42 uA     4.38 uA     5.0 %      2.1 %      21.8 %       29.7 %       0.29 V        0.27 V
ff_hot      4.40 uA     5.20 uA     4.4 %      3.2 %      8.3 %        23.4 %       0.82 V        0.34 V
==========  ==========  ==========  =========  =========  ===========  ===========  ============  ============

At tt MP therefore carries about 80 % of its source's current when reset ends, MPD 4.6 % and CT_A the rest. The A shortfall is lower on the drawn core than on the schematic (below), because the 86 fF of wiring on ``source_a``, held at vdd between resets, adds about 50 fC to A when the reset switch closes (section "Layout"). The drawn core of the earlier sources (A sources W = 48 um, L = 1 um, B sinks W = 16 um, L = 2 um) read A shortfalls of 36.7 %, 47.9 % and 25.1 % and B shortfalls of 32.7 %, 41.1 % and 25.1 %.

The same column testbench on the schematic, ``signoff sim signoff/hatchreadout.toml column --corner CORNER --schematic``, reads:

==========  ==========  ==========  =========  =========  ===========  ===========  ============  ============
Corner      A source    B sink      MPD share  MND share  A shortfall  B shortfall  A headroom    B headroom
==========  ==========  ==========  =========  =========  ===========  ===========  ============  ============
tt          3.83 uA     4.92 uA     4.3 %      2.5 %      19.8 %       23.6 %       0.55 V        0.30 V
ss_cold     3.46 uA     4.72 uA     4.7 %      2.2 %      24.2 %       25.4 %       0.29 V        0.27 V
ff_hot      4.27 uA     5.19 uA     4.2 %      3.0 %      14.6 %       21.0 %       0.82 V        0.34 V
==========  ==========  ==========  =========  =========  ===========  ===========  ============  ============

``reset_end_pct``, the worst of the four nodes, is 23.6 %, 25.4 % and 21.0 % at tt, ss_cold and ff_hot, now set by the B side. The A sources of L = 2 um (W = 92 um) read A shortfalls of 26.6 %, 31.9 % and 20.4 % on the same schematic, and the sources of L = 1 um 37.3 % at tt and 46.7 % at ss_cold. The reset still does not finish, because the charge that the power row leaves is about 0.4 pC a node against the 0.94 pC of the plan. In the same runs every conversion's column step lies within 0.035 mV (tt), 0.042 mV (ss_cold) and 0.014 mV (ff_hot) of its intended size, against the 0.1 mV that the testbench allows.

Hand model of the reset
~~~~~~~~~~~~~~~~~~~~~~~

MP runs in moderate inversion, so its current changes by one e-fold for every s of source voltage, and s is larger than n·UT. In reset the share u = I_MP/I_src of the source current that MP carries grows as du/dt = u(1 - u)/τ with τ = CT·s/I_src. After the reset MP's current decays as I_end·t0/(t + t0) with t0 = CT·s/I_end. Out integrates the tail from the float at slot 8 (t1 = 100 ns after the end of reset) to the strobe (t2 = 325 ns), and that charge moves with the current at the end of reset as

δQ = CT·s·t0·(1/(t1 + t0) - 1/(t2 + t0))·δI_end/I_end.

A reset that stops at a share x passes a change of its source current on to the end current with gain

δI_end/I_end = (1 + (1 - x)·T/τ - (1 - x)/(1 - u0))·δI_src/I_src,

where T = 100 ns is the reset and u0 the share at its start, the tail that the previous conversion left. A finished reset (x = 1) passes it on with gain 1. The source's own current spread is the kit's threshold sigma times its gm/I, which bench/block/reset_model.py reads from a DC sweep of the kit device at its drawn size, drain voltage and measured current. The threshold moves by δQ over the charge that 1 mV at the column moves onto out by the strobe, which the noise testbench reads from A and B between the transfer and the strobe (``signal_charge_fc_per_mv``). The same script takes s and t0 from the noise testbench's fit of the tails in slots 4 to 6 and the rest from the column testbench.

On the schematic at tt (``signoff sim signoff/hatchreadout.toml column --corner tt --schematic --out build/signoff/schematic-column`` and the same for ``noise``, then ``python3 bench/block/reset_model.py tt --schematic``) the model predicts the shares of the two reset sources within 26 % of bench/block/cta_shares.py on the schematic of the landed design, before the reset clamp of in_n, which moves neither:

===================================  =============  =============
Factor                               A source       B sink
===================================  =============  =============
source current                       4.29 uA        4.45 uA
gm/I of the source, kit DC sweep     17.0 /V        19.8 /V
current spread per kit sigma         1.44 %         1.18 %
s (tail fit)                         56.5 mV        32.7 mV
t0                                   47.2 ns        34.4 ns
share reached at the end, x          0.627          0.691
T/τ                                  3.39           3.92
gain onto the end current            1.87           1.88
threshold per unit of δI_end/I_end   15.9 mV        11.8 mV
predicted share                      425 uV         262 uV
shares script                        342 uV         208 uV
===================================  =============  =============

A copy of the schematic noise testbench run with 2.535 mV (three kit sigmas) in series with the gate of xsource_a, either sign, on the same landed design, checks the two factors apart. The end current moves by 2.35 % per sigma (t0 from 44.4 ns to 50.7 ns) against 2.67 % from the model, and the threshold by 14.6 mV per unit of δI_end/I_end against 15.9 mV, which moves it by 2.05 mV over the six sigmas, the 342 uV of the shares script. On the drawn core the same model gives 477 uV and 313 uV (``python3 bench/block/reset_model.py tt`` after the default column and noise runs at tt), against 355 uV and 231 uV from the shares on the extracted core (section "Mismatch"), 34 % and 36 % high. There the level shifters keep drawing current from A and B after the reset (section "Mismatch"), which the model leaves out.

With the revised sources the script reads their sizes from the cta's netlist. On the schematic at tt (``signoff sim signoff/hatchreadout.toml column --corner tt --schematic --out build/signoff/schematic-column``, the same for ``noise``, then ``python3 bench/block/reset_model.py tt --schematic``) it gave, on the core before the reset-source gates were parked, for the present sources and for the A sources of L = 2 um before them:

===================================  =============  =============  ===============
Factor                               A source       B sink         A source,
                                                                   L = 2 um
===================================  =============  =============  ===============
source current                       3.75 uA        4.80 uA        3.94 uA
gm/I of the source, kit DC sweep     17.1 /V        11.5 /V        17.2 /V
current spread per kit sigma         0.385 %        0.389 %        0.74 %
s (tail fit)                         56.8 mV        33.0 mV        56.7 mV
t0                                   45.3 ns        31.3 ns        46.1 ns
share reached at the end, x          0.796          0.753          0.734
gain onto the end current            1.38           1.77           1.54
signal charge, noise testbench       2.07 fC/mV     2.07 fC/mV     1.16 fC/mV
threshold per unit of δI_end/I_end   11.6 mV        8.4 mV         20.8 mV
predicted share                      62 uV          58 uV          238 uV
shares script                        74 uV          48 uV          159 uV
===================================  =============  =============  ===============

The factors that the model takes from the sources and the reset follow the measured shares. From the L = 2 um sources to the present ones the spread per sigma falls by 0.52 and the gain onto the end current by 0.90, while the tail's charge per unit of end-current change stays within 0.3 %, which predicts 0.47 of the A share, 74 uV against 74 uV measured. The absolute figure depends on the signal charge that the noise testbench reads from A and B, and that charge is not a property of the signal path alone. The same noise testbench gives 1.17 fC per mV with the L = 2 um sources and 2.07 fC with the present ones (a copy of the run with the A sources, comp_bias and the restore pfets set back), at a gain of 24.7 in both. The shares of both designs fit the model with one fixed charge per side, 1.73 fC on the A side and 2.5 fC on the B side. The 50 % by which the model read high on the A side of the L = 2 um sources was therefore the low charge read in that run. Why the charge read from A and B moves with the A sources, and why the two sides need different charges, was not traced. With the gates parked, the noise testbench's four conversions come while the gates return from vss, and the same schematic run reads 1.69 fC per mV at tt, which puts the model's shares at 73 uV (A) and 64 uV (B) on source currents of 3.83 and 4.92 uA; the shares script was not run on this core.

The charge that 1 mV at the column moves onto out is 1.54 fC at tt on the schematic and 1.57 fC on the drawn core, about half of f·ΣCT (3.1 fC), because the gate nodes float on CS after slot 6 and follow their sources through the gate capacitance. In a conversion with no column step ``in_p`` falls by 5.3 mV and ``in_n`` rises by 4.1 mV between the transfer and the strobe, while A falls by 48 mV and B rises by 30 mV, and 1 mV at ``top`` moves ``in_p`` by 0.82 mV and ``in_n`` by 0.65 mV, of which A follows 0.28 mV and B 0.26 mV by the strobe (the same copy of the noise run with ``in_p``, ``in_n`` and ``top`` saved, on the core before the reset clamp of in_n). The noise testbench refers the CTA-node noise through f·ΣCT. The channel noise of MP and MN acts at A and B, where the gate coupling holds it back as it holds back the signal, so the error is smaller than that factor. bench/block/cta_node_noise.py puts a seeded current source with the shot noise 2qI of each channel's own current across MP and MN of main and replica (the estimate's own assumption) and reads the spread of out - outr at the strobe over 54 conversions against a noiseless run of the same pattern. On the schematic of the core before the reset clamp of in_n it gave 79 uV at tt (90 % interval 69 to 95 uV) and 86 uV at ff_hot (74 to 102 uV), against the estimate's 65 uV and 75 uV from the noise testbench with ``--schematic`` on the same core. With the corner's passives, on the present core (A sources at W = 170 um, L = 4 um, reset-source gates parked in power-down), four seeds at ff_hot gave 127.5, 115.3, 109.8 and 100.2 uV, or 113.6 uV over the 216 conversions, and two seeds at tt 112.0 and 101.5 uV, or 106.4 uV over 108 (``python3 bench/block/cta_node_noise.py CORNER --seed N``), against the estimate's 75.2 and 65.4 uV from ``signoff sim signoff/hatchreadout.toml noise --corner CORNER --schematic`` on the same core. The seeds' sources fall on other draws once the netlist changes: before the gates were parked the same seeds gave 121 uV at ff_hot and 108 uV at tt, and the A sources at W = 92 um, L = 2 um 113 and 98 uV. The transient term is 1.5 (ff_hot) to 1.6 (tt) times the estimate's, and with it the schematic's noise would be about 0.142 mV at ff_hot and 0.129 mV at tt against the 0.12 mV limit. The script puts 2qI on each channel, the weak-inversion value, and MP and MN in moderate inversion would carry up to about 20 % less. By hand, the shot noise that MP and MN integrate from the float to the strobe leaves about 0.1 fC on each node, 0.2 fC on out - outr over the four nodes, or 0.13 mV over 1.54 fC per mV. The noise row is therefore missed, while the noise testbench's estimate, which refers the term through f·ΣCT, reads low. The finding is design review J1, and signoff/pending lists it.

The A sources are pfets of W = 170 um, L = 4 um (sixteen fingers), copies of the pfet diode (W = 4 um, L = 1 um) that takes the sink's 0.5 uA bias copy. Their W/L is that of 10.6 diodes, at 14 times the area of the earlier W = 48 um, L = 1 um sources, so the kit's threshold spread per source falls from 0.85 mV to 0.22 mV, while gm/I stays near 17 /V. The diode stays in moderate inversion, because a diode in strong inversion would leave ``bias`` below the 0.5 V that the sink's copy needs at ss_cold. The B sinks are nfets of W = 12 um, L = 8 um (twelve fingers), twelve copies of an nfet diode of W = 1 um, L = 8 um, which a pfet copy (W = 1.6 um) feeds with 0.2 uA. They run in strong inversion at about 3 uA per square, where gm/I is about 12 /V against 20 /V before, and their threshold spread falls from 0.60 mV to 0.34 mV. The sources stay biased and are switched at their drains. A MIM capacitor from each gate node to the opposite edge of the switch signal takes back part of the kick that the jumping drains put on the gates (design failure note "Mirror drain kicks on the reset currents"), 3.7 um square on the A side and 4 um square on the B side. On the A side the drains pull ``bias_gate`` down by about 50 mV when the switches close, mostly by their channel charge, and comp_bias puts back 14 mV, so the A sources run their reset with the gate 36 mV (tt) and 31 mV (ss_cold) below its level between resets at the start of reset, and carry 1.7 to 1.9 times the current that their static gate would give. The figures of this section were taken with that kick. When reset ends, a pfet of W = 1 um, L = 0.25 um on ``reset`` (restore_a, one for each source) pulls the source's drain back to vdd within about 5 ns at tt. Without it the L = 4 um source refills its own drain and channel over about 50 ns, which holds ``bias_gate`` and ``bias`` low past the precharge release, and the sink's bias copy moved the column's step by up to 0.11 mV at ss_cold (design failure note "Reset revision against power and wake-up", section "A sources at L = 4 um").

An nfet switch (W = 1 um, L = 0.15 um) between each diode and the gates it feeds, ``hold_bias`` and ``hold_vbn`` on the inverted ``power_down``, opens in power-down. The diode node floats in power-down, so the sink's copy does not carry a slow return of ``bias`` into the column (design failure note "Reset revision against power and wake-up"). Two nfets of the same size on ``power_down``, ``park_bias`` and ``park_vbn``, hold the gate nodes at vss in power-down, so that every release, after a power-up, a long idle or a short power-down, starts from the same level. Floating, the 7 pF or so on ``bias_gate`` followed a supply ramp to near vdd, and the column decided wrongly for about 10 us after a power-up (design failure note "Reset-source gates after a power-up").

In power-down the clamps and out switches stay on and A and B are parked at VOUT, so MP and MN see no drain-source voltage. The bias diodes float, and the source and sink gates are parked at vss. At the release ``bias`` shares its charge with the parked gates, and the gates return with the diode's time constant, C/gm of about 0.85 us at tt (6.9 pF on ``bias_gate`` over the diode's 8.2 uS), 0.72 us read from ``bias_gate`` at the end of successive resets. At the first valid conversion ``bias_gate`` is still 15 mV low and ``vbn_gate`` 49 mV high at tt, so the first conversions run strong sources, and every decision is right (same note). After power-down the sequencer holds reset, clamp and precharge for 28 slots before the init conversion.

Slot table
----------

The transfer is two slots earlier than in the first cut, so a larger fraction of the step reaches ``out`` by the strobe, and the clamps close again at slot 18, so that CS follows the next jot's selection with its far plates held.

The reset stays in slots 0 to 3. A reset in slots 18 to 1 lowered the reset sources' shares to 0.72 of their values on the schematic, but it cost gain, noise at ff_hot and the jot change at ss_cold (design failure note "Reset revision against power and wake-up", section "Reset after the strobe").

======  =====  =====  =========  =====  ========  ======
Slots   reset  clamp  precharge  track  transfer  strobe
======  =====  =====  =========  =====  ========  ======
0-3     1      1      1          1      0         0
4-5     0      1      1          1      0         0
6-7     0      0      1          1      0         0
8       0      0      0          1      0         0
9-16    0      0      0          1      1         0
17      0      0      0          1      1         1
18-19   0      1      0          1      0         1
======  =====  =====  =========  =====  ========  ======

The tail fit of the noise testbench gives f of 0.55 for MP and 0.56 for MN at ff_hot.

Ports
-----

=============  =========  ==============  ===========================================
Port           Direction  Level           Description
=============  =========  ==============  ===========================================
top            inout      0.8 to 1.5 V    Sampled column, from the track gate
ref            input      step of 21 mV   Reference step at the transfer
out, outr      output     0.7 to 0.9 V    Main and replica outputs, to the latch
vpre_p         input      0.20 V          Clamp level of MP's gate, bench source
vpre_n         input      0.97 V          Clamp level of MN's gate, bench source
vout           input      0.78 V          Precharge level of out and outr, bench source
bias           input      0.5 uA          Current copy from the sink
reset, clamp,  input      logic           Phases from the sequencer
precharge
power_down     input      logic           High: sources off, A and B parked at VOUT
vdd, vss       supply     1.62 to 1.98 V
=============  =========  ==============  ===========================================

The three levels come from the bench through 100 ohm source impedances and are fixed over corners.

Operating point
---------------

Column testbench (``signoff sim signoff/hatchreadout.toml column`` at each corner, the cta and the latch drawn and extracted), with the highest A and the lowest B at the end of reset, the gain and the threshold over the first pass of its pattern, and the power over the second:

==========  ==========  ==========  ============  ============  =======
Corner      A, reset    B, reset    Gain          Threshold     Power
==========  ==========  ==========  ============  ============  =======
tt          1.253 V     0.303 V     19.7          0.509 mV      20.0 uW
ss_cold     1.332 V     0.268 V     21.4          0.561 mV      17.1 uW
ff_hot      1.161 V     0.339 V     16.3          0.410 mV      23.2 uW
==========  ==========  ==========  ============  ============  =======

The threshold here is the column fall where out - outr crosses zero over the first 16 conversions. The threshold testbench's own search reads 0.490, 0.550 and 0.372 mV. The two jots' thresholds differ by 0.003, 0.023 and 0.032 mV. At ss_cold the A source and its switch keep 0.29 V and the B sink and its switch 0.27 V at the end of reset. The highest A and the lowest B come in the first conversions, while the reset-source gates return from vss. Power is specified at tt alone.

Mismatch
--------

bench/block/cta_shares.py shifts every MOSFET of the cta and the latch by plus and minus three kit sigmas (a source in series with its gate) and every MIM capacitor by three sigmas of its capacitance, runs an init conversion and four conversions, and reads the threshold from out - outr 2 ns before the strobe. The share of a device is the threshold change over six. The script loads the kit's models with the corner's resistor and capacitor corner, as signoff does, and its ``--drawn`` option simulates the cta and the latch from their extractions (``signoff extract signoff/cta.toml cta`` and ``signoff extract signoff/latch.toml latch``). There every finger and every capacitor unit is its own instance with its own kit sigma, as in the kit's Monte Carlo of the drawn cells. The script labels each one by its nets and the schematic device that it belongs to, and sums the fingers and units of each schematic device in quadrature. The latch's own offset does not show in out - outr, so it is taken from bench/block/latch_offset.py on the extracted latch (``--netlist build/extracted/latch.spice``, 30 samples) and divided by the mean gain of the threshold testbench's samples.

Share of each device in uV at the column per kit sigma, with the cta and the latch extracted and the corner's passives, for main's devices (``python3 bench/block/cta_shares.py CORNER --drawn --only 'xsource_a$|xsink_b$|xmpd$|xmnd$| xmp$| xmn$|xclamp_np$'``). Each replica device is counted with main's figure in the sums. The last column is the drawn core of the earlier reset sources (A W = 48 um, L = 1 um, B W = 16 um, L = 2 um) at tt. The table was taken before the reset-source gates were parked in power-down. Parked, the netlist draws the threshold testbench's 30 samples anew, and they read 0.290 mV at tt and 0.309 mV at ss_cold, while 90 samples at ss_cold read 0.277 mV against 0.270 mV before (design failure note "Reset-source gates after a power-up", section "Threshold spread"). The shares were not run again.

===========================================  ===========  ===========  ===========  ==============
Device                                       tt           ss_cold      Budget       Earlier, tt
===========================================  ===========  ===========  ===========  ==============
A-side reset source (xsource_a)              71           81           80           355
B-side reset sink (xsink_b)                  93           96           60           231
Level shifter MPD                            37           40                        227
Level shifter MND                            9            2                         110
MP                                           15           20                        74
MN                                           5            3                         31
In_n clamp pfet (xclamp_np)                  21           19                        22
Quadrature sum, main and replica             177          191                       701
Latch offset over the gain                   162          139          100          180
Total                                        240          236                           729
Threshold testbench, 30 samples              241          276                       867
===========================================  ===========  ===========  ===========  ==============

The latch's figure is its offset from 30 samples of the extracted latch with the column's inputs (3.17 mV at tt and 2.96 mV at ss_cold, section "Latch in the column") over the drawn column's gains of 19.5 and 21.3 (``signoff sim signoff/hatchreadout.toml column --corner CORNER``). The devices left out of the run carried 16 uV at tt and 30 uV at ss_cold on the earlier drawn core, which adds under 1 uV at tt and 2 uV at ss_cold to the totals. The threshold testbench's figures come from ``signoff sim signoff/hatchreadout.toml threshold --corner CORNER --samples 30 -j 3 --out build/signoff/threshold-CORNER``, which runs the row's 30 samples on the extracted cta and latch. The sum closes on the samples within 1 % at tt and lies 15 % below them at ss_cold, inside 25 % at both corners. Thirty samples estimate a sigma only within about 13 %. The row is met at both corners, with 0.059 and 0.024 mV of margin. The design target of 0.19 mV and the stretch row of 0.2 mV are not reached, and three budgets are missed on the drawn core (design failure note "Threshold mismatch above its limit", section "Budgets on the drawn core").

On the drawn core of the earlier reset sources the sum was 729 uV at tt and 794 uV at ss_cold against 867 and 1151 uV from its 30 samples. The rest of this section and the sections "Samples against the shares" and "Latch in the column" describe how that core was accounted for.

The core before the reset clamp of in_n, with its own draws (two devices fewer, so the kit's draws fell on other devices), read 699 and 741 uV for the cta and latch and 721 and 759 uV in all, against 586 and 755 uV from its 30 samples. Those draws lay 0.74 and 0.76 times below the population. A paired run with the same draws on the schematic shows that the clamps add no spread (design failure note "Column settling after a change of jot", section "In_n clamp through the reset").

Revised reset sources on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures of the revised sources (section "Reset") on the schematic, with the corner's passives, come from ``python3 bench/block/cta_shares.py tt --only 'xsource_a|xsink_b'`` and the same at ss_cold. Main and replica read the same within 0.3 %.

=================================  ===========  ===========  ================  =======================
Share per kit sigma, schematic     tt           ss_cold      L = 2 um, tt      Earlier sources, tt
=================================  ===========  ===========  ================  =======================
A-side reset source (xsource_a)    74 uV        82 uV        159 uV            345 uV
B-side reset sink (xsink_b)        48 uV        51 uV        43 uV             209 uV
Quadrature sum of the four         124 uV       136 uV       233 uV            569 uV
=================================  ===========  ===========  ================  =======================

The column "L = 2 um" holds the A sources of W = 92 um, L = 2 um that came before the present ones (B sinks as now), which read 177 uV and 45 uV at ss_cold. The threshold testbench's 30 samples on the schematic at tt (``signoff sim signoff/hatchreadout.toml threshold --corner tt --schematic --samples 30 -j 3 --out build/signoff/threshold-tt-sch``) gave a sigma of 0.309 mV against 0.3 mV with those sources, with a nominal threshold of 0.521 mV. With the present sources the same command gives 0.189 mV and a nominal threshold of 0.486 mV, and at ss_cold 0.179 mV and 0.601 mV (``--corner ss_cold``). Taking the four sources' quadrature sum from 233 uV to 124 uV out of 0.309 mV leaves about 0.24 mV, and the 30 samples read 21 % below that. The present core has two devices more, so the same seeds put the kit's draws on other devices, and 30 samples estimate a sigma only within about 13 %. The drawn cell adds the level shifters' shares of section "Level shifters in the drawn cell" and has read up to 40 % above the schematic on the reset sources.

Level shifters in the drawn cell
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematic MPD, MND and MP carry 33, 8 and 13 uV at ss_cold (``python3 bench/block/cta_shares.py ss_cold --only 'xmpd|xmnd|cta.xmp$|cta.xmn$'``), against 230, 88 and 76 uV on the extracted core. In the drawn cell ``level_p`` carries 28 fF of wiring and ``level_n`` 32 fF, where the schematic has only the junctions of MPD and the level switch. When the level switch opens at the end of reset, MPD keeps its full gate drive from A to VPRE_P and goes on charging ``level_p`` towards A through the whole interrogation. In the nominal run of the threshold testbench at ss_cold, ``level_p`` rises from 0.20 V at the end of reset to 0.47 V at the precharge release and 0.52 V at the transfer. At the precharge release it still climbs by 1.9 mV/ns, about 55 nA on 28 fF, drawn from A while out integrates (``python3 bench/block/cta_shares.py --replay build/signoff/threshold-ss_cold --only '^ss_cold$' --save xcolumn.xcta.level_p,xcolumn.xcta.a``). That current follows MPD's threshold and the level at which A ends the reset. A is set in reset by MP, with the same gate level as MPD, so a threshold shift of MP moves MPD's current as much as the same shift of MPD itself. MP's share should then be MPD's times the ratio of their kit sigmas, sqrt(2 um2 / 20 um2) = 0.32, which gives 73 uV against 76 uV measured. Together MPD, MND, MP and MN of main and replica add 0.37 mV in quadrature at both corners.

Passives at ss_cold
~~~~~~~~~~~~~~~~~~~

At ss_cold the kit's MIM capacitance is 11.5 % above nominal. CT_A and CT_B grow with it while the reset currents stay, so the time constant of the reset, CT·s/I, grows as much, and A and B end the reset further from settled. On the schematic the quadrature sum of the four reset sources rises from 504 uV at nominal passives to 617 uV with the capacitors high and the resistors nominal, and stays at 503 uV with the resistors high and the capacitors nominal (``python3 bench/block/cta_shares.py ss_cold --only 'xsource_a|xsink_b' --passives nom,high`` and ``--passives high,nom``). The B side, whose reset is the less settled because it has more CT per unit of current, gains the more: 228 uV against 159 uV for each sink, and 374 uV against 320 uV for each A-side source.

Samples against the shares
~~~~~~~~~~~~~~~~~~~~~~~~~~

The threshold testbench's own samples were run again with out and outr saved, and the kit's draw of every device in each sample was read back and projected through the slopes of the shares run. At ss_cold the commands are ``signoff sim signoff/hatchreadout.toml threshold --corner ss_cold --samples 30 -j 3 --out build/signoff/threshold-ss_cold``, then ``python3 bench/block/cta_shares.py --replay build/signoff/threshold-ss_cold > build/replay-ss_cold.txt`` and ``python3 bench/block/cta_shares.py ss_cold --drawn --project build/signoff/threshold-ss_cold --replay-table build/replay-ss_cold.txt``, and the same at tt. The replay reproduces every sample's threshold from the signoff run within 0.0001 mV.

=================================================  ==========  ==========
Figure, 30 samples, extracted cta and latch        tt          ss_cold
=================================================  ==========  ==========
Projected threshold change, sigma                  0.778 mV    0.871 mV
Crossing of out - outr, sigma                      0.827 mV    0.991 mV
Correlation, projection and crossing               0.996       0.993
Search threshold, sigma                            0.867 mV    1.151 mV
Correlation, projection and search                 0.980       0.978
Search threshold less crossing, sigma              0.185 mV    0.320 mV
Gain, samples' mean                                16.1        17.1
=================================================  ==========  ==========

The table is from the current core (``--replay build/signoff/threshold-CORNER`` and ``--project`` as above). On the core before the reset clamp of in_n, whose draws lay below the population, the same runs gave a projected sigma of 0.515 and 0.565 mV, a crossing of 0.547 and 0.693 mV, a search less crossing of 0.274 and 0.346 mV, and means of the projection, the crossing and the search 0.130, 0.123 and 0.122 mV above the nominal threshold at tt (0.145, 0.185 and 0.225 mV at ss_cold). The current draws' projected mean is 0.02 to 0.03 mV.

No sample's search ends at a bound (-1.26 to 2.97 mV at ss_cold and -0.92 to 2.46 mV at tt on the current core, inside -2.06 to 3.05 mV). The crossing follows the draws, so the cta's response is linear. Both corners use the same seeds, and so the same draws, which is why both corners lay below the population before the reset clamp and both lie above it now. The mean of the 30 samples above the nominal threshold on the earlier core was therefore the draw of those seeds and not a non-linear response. On the earlier core the search moved 1.21 times as far as the projection at ss_cold (1.06 at tt), and most of that comes from the gain. The shares testbench reads its crossing from a line through column falls of 0 and 1 mV, with a gain of 19.9 at ss_cold and 17.0 at tt, while the search closes in on a part of the transfer where the gain is 17.6 (16.3 at tt). A given change of out - outr therefore moves the search's threshold 1.13 times as far at ss_cold and 1.04 times at tt.

Latch in the column
~~~~~~~~~~~~~~~~~~~

On the core before the reset clamp of in_n, the threshold testbench's samples were also run with the kit's mismatch switched off inside one cell (``python3 bench/block/cta_shares.py --replay build/signoff/threshold-ss_cold --quiet latch``, and ``--quiet cta``). The kit still makes every draw, so the other cells keep theirs, which was checked on one sample by printing the delvto of devices in the cta, the sink and a jot follower with and without the latch quiet.

======================================================  ==========  ==========
Figure, 30 samples, extracted cta and latch             tt          ss_cold
======================================================  ==========  ==========
Search threshold, latch mismatch off, sigma             0.548 mV    0.711 mV
Search threshold, cta mismatch off, sigma               0.287 mV    0.342 mV
Crossing of out - outr, cta mismatch off, sigma         0.012 mV    0.089 mV
Latch offset script over the gain                       0.177 mV    0.162 mV
======================================================  ==========  ==========

With the cta quiet, out - outr's crossing spreads by only 0.089 mV at ss_cold and 0.012 mV at tt (sink, track gate and jot followers), so nearly all of the search's spread is the latch's decision in the column, about 1.6 times (tt) and twice (ss_cold) what the latch offset script gives. With the cta quiet, sample 26 at ss_cold decides only where out - outr reaches -23 mV, against 5.9 mV for the largest of the offset script's 30 samples. The latch's decision also depends on the cta's state. Sample 6 at ss_cold decides at about +14 mV of out - outr with both cells' mismatch on, where out and outr sit near 0.81 V at the strobe, and at -2 mV with the cta quiet, where they sit at 0.755 V. The offset script, though, reads 2.80, 2.85 and 2.88 mV at common levels of 0.80, 0.75 and 0.70 V at ss_cold (``--common``), so the common level of a latch that decides from rest does not explain it. The script bisects a latch that starts from rest for every decision with its inputs on fixed levels, where in the column the latch decides every 500 ns behind the cta, and which of these differences widens the spread has not been found.

The shares above use the offset script's figure. On the earlier core they closed on the samples at ss_cold because three effects cancelled: the seeds' draws gave 0.76 of the population's spread, the search moved 1.21 times as far as the shares, and the latch decided with about twice the script's spread. Over many seeds, the shares times the fitted slope with the latch's part in the column give about 0.79 mV at tt and 0.95 mV at ss_cold for that core, between its 30 samples (0.586 and 0.755 mV) and the current core's (0.867 and 1.151 mV), which use other draws of the same population.

The isolation gate of the latch is now 1.1 um (nfet) and 1 um (pfet) wide, so that it follows out and outr within a few ns at ss_cold (design failure note "Latch spread in the column"). The latch's cross-coupled pair and pair-drain precharge are four times their earlier area (M3 and M4 2/0.6 um, M5 and M6 2/0.3 um, M9 and M10 1.68/0.15 um). They load no input and take the latch's offset from 3.43 to 3.05 mV in quadrature (shares of the latch on its schematic at tt). Thirty samples of the extracted latch with the column's inputs give 3.17 mV at tt and 2.96 mV at ss_cold (``python3 bench/block/latch_offset.py --corner CORNER --netlist build/extracted/latch.spice --column build/signoff/column-CORNER/spec/column/CORNER/column.dat --steps 8``), or 0.161 and 0.138 mV at the column over the drawn core's gains of 19.7 and 21.4 (column testbench). The input pair and the boost capacitors hold 2.91 mV of the offset and set the input capacitance, so the latch's share can reach 0.1 mV only by cancelling its offset while out and outr sit at VOUT (design failure note "Latch spread in the column", where the cancellation is sketched).

Budgets
-------

**Drawn core.** With the cta and the latch drawn and extracted, the column testbench (``signoff sim signoff/hatchreadout.toml column --corner tt``) reads 19.99 uW at tt over the second pass of its pattern, where the column runs: the sink 10.73 uW, vdd 7.27 uW, the bias input 1.80 uW, vout 0.15 uW and vpre_p, vpre_n and ref 0.04 uW together. That is 1.34 uW above the schematic's 18.65 uW over the same conversions and leaves 0.007 uW of the 0.5 uW margin that the budget asks (design failure note "Threshold mismatch above its limit", section "Budgets on the drawn core"). The noise testbench (``signoff sim signoff/hatchreadout.toml noise --corner CORNER``) reads 0.098, 0.084 and 0.114 mV at tt, ss_cold and ff_hot, and the wake-up testbench at ss_cold (``signoff sim signoff/hatchreadout.toml wakeup --corner ss_cold``) 1.70 us. With mismatch (``--samples 2``, the fewest the testbench takes) sample 1 wakes in 1.70 us. Sample 2 decides the last 1 mV step before power-down as 0, so the testbench refuses to measure its wake-up. The threshold testbench's sample 2 at ss_cold, with the same seed, sits at 1.18 mV, so that column cannot resolve a 1 mV step at all. On the schematic both samples wake in 1.70 us. The figures below are from the schematic, but for the wake-up.

**Power at tt** (``signoff sim signoff/hatchreadout.toml column --corner tt --schematic``, in the one-pass testbench, before the gates were parked): 18.45 uW with the earlier latch and 18.57 uW with its larger cross-coupled pair and drain precharge (vdd 5.95 uW), of which, with the earlier latch, the sink carries 10.73 uW (6 uA from the jot supply), vdd 5.83 uW, the bias input 1.80 uW, vout 0.05 uW and vpre_p, vpre_n and ref 0.04 uW together. The A sources of L = 2 um read 18.34 uW in the same run, with 5.61 uW from vdd and 0.17 uW from vout, and the earlier sources of L = 1 um 18.25 uW. Of vdd, the static bias takes about 1.3 uW (0.74 uA between resets, of which 0.5 uA in the bias diode and 0.2 uA in its copy), the A sources' current at the end of reset 2.7 uW, and the first 10 ns of each reset, when the switches close on the sources, 350 fC a period (1.26 uW) against 222 fC with the L = 2 um sources. The row leaves the schematic 18.55 uW, 20 uW less the drawn core's 0.95 uW and 0.5 uW of margin. The B sinks draw their current from ``out``, which MP feeds from the A sources, so in reset vdd delivers 10.8 uA, the B sinks take about 9.6 uA and vout only 0.6 uA.

**Hand budget of the reset at tt.** The A-side share is the threshold per unit of end-current change, times the reset's gain, times the source's current spread (section "Hand model of the reset"). Its target on the schematic is about 57 uV, the 80 uV of the extracted core less the 40 % by which the drawn core has read above the schematic on these sources, about a sixth of the 345 uV of the earlier sources. The levers give:

======================================  ==========================  ===============  =====================================
Lever                                   A share, hand               Power at tt      Outcome
======================================  ==========================  ===============  =====================================
0.94 pC a node (9.4 uA for 100 ns)      0.45                        +3.7 uW          not taken, power
Strong inversion, 0.23 V of overdrive   0.45 (gm/I 17 to 7.6 /V)    +0.9 uW          dropped, own diode branch needed
3.8 times the area at the same W/L      0.51 (spread per sigma)     none             replaced, 0.46 measured
3.7 times that area again, L = 4 um     0.24 (spread per sigma)     +0.11 uW         kept, 0.21 measured
Reset in slots 18 to 1                  0.66 (per unit)             none             dropped, 0.72 measured
Strong-inversion B sinks at 3 x area    0.33 (spread per sigma)     none             kept, 0.21 measured
Bias copy from 0.5 uA to 0.2 uA         none                        -0.54 uW         kept
ibias from 1 uA to 0.5 uA               none                        -0.9 uW          not taken, noise
Static bias cut between resets          0.13 (charge and gain)      none             not built
======================================  ==========================  ===============  =====================================

The charge and strong inversion together would give about a fifth of the earlier A share and twice the area the rest, at about 22.8 uW on the schematic, and the 18.55 uW that the row leaves holds only area and the B sinks' overdrive. A strong-inversion diode on the bias port leaves the sink's bias copy without headroom at ss_cold, so strong inversion of the A sources needs a third static branch. Halving ibias with twice the reference resistor passes twice the reference branch's noise power into the sink current, which takes the noise at ff_hot from 0.114 mV to about 0.125 mV (hand estimate, not run). The sources at L = 4 um carry 74 uV at tt and 82 uV at ss_cold (section "Mismatch"), below the 83 uV that their area alone gives at tt, because their reset ends at a share of 0.80 against 0.73 (section "Hand model of the reset"). Their larger drains, held at vdd between resets, put 120 fC into each A node in the first 2 ns of the reset, against 48 fC at L = 2 um. Cutting the static bias between resets is the remaining lever. If its 1.26 uW went into the A sources, 1.47 times the reset current would take the shortfall at tt from 20 % to about 6 %, the gain onto the end current from 1.38 to about 1.20 and t0 from 45 ns to about 26 ns, which gives about 45 uV (hand estimate, not built). It needs hold switches that sample the source gates around each reset.

**Wake-up at ss_cold** (``signoff sim signoff/hatchreadout.toml wakeup --corner ss_cold``, drawn core): 1.70 us against 2 us. The bias diode floats to 0.83 V in power-down. When the hold switch closes, ``bias`` shares its charge with the parked gates and falls to 0.03 V, and its mean over 500 ns is within 3 mV of its running level 2.1 us after the release. The first valid decision comes at 1.70 us with ``bias`` and the source gates still about 12 mV low at the end of its reset.

**Noise at ff_hot** (``signoff sim signoff/hatchreadout.toml noise --corner ff_hot --schematic``): 0.114 mV, from the CTA nodes 75 uV, the clamps 67 uV, the sink 52 uV and the output 13 uV, against 0.12 mV. The testbench's four conversions come while the reset-source gates return from vss after the release. The CTA-node term reads about 1.5 times lower than the transient runs of section "Hand model of the reset" (design review J1).

Layout
------

The cell is drawn by layout/cta.tcl with the PDK's Magic device generators and built by ``make layout`` into build/layout/cta.gds. The main CTA is drawn once on the left, and the replica is the same drawing mirrored about a vertical axis, so every net of main and its replica twin sees the same wiring and the same neighbours. The reset sources of both stand on the axis between the halves, with their local bias beside the axis. The only difference that the schematic makes is in the bottom plates of main's coupling and reference capacitors, which go to ``top`` and ``ref``, while the replica's, drawn in the same places, go to vss. Every gate node (``in_p``, ``in_n`` and their replicas) is on a top plate.

.. figure:: cta_layout.png
   :width: 600

   The drawn cell, main left and replica right, the A block on the axis under the coupling row and the B block at the foot. Plotted from build/layout/cta.gds (``make layout``) by ``python3 layout/plot.py build/layout/cta.gds doc/cta_layout.png 900``.

Every transistor sits in its own guard ring, tied to vss for the nfets and to the body net for the pfets, so the three pfets on vpre_n (the in_n clamp pfet, the reset clamp of in_n and the level switch) each have their own n-well on vpre_n. The script takes every size from its size table (W, L and fingers of the whole device, as in the schematic), so a change there redraws the device and what is placed after it.

CT_A and CT_B of each half form one array of 0.25 pF units with a common vss bottom plate and a ring of dummy units with both plates on vss. Every row holds units of one tail only, in the order CT_B, CT_A, CT_B, CT_A, CT_B from the bottom, and the fourth CT_B row and the second CT_A row leave their centre unit as a dummy. The metal5 track of a row therefore passes over its own units alone. A metal4 line on vss lies in the gap between every two rows and screens ``a`` from ``b``. The reference capacitors stand at the left end of the coupling row, followed by CS_P, CS_N, CS_N and CS_P. The nets leave the array on metal5 and the transistor rows on metal2, and meet on metal4 trunks at the outer edge of each half, where ``vdd`` lies between the trunks of ``a`` and ``b``. In every transistor channel the buses of ``in_p`` and ``in_n`` come last, each after a vss shield track, because a switching bus beside a gate of main kicks the column through CS.

Out and the levels
~~~~~~~~~~~~~~~~~~

MP and MN are each drawn as one device of two fingers that share the drain, as in the schematic, and they stand first in their rows with their drains in line. The out switches stand next to them. In the nfet row a metal2 bar over the contacts joins MN's drain to pre_n's, and in the pfet row another joins MP's drain to pre_p's near the foot of the row. A metal4 strap 0.3 um wide runs straight up from the top of MN's drain to the foot of MP's, and CO stands beside it between the rows on a short metal4 bridge. The out port is labelled on the strap. ``out`` has no bus in any channel.

Each level shifter stands in the pfet row beside its level switches, the nfets among them in their own guard rings: MPD next to level_switch_p, and MND between level_switch_np and level_switch_nn. A metal2 bar over the contacts joins the drains, so ``level_p`` and ``level_n`` carry no bus either. When a level switch opens at the end of reset, MPD and MND then charge only their own junctions and about 1 to 2 fF of wiring.

Reset sources
~~~~~~~~~~~~~

The A-side sources of main and replica form one block of pfet units on the axis, standing on the pfet gate channel, and the B-side sinks one block of nfet units hung under the nfet gate channel. A twin of nf fingers is drawn as nf units of W/nf. Every row of a block holds a dummy, units of main (M) and of the replica (R) alternating, and another dummy. The script gives each block as few rows as fit between the transistor rows of the two halves, with nf a multiple of the row count. The A block is therefore four rows of 10 units (four units of each twin in a row, units of 10.625 um by 4 um), and the B block three rows of 10 units (four units of each twin in a row, 1 um by 8 um). The replica's units are main's turned by 180 degrees about the centre of the block, so the block maps onto itself with main and replica exchanged, and every row holds the same part of each twin. The dummies have every terminal on the block's supply.

In every row main's drains meet on a metal2 bus above the units and the replica's on one below. Next come a supply bus and a gate bus on each side, and one more supply bus over the top, so that every gate bus has a supply bus beyond it. The B block has a further supply bus under its bottom row to answer the one over its top row. The gate buses meet on a metal3 line on the axis, and the supply buses on metal3 ties at both ends of the block, which reach the channel's supply bus. Main's drain buses are joined on a metal3 line 2 um beyond the left end of the block, and the replica's on the same line turned to the right end. The reset switch and the restore pfet (restore_a, W = 1 um, L = 0.25 um) stand last in their half's pfet row, with their ``source_a`` contacts side by side, and one metal2 link joins both contacts to that line. The restore pfet takes ``reset`` from the pfet gate channel, and its source and ring go to vdd. The replica's pair is the mirror image of main's. Main's line ends at the top of the A block and the replica's at its foot, where the vdd bus of the pfet gate channel passes under it, so the top supply bus of the A block runs on 1.5 um past both lines to give main's line the same neighbour. In the nfet gate channel only the vss bus reaches the axis, and every other bus ends before the B block, so the block lies under that vss bus alone. The sinks thus take no height from the pfet side, which stands where CO needs it, and the strap of ``out`` keeps its length.

The coupling row stands 8.5 um over the A block. At 5.5 um main's ``source_a`` took 0.015 fF from ``top`` and 0.004 fF from ``in_p``, which the replica's twin, facing vss plates, did not match (design failure note "First cta layout", section "Twin balance of the A sources at L = 4 um").

B sinks of 3 um units
~~~~~~~~~~~~~~~~~~~~~

A copy of the schematic with sink_b and sink_b_replica at nf = 4 (W = 12 um, L = 8 um, 3 um fingers), not part of the design, was drawn from the size table with ``sink_b`` at {12 8 4}. The script gave a B block of one row of 10 units of 3 um by 8 um, and ``signoff run signoff/cta.toml --only drc,lvs`` passed against the copy's netlist. It was drawn with the script before the twin fix of the A block (66,026 um2 at nf = 12) and came to 62,033 um2, 16.0 um shorter. ``sink_b`` carried 18.7 fF of wiring against 46.1 fF, and the twins differed by 0.018 fF. ``python3 bench/block/cta_shares.py tt --drawn --only 'xsink_b'`` on that extraction gives:

=====================================  =================  =================
Figure, tt, extracted                  12 units of 1 um   4 units of 3 um
=====================================  =================  =================
3-sigma shift of one unit              4.33 mV            2.15 mV
Share of one unit                      26.74 uV           31.39 uV
Share of xsink_b                       92.6 uV            62.8 uV
Schematic's share (xsink_b, nf = 12)   43 uV              43 uV
=====================================  =================  =================

The 12-unit figures are from the committed drawing (``python3 bench/block/cta_shares.py tt --drawn --only 'xsource_a$|xsink_b$|xmpd$|xmnd$| xmp$| xmn$'``, gain 19.7), and the schematic's from the script without ``--drawn`` on the schematic of the earlier reset sizes, not run again. On that run xsource_a reads 71.0 uV, xmpd 36.9 uV, xmp 14.5 uV, xmnd 8.8 uV and xmn 5.0 uV. The shares at ss_cold were not run. The kit's sigma of a unit carries the narrow-width factor 0.965 + 0.245/W, which is 1.21 for W = 1 um and 1.05 for W = 3 um, so the sigma of the whole sink, the unit's over the square root of the unit count, falls by 1.16 from the narrow units to the wide ones. The sensitivity of the threshold to the whole sink, the unit's share over its shift times the unit count, falls from 74.1 to 58.3 uV per mV. Together they give 92.6 / 1.16 / 1.27 = 63 uV, as measured. The schematic device reads 42.5 uV per mV (43 uV over its 3-sigma shift of 1.01 mV), so the drawn sinks are still 1.37 times as sensitive as the schematic device with 3 um units, and that part was not traced. The committed size table keeps nf = 12, as the schematic does.

Local bias and shared devices
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The local bias stands in one row right of the axis, above the nfet gate channel. From the axis outwards it holds park_vbn, hold_vbn, bias_unit, park_bias, hold_bias, bias_diode, bias_copy and the power-down inverter (inv_power_down_p and inv_power_down_n), every device turned over. Their sources and drains drop to seven metal2 buses under the row, and their gates come down on metal3 to the same buses. vss is the bus of the nfet gate channel, and the row's vdd bus is joined to the vdd bus of the pfet gate channel on metal3 beyond the end of the row. ``power_down`` comes down on metal4 to the replica's nfet gate bus, which runs on to that place like the inverters' inputs on main's side, and main's bus carries the same column cut short. ``power_down`` is the bus nearest the row, so it stays clear of the replica's sink link. ``bias``, ``vbn_local`` and ``power_down_b`` stay on the row's buses, and the ``bias`` port is labelled on its bus. ``vbn_gate`` runs on its bus from hold_vbn to the axis, and on metal4 down the axis to the B block's gate line and up to xcomp_vbn. ``bias_gate`` goes up on a metal4 column beside hold_bias to the A block's lowest gate bus, where the column from xcomp_bias also lands. Both columns cross the switching buses of the pfet gate channel over a vss plate on metal3.

The inverters of reset, clamp and precharge stand left of the axis under the pfet gate channel, and the two compensation capacitors between them and the axis, xcomp_bias left of it and xcomp_vbn right of it. The nets that the inverters drive (``reset_b``, ``clamp_b`` and ``precharge_b``) have no trunk. Their metal2 buses run from the gates of each half straight to the axis, where the buses of main and replica meet. The inputs of the inverters come down on metal4 beside the B block to the ``reset``, ``clamp`` and ``precharge`` buses of main's nfet gate channel, which end there. The replica's buses carry the same columns, cut short, so that the links of the two B-side sinks cross alike, and the trunks of main and replica are joined across the foot of the cell on metal3 with the other port nets. The bottom plate of xcomp_bias takes ``reset`` from the inverters' local bus, and that of xcomp_vbn takes ``reset_b`` from its bus on a metal4 line led round the capacitor.

Figures
~~~~~~~

The twin capacitances are compared by layout/compare_twins.py on the extracted netlist (build/extracted/cta.spice, from ``signoff extract signoff/cta.toml cta``). It prints, for every main net and its replica, the total wiring capacitance and each coupling, with ``top`` and ``ref`` counted against vss. With ``--against`` and an earlier extraction it prints, for each net, every coupling then and now. The wiring figures below are from that script and from the same extracted netlist. Wiring counts every extracted capacitance of a net, not the devices' own.

=========================================  ======================
Figure (extracted)                         Value
=========================================  ======================
Width x height                             249.9 um x 267.2 um
Area                                       66,776 um2
Wiring on out, outr                        12.2 fF each
Wiring on level_p, level_n                 1.0 fF, 2.0 fF (replica the same)
Wiring on in_p, in_n                       53.6 fF, 72.1 fF (replica the same)
Wiring on top                              66.2 fF
Wiring on a, b                             199.6 fF, 275.5 fF (replica the same)
Wiring on source_a, sink_b                 85.7 fF, 46.1 fF
Wiring on reset_b, clamp_b, precharge_b    29.2 fF, 25.6 fF, 29.0 fF
Wiring on bias, vbn_local, power_down_b    6.5 fF, 10.0 fF, 8.9 fF
Wiring on bias_gate, vbn_gate              198.5 fF, 165.2 fF
Difference, main against replica           0.008 fF on source_a, 0.015 fF on sink_b, under 0.001 fF on every other twin net
Coupling out to outr                       none
Coupling in_p to in_n                      2.1 fF
Coupling out to a, b                       1.6 fF, 1.3 fF
Coupling a to b                            8.9 fF (replica the same)
Coupling in_n to reset, precharge          0.30 fF, 0.12 fF
Coupling of main to the replica            none on a, b, out, in_p, in_n; 2.37 fF on source_a, 2.21 fF on sink_b
Coupling bias_gate to reset                1.60 fF
Coupling vbn_gate to reset_b, reset        1.85 fF, 0.25 fF
Other switching nets to the bias nets      at most 0.06 fF
=========================================  ======================

The cell is as wide as the drawing at the earlier reset sizes and 52.0 um taller (53,770 um2 before), for the three added rows of the A block and the 3 um more over them. The wiring on ``out`` is that of the drawing before (12.2 fF). ``source_a`` carries 85.7 fF against 37.7 fF, of which 50.5 fF to vdd and 17.6 fF to ``bias_gate`` from the buses of four rows. ``bias_gate`` and ``vbn_gate`` carry the gate buses of their blocks beside supply buses, which gives 127 fF to vdd on ``bias_gate`` and 152 fF to vss on ``vbn_gate``, against gates of about 7 pF on ``bias_gate`` (1,360 um2 of A-source gate) and 1 pF on ``vbn_gate`` (192 um2). The couplings of ``bias_gate`` to reset and of ``vbn_gate`` to reset_b are the fringe of the two compensation capacitors, in parallel with their 27.4 fF and 32 fF. Each drain contact of main faces one of the replica across the gap between two units, 16 pairs in the A rows and 12 in the B rows, which gives the 2.37 fF and 2.21 fF between the twins' source nets. The ``sink_b`` twins take 0.04 fF and 0.18 fF from ``power_down``, whose column and bus run past the replica's sink link, and 0.011 fF and 0.047 fF from ``vpre_p``, balanced by vss to within 0.015 fF. The script prints that as 0.01 fF. The power-down current (``signoff sim signoff/cta.toml leakage``) was not run on this drawing.

Gain and level shifters
~~~~~~~~~~~~~~~~~~~~~~~

The column testbench on this drawing (``signoff sim signoff/hatchreadout.toml column --corner CORNER``, cta and latch drawn and extracted) and on the schematic (the same with ``--schematic``) gives:

=================================  ================  ================  ================
Figure                             tt                ss_cold           ff_hot
=================================  ================  ================  ================
Decisions, drawn                   100 %             100 %             100 %
Gain, drawn                        19.7              21.4              16.3
Gain, schematic                    24.5              26.4              21.4
Drawn against schematic            80 %              81 %              76 %
reset_end_pct A / B, drawn         14.4 / 26.6 %     21.8 / 29.7 %     8.3 / 23.4 %
reset_end_pct A / B, schematic     19.8 / 23.6 %     24.2 / 25.4 %     14.6 / 21.0 %
Jot change, drawn / schematic      0.003 / 0.002 mV  0.023 / 0.017 mV  0.032 / 0.030 mV
Power, drawn / schematic           19.99 / 18.65 uW  17.12 / 16.44 uW  23.21 / 21.26 uW
=================================  ================  ================  ================

The gain and the jot change come from the first pass of the testbench's pattern, and reset_end_pct and the power from the second, where the column runs. The reset_end_pct columns give the worse of main and replica for each tail. The jot change (jot_threshold_difference_mv) stays within its 0.04 mV at every corner, drawn and on the schematic.

The gain of the drawing is 80 % and 81 % of the schematic's at tt and ss_cold, as on the drawing before, because ``out`` carries the same wiring. With f·ΣCT from the table of section "Circuit", the drawing acts as 22 fF (tt) and 19 fF (ss_cold) more on ``out``, that is 12.2 fF of wiring, the drawn latch and the larger drains. At ff_hot it acts as 39 fF more (33 fF on the drawing before), so the gain is 76 % of the schematic's and outside the 20 % that the drawing may lose (design failure note "First cta layout", section "Gain at ff_hot at the final reset sizes"). The B shortfall is higher on the drawing because ``b`` carries 276 fF of wiring on top of CT_B (3.48 pF) and ``sink_b`` another 46 fF, 9.2 % in all. With the shortfall read as a settling exp(-t/τ) and τ grown by 9.2 %, the schematic's 23.6 %, 25.4 % and 21.0 % become 26.6 %, 28.5 % and 24.0 %, against the measured 26.6 %, 29.7 % and 23.4 %. The A shortfall is lower on the drawing. When reset starts, the switch puts the charge of ``source_a``, held at vdd by the restore pfet, onto ``a``, and the drawing adds 85.7 fF there, 50 fC at tt (0.58 V from vdd to ``a``), 27 fC at ss_cold and 73 fC at ff_hot. The A sources deliver 379 fC over the 100 ns of reset at tt, so ``a`` starts its reset 13 % of the way further. The A shortfall falls by 5.4, 2.4 and 6.3 points at tt, ss_cold and ff_hot, in the order of that charge and about 0.1 point per fC at every corner. A model of the step was not made. In the runs ``a`` ends reset 4.8 mV higher than on the schematic at tt (1.2331 V against 1.2283 V in conversion 5).

At tt the supplies of the column take, drawn against schematic, in runs made with the latch before its cross-coupled pair and drain precharge were enlarged (with the present latch and the gates parked in power-down the drawn column reads 19.99 uW over the running conversions, section "Budgets"):

======  ==============  ==============
Supply  Drawn           Schematic
======  ==============  ==============
vdd     7.06 uW         5.83 uW
vbias   1.80 uW         1.80 uW
sink    10.73 uW        10.73 uW
vout    0.16 uW         0.05 uW
vpre_p  0.013 uW        0.010 uW
vpre_n  0.030 uW        0.026 uW
ref     under 0.001 uW  under 0.001 uW
Total   19.79 uW        18.45 uW
======  ==============  ==============

Of the 1.23 uW more on vdd, the restore pfets recharge the 85.7 fF of wiring on each ``source_a`` from ``a`` to vdd once a conversion, 2 x 85.7 fF x 0.58 V x 1.8 V x 2 MHz = 0.36 uW. The inverters' outputs (83.8 fF of wiring on ``reset_b``, ``clamp_b`` and ``precharge_b``) take 83.8 fF x (1.8 V)^2 x 2 MHz = 0.54 uW, and the switching nets of the drawn latch about 0.25 uW. The remaining 0.08 uW was not traced. The vout supply takes 0.11 uW more on the drawing, which was not traced either. The power row of the column testbench (20 uW) is met at tt and missed at ff_hot, drawn and on the schematic.

Out before and after
~~~~~~~~~~~~~~~~~~~~

The drawing before the fifth layout carried 27.8 fF of wiring on ``out``. ``python3 layout/compare_twins.py --against OLD --nets out,level_p,level_n`` with OLD that drawing's extraction gives where the wiring went:

===========================  ========  ========  ==========================================================
Coupling of out, extracted   Before    Fifth     Cause of the change
===========================  ========  ========  ==========================================================
vss                          12.10 fF  3.94 fF   no out bus in either channel, and a metal4 strap of 27 um from MN's drain to MP's in place of a metal3 strap of 39 um between the buses
a                            4.45 fF   1.63 fF   one drain strip between MP's sources instead of two drains beside them, no out bus beside a
vout                         4.04 fF   1.37 fF   the out switches' drains joined by bars over the contacts, no bus beside vout
vdd                          1.75 fF   0.72 fF   no out bus in the pfet channel
b                            1.91 fF   1.26 fF   one drain strip in MN
in_p                         1.66 fF   1.67 fF   the strap crosses the gate buses on metal4
in_n                         1.19 fF   1.29 fF   as in_p
Total                        27.77 fF  12.25 fF
===========================  ========  ========  ==========================================================

MP and MN were drawn as two one-finger devices each, so each had twice the drain area of the schematic's two-finger device. Drawn with a shared drain, each now has the schematic's 2.9 um2 of drain diffusion, half of what it had. ``level_p`` went from 28.1 fF to 1.0 fF and ``level_n`` from 32.4 fF to 2.0 fF, of which 11.2 fF was their coupling to each other along their trunks and the rest their buses across the halves to the level switches in the other row.
