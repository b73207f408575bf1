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

During reset (slots 0 to 3) the clamps hold ``in_p`` and ``in_n`` and the out switch holds ``out`` at VOUT. A switched current flows into each A node (6 uA designed) and out of each B node (4 uA designed), and the level shifters MPD and MND are connected to their clamp levels through switches that close with reset alone. A rises toward the level where MP and MPD carry the current, near VPRE_P + |VGS,MP|, and B falls toward VPRE_N - VGS,MN. MPD and MND are W = 1 um, L = 2 um. When reset ends, MP and MN start the first interrogation from the current that they carry, whatever their thresholds. An 8 um pfet on ``reset_b`` holds ``in_n`` to VPRE_N beside its clamp through the reset, because a change of jot moves ``in_n`` through CS_N and the clamp's resistance (4.7 kOhm at ss_cold), and the unfinished reset would keep that displacement in B. It opens two slots before the clamp, which takes up its charge (design failure note "Column settling after a change of jot", section "In_n clamp through the reset").

The reset does not finish. The column testbench reads, at the end of reset, each source's current from the step of the vdd current (A side) and of the vss current less the displacement current of CT_A and CT_B (B side) when reset ends, the level shifters' currents from the steps of the VPRE_P and VPRE_N sources less the gate displacement of MP and MN, and the shortfall of the current into each node against its source, CT·dV/dt over the source current (``reset_end_pct``, worst of main and replica). CT is read from the extracted cell, MIM and wiring. Column testbench, cta and latch drawn and extracted, ``signoff sim signoff/hatchreadout.toml column --corner CORNER``:

==========  ==========  ==========  =========  =========  ===========  ===========
Corner      A source    B sink      MPD share  MND share  A shortfall  B shortfall
==========  ==========  ==========  =========  =========  ===========  ===========
tt          4.33 uA     4.47 uA     3.7 %      2.3 %      36.7 %       32.7 %
ss_cold     3.79 uA     4.20 uA     3.7 %      1.7 %      47.9 %       41.1 %
ff_hot      4.84 uA     4.75 uA     3.8 %      3.0 %      25.1 %       25.1 %
==========  ==========  ==========  =========  =========  ===========  ===========

At tt MP therefore carries about 60 % of its source's current when reset ends, MPD 3.7 % and CT_A the rest. The A sources deliver 4.3 uA of their 6 uA, because the pfet copies of L = 1 um lose current at the 0.58 V that A leaves them.

Hand model of the reset
~~~~~~~~~~~~~~~~~~~~~~~

MP runs in moderate inversion, so its current changes by one e-fold for every s of source voltage, and s is larger than n·UT. In reset the share u = I_MP/I_src of the source current that MP carries grows as du/dt = u(1 - u)/τ with τ = CT·s/I_src. After the reset MP's current decays as I_end·t0/(t + t0) with t0 = CT·s/I_end. Out integrates the tail from the float at slot 8 (t1 = 100 ns after the end of reset) to the strobe (t2 = 325 ns), and that charge moves with the current at the end of reset as

δQ = CT·s·t0·(1/(t1 + t0) - 1/(t2 + t0))·δI_end/I_end.

A reset that stops at a share x passes a change of its source current on to the end current with gain

δI_end/I_end = (1 + (1 - x)·T/τ - (1 - x)/(1 - u0))·δI_src/I_src,

where T = 100 ns is the reset and u0 the share at its start, the tail that the previous conversion left. A finished reset (x = 1) passes it on with gain 1. The source's own current spread is the kit's threshold sigma times its gm/I, which bench/block/reset_model.py reads from a DC sweep of the kit device at its drawn size, drain voltage and measured current. The threshold moves by δQ over the charge that 1 mV at the column moves onto out by the strobe, which the noise testbench reads from A and B between the transfer and the strobe (``signal_charge_fc_per_mv``). The same script takes s and t0 from the noise testbench's fit of the tails in slots 4 to 6 and the rest from the column testbench.

On the schematic at tt (``signoff sim signoff/hatchreadout.toml column --corner tt --schematic --out build/signoff/schematic-column`` and the same for ``noise``, then ``python3 bench/block/reset_model.py tt --schematic``) the model predicts the shares of the two reset sources within 24 % of bench/block/cta_shares.py on the same design:

===================================  =============  =============
Factor                               A source       B sink
===================================  =============  =============
source current                       4.29 uA        4.45 uA
gm/I of the source, kit DC sweep     17.0 /V        19.8 /V
current spread per kit sigma         1.44 %         1.18 %
s (tail fit)                         56.6 mV        32.5 mV
t0                                   47.4 ns        33.7 ns
share reached at the end, x          0.628          0.697
T/τ                                  3.38           3.93
gain onto the end current            1.86           1.87
threshold per unit of δI_end/I_end   15.9 mV        11.5 mV
predicted share                      423 uV         254 uV
shares script                        342 uV         208 uV
===================================  =============  =============

A copy of the schematic noise testbench run with 2.535 mV (three kit sigmas) in series with the gate of xsource_a, either sign, checks the two factors apart. The end current moves by 2.35 % per sigma (t0 from 44.4 ns to 50.7 ns) against 2.67 % from the model, and the threshold by 14.6 mV per unit of δI_end/I_end against 15.9 mV, which moves it by 2.05 mV over the six sigmas, the 342 uV of the shares script. On the drawn core the same model gives 473 uV and 304 uV (``python3 bench/block/reset_model.py tt`` after the default column and noise runs at tt), because the wiring on A and B slows the reset (x = 0.63 and 0.67).

The charge that 1 mV at the column moves onto out is 1.55 fC at tt on the schematic and 1.58 fC on the drawn core, about half of f·ΣCT (3.1 fC), because the gate nodes float on CS after slot 6 and follow their sources through the gate capacitance. In a conversion with no column step ``in_p`` falls by 5.3 mV and ``in_n`` rises by 4.1 mV between the transfer and the strobe, while A falls by 48 mV and B rises by 30 mV, and 1 mV at ``top`` moves ``in_p`` by 0.82 mV and ``in_n`` by 0.65 mV, of which A follows 0.28 mV and B 0.26 mV by the strobe (the same copy of the noise run with ``in_p``, ``in_n`` and ``top`` saved). The noise testbench refers the CTA-node noise through f·ΣCT. The channel noise of MP and MN acts at A and B, where the gate coupling holds it back as it holds back the signal, so the error is smaller than that factor. bench/block/cta_node_noise.py puts a seeded current source with the shot noise 2qI of each channel's own current across MP and MN of main and replica (the estimate's own assumption) and reads the spread of out - outr at the strobe over 54 conversions against a noiseless run of the same pattern. On the schematic it gives 79 uV at tt (90 % interval 69 to 95 uV) and 86 uV at ff_hot (74 to 102 uV), against the estimate's 65 uV and 75 uV from the noise testbench with ``--schematic``. The estimate's CTA-node term therefore reads about 14 to 22 % low. Scaled by that ratio, the drawn core's noise at ff_hot would be near 0.127 mV against the 0.12 mV limit. The noise row is still judged on the estimate, and this is recorded as design review J1.

The sources are copies of a pfet diode fed by the sink's 0.5 uA bias copy (A side, twelve times) and of an nfet diode fed by a pfet copy (B side, eight times). They stay biased and are switched at their drains. A MIM capacitor from each gate node to the opposite edge of the switch signal cancels most of the kick that the jumping drains put on the gates (design failure note "Mirror drain kicks on the reset currents").

In power-down the clamps and out switches stay on and A and B are parked at VOUT, so MP and MN see no drain-source voltage. The bias diodes are left to float, because a gate parked at a rail takes about 1 us to return at 0.5 uA. After power-down the sequencer holds reset, clamp and precharge for 28 slots before the init conversion.

Slot table
----------

The transfer is two slots earlier than in the first cut, so a larger fraction of the step reaches ``out`` by the strobe, and the clamps close again at slot 18, so that CS follows the next jot's selection with its far plates held.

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

Column testbench (``signoff sim signoff/hatchreadout.toml column`` at each corner, the cta and the latch drawn and extracted), with the highest A and the lowest B at the end of reset over its 16 conversions:

==========  ==========  ==========  ============  ============  =======
Corner      A, reset    B, reset    Gain          Threshold     Power
==========  ==========  ==========  ============  ============  =======
tt          1.223 V     0.335 V     16.5          0.549 mV      19.2 uW
ss_cold     1.301 V     0.298 V     17.6          0.523 mV      16.7 uW
ff_hot      1.129 V     0.376 V     14.5          0.466 mV      22.1 uW
==========  ==========  ==========  ============  ============  =======

The threshold here is the column fall where out - outr crosses zero over the 16 conversions. The threshold testbench's own search reads 0.551, 0.502 and 0.503 mV. The two jots' thresholds differ by 0.002, 0.032 and 0.038 mV. At ss_cold the A source and its switch keep 0.32 V and the B sink and its switch 0.30 V at the end of reset. Power is specified at tt alone.

Mismatch
--------

bench/block/cta_shares.py shifts every MOSFET of the cta and the latch by plus and minus three kit sigmas (a source in series with its gate) and every MIM capacitor by three sigmas of its capacitance, runs an init conversion and four conversions, and reads the threshold from out - outr 2 ns before the strobe. The share of a device is the threshold change over six. It runs at tt and ss_cold on the schematic, with the kit's process corners and nominal passives. The shares treat the units of a capacitor as independent, as drawn, where the kit's Monte Carlo gives the copies of an instance with m one draw. The table below was made with CO at 43 fF and the REF step at 25 mV, before the drawn cell was brought into the column, and has not been run again since.

Share of each device in uV at the column, per kit sigma, for the main device (its replica twin reads the same within a few percent):

=====================================  =======  =========
Device                                 tt       ss_cold
=====================================  =======  =========
A-side reset source (xsource_a)        349      329
B-side reset sink (xsink_b)            212      167
Level shifter MPD                      31       31
Level shifter MND                      13       6
MP                                     11       12
MN                                     5        4
in_n clamp pfet                        17       10
Out switch nfet                        1        8
Latch input switch                     2        29
CT_A, CT_B                             5, 4     4, 4
CS_P                                   1        1
Quadrature sum, all devices            582      528
=====================================  =======  =========

The reset sources dominate. The tail that out integrates after it floats still depends on the current at the end of reset, and the sources run in moderate inversion, where a kit sigma of threshold is about 1 % of their current. The latch's own offset does not show in out - outr and is taken from bench/block/latch_offset.py (3.44 mV at tt on the schematic), which adds about 0.18 mV over the gain. With that, the shares add to about 0.61 mV at tt, against 0.75 mV from the threshold testbench with 30 mismatch samples on the schematic cta (0.99 mV at ss_cold), and 0.59 mV (0.75 mV at ss_cold) with the cta and the latch drawn and extracted. An earlier design without the kick compensation read 0.33 mV in the shares against 0.47 mV for out - outr over 12 seeds with the kit's mismatch on, so the shares do not close on the Monte Carlo spread and part of it is not explained yet. The attempts are recorded in the failure notes, and the threshold_sigma row stays open.

Budgets
-------

**Power at tt** (column testbench, cta and latch drawn and extracted): 19.20 uW, of which the sink carries 10.73 uW (6 uA from the jot supply), vdd 6.54 uW (reset sources, bias diodes, latch and local inverters, with the drawn wiring of the switch nets), the bias input 1.80 uW and the level sources 0.13 uW.

**Noise at ff_hot** (noise testbench, cta and latch drawn and extracted): 0.117 mV, from the CTA nodes 78 uV, the clamps 69 uV, the sink 51 uV and the output 16 uV, against 0.12 mV. The CTA-node term may read 14 to 22 % low (section "Reset").

Layout
------

The cell is drawn by layout/cta.tcl with the PDK's Magic device generators and built by ``make layout`` into build/layout/cta.gds. The main CTA is drawn once on the left, and the replica is the same drawing mirrored about a vertical axis, so every net of main and its replica twin sees the same wiring and the same neighbours. The only difference is the one that the schematic makes: the bottom plates of main's coupling and reference capacitors go to ``top`` and ``ref``, and the replica's, drawn in the same places, go to vss. Every gate node (``in_p``, ``in_n`` and their replicas) is on a top plate.

Every transistor sits in its own guard ring, tied to vss for the nfets and to the body net for the pfets, so the three pfets on vpre_n (the in_n clamp pfet, the reset clamp of in_n and the level switch) each have their own n-well on vpre_n. In each half MP and MN are split into two halves placed side by side, followed by the level shifters and then the out switches, so that no precharge gate strap stands beside a gate of MP or MN. CO sits between the nfet and pfet rows next to the drains. ``out`` runs on its own metal2 tracks at the foot of the transistor buses, joined by one metal3 strap from the nfet to the pfet drains, where the port is labelled.

CT_A and CT_B of each half form one array of 0.25 pF units with a common vss bottom plate and a ring of dummy units with both plates on vss. Every row holds units of one tail only, in the order CT_B, CT_A, CT_B, CT_A, CT_B from the bottom, and the fourth CT_B row and the second CT_A row leave their centre unit as a dummy. The metal5 track of a row therefore passes over its own units alone. A metal4 line on vss lies in the gap between every two rows and screens ``a`` from ``b``. The reference capacitors stand at the left end of the coupling row, followed by CS_P, CS_N, CS_N and CS_P. The nets leave the array on metal5 and the transistor rows on metal2, and meet on metal4 trunks at the outer edge of each half, where ``vdd`` lies between the trunks of ``a`` and ``b``. In every transistor channel the buses of ``in_p`` and ``in_n`` come last, each after a vss shield track, because a switching bus beside a gate of main kicks the column through CS.

Shared devices
~~~~~~~~~~~~~~

The shared devices stand on the axis between the two halves, at the height of the transistor rows. The bias diode and its copy are placed beside the pfet rows, the vbn_local diode beside the nfet rows, and the three inverters with the compensation capacitors between them. The nets of the shared devices (``bias``, ``vbn_local``, ``reset_b``, ``clamp_b`` and ``precharge_b``) have no trunk. Their metal2 buses run from the gates of each half straight to the axis, where the buses of main and replica meet, and the ``bias`` port is labelled on the axis.

The source devices on ``bias`` are the last pfets of each row and the sink on ``vbn_local`` is the last nfet, so the ``bias`` and ``vbn_local`` buses lie on the track next to the row and run from there to the axis, past no other gate. A vdd and a vss bus (pfet row) or a vss bus (nfet row) lie between them and the switching buses over the whole length. ``vbn_local`` reaches its diode on one metal4 line from the copy's drain, the top plate of xcomp_bias reaches ``bias`` on another, and the inputs of the inverters reach the ``reset``, ``clamp`` and ``precharge`` buses of the nfet rows on three more. Each of these crosses the switching buses (or, for the inputs, ``vbn_local``) once, over a vss plate on metal3.

Figures
~~~~~~~

The twin capacitances are compared by layout/compare_twins.py on the extracted netlist (build/extracted/cta.spice, from ``signoff extract signoff/cta.toml cta``). It prints, for every main net and its replica, the total wiring capacitance and each coupling, with ``top`` and ``ref`` counted against vss.

=======================================  ======================
Figure (extracted)                       Value
=======================================  ======================
Width x height                           257.9 um x 200.1 um
Area                                     51,605 um2
Wiring on out, outr                      27.8 fF each
Wiring on in_p, in_n                     55.7 fF, 69.1 fF (replica the same)
Wiring on top                            66.2 fF
Wiring on a, b                           202.5 fF, 271.3 fF (replica the same)
Wiring on reset_b, clamp_b, precharge_b  28.8 fF, 26.5 fF, 29.0 fF
Wiring on bias, vbn_local                32.8 fF, 24.6 fF
Difference, main against replica         under 0.01 fF on every twin net
Coupling out to outr                     none
Coupling in_p to in_n                    2.2 fF
Coupling out to a, b                     4.5 fF, 1.9 fF
Coupling a to b                          5.9 fF (replica the same)
Coupling in_n to reset, precharge        0.33 fF, 0.14 fF
Coupling of main to the replica          none on a, b, out, in_p, in_n
Coupling bias to reset                   0.84 fF
Coupling vbn_local to reset_b            0.87 fF
Other switching nets to bias, vbn_local  at most 0.07 fF
Power-down current, ff_hot               0.17 nA
=======================================  ======================

CO (about 20 fF) is sized against the drawn ``out``, whose wiring and drains add about 28 fF more than the schematic's. Most of the wiring on ``a`` and ``b`` is the array's fringe to the vss sheet and screens, which adds to CT_A and CT_B. The couplings of ``bias`` to reset and of ``vbn_local`` to reset_b are the fringe of the two compensation capacitors, in parallel with their 14 fF.
