Charge-transfer amplifier
=========================

The cta cell holds the main CTA, the replica CTA, their coupling and reference capacitors, their clamps and out switches, and the switched reset currents. It is a hand-written SPICE subcircuit (spice/cta.spice). This section gives the revised design, which replaces the first cut's single gate node and drain-limited output.

Circuit
-------

Each CTA has a split gate. MP takes the sampled column from ``top`` through CS_P onto ``in_p``, and MN through CS_N onto ``in_n``. During the clamp ``in_p`` is held at VPRE_P and ``in_n`` at VPRE_N, so the two gates sit about 0.7 V apart and A and B can both reset inside the supply at ss_cold. MP's source is A (CT_A to vss), MN's source is B (CT_B to vss), and both drains meet at ``out``, which carries CO (cap_mim_m3_1) and is precharged to VOUT by a transmission gate. The REF step reaches ``in_p`` and ``in_n`` through CREF_P and CREF_N.

The gain is -f·(CT_A + CT_B)/CO_total, where CO_total is CO plus the drain, switch, wiring and latch capacitance on ``out``. MP and MN are drawn at L = 1 um instead of 0.15 to 0.25 um. At 50 nA the kit's devices then show gm/gds of 300 to 400 (pfet) and 127 to 145 (nfet) over the three corners, against 8 to 21 at L = 0.15 um, so the drain conductance on ``out`` is about 15 nS against CO_total/150 ns of about 500 nS over the transfer window. No cascode is needed, which saves two bias branches and their headroom. The cta testbench shows the gain against CO for two CO values.

The replica is built and timed exactly as the main CTA, with its own clamps onto its own CS_P' and CS_N' (to vss) and CREF dummies to vss. It shares no node with the main CTA.

Reset
-----

During reset (slots 0 to 3) the clamps hold ``in_p`` and ``in_n`` and the out switch holds ``out`` at VOUT. A switched current I_R flows into each A node and out of each B node. A settles where MP and MPD (diode-connected to VPRE_P) carry it, near VPRE_P + |VGS,MP|, and B near VPRE_N - VGS,MN. MPD and MND are narrow, so MP and MN carry most of the current. The A-side source is a pfet mirror with L = 3 um from a local reference fed by the sink's 0.5 uA bias copy, and the B-side source an nfet mirror from the same reference, both without degeneration to leave the headroom to the devices.

I_R is set by the charge that the tails drain, CT·n·Ut·ln((t0 + 500 ns)/t0), about 0.3 pC on CT_A with n near 1.75, and the target is 1.5 times that in 100 ns, about 4 uA, which gives t0 = CT_A·n·Ut/I_R near 22 ns.

Slot table
----------

The transfer is moved two slots earlier than in the first cut, so a larger fraction of the step reaches ``out`` by the strobe.

======  =====  =====  =========  =====  ========  ======
Slots   reset  clamp  precharge  track  transfer  strobe
======  =====  =====  =========  =====  ========  ======
0-3     1      1      1          1      0         0
4-5     0      1      1          1      0         0
6-7     0      0      1          1      0         0
8       0      0      0          1      0         0
9-16    0      0      0          1      1         0
17      0      0      0          1      1         1
18-19   0      0      0          0      0         1
======  =====  =====  =========  =====  ========  ======

With times from the end of reset, the step at slot 9 (ta = 125 ns) reaches ``out`` by the strobe (t2 = 325 ns) with f = (t2 - ta)/(t2 + t0) = 200/347 = 0.58, against 0.43 before.

Ports
-----

=============  =========  ==============  ===========================================
Port           Direction  Level           Description
=============  =========  ==============  ===========================================
top            inout      0.8 to 1.5 V    Sampled column, from the track gate
ref            input      step of 25 mV   Reference step at the transfer
out, outr      output     0.5 to 1.0 V    Main and replica outputs, to the latch
vpre_p         input      0.30 V          Clamp level of MP's gate, bench source
vpre_n         input      1.00 V          Clamp level of MN's gate, bench source
vout           input      0.70 V          Precharge level of out and outr, bench source
bias           input      0.5 uA          Current copy from the sink, sets I_R
reset, clamp,  input      logic           Phases from the sequencer
precharge
power_down     input      logic           High: reset currents off, every node parked
vdd, vss       supply     1.62 to 1.98 V
=============  =========  ==============  ===========================================

The three levels come from the bench through 100 ohm source impedances and are fixed over corners. In power-down the clamps and out switches stay on, A is parked at VPRE_P and B at VPRE_N, so MP and MN have no gate drive.

Sizes
-----

=========================  ==============================  ================================
Device                     Size                            Reason
=========================  ==============================  ================================
CS_P, CS_N (and replica)   0.5 pF each                     1 pF column load as before
CREF_P, CREF_N             10 fF each                      25 mV REF step gives 0.5 mV
MP, MN (and replica)       W = 20 um, L = 1 um             gm/gds over 100, headroom at 4 uA
MPD, MND                   W = 2 um, L = 1 um              carry a small share of I_R
CT_A, CT_B                 2 pF, 3 pF                      tails balanced by n_n/n_p
CO                         about 60 fF                     gain near 20 with 30 fF parasitic
=========================  ==============================  ================================

Budgets
-------

**Headroom at ss_cold** (ss, 1.62 V, -20 C) at I_R = 4 uA. The kit gives |VGS| = 1.14 V for pfet_01v8 at W = 20 um, L = 1 um and 0.81 V for nfet_01v8. A = 0.30 + 1.14 = 1.44 V, which leaves 0.18 V across the A-side source, and B = 1.00 - 0.81 = 0.19 V across the B-side source. The margin over 0.1 V for each source is about 80 mV. During the transfer, at about 50 nA, A is near 1.22 V and B near 0.33 V, so ``out`` has 0.45 to 1.1 V at ss_cold and 0.55 to 0.95 V at ff_hot, against VOUT = 0.70 V and a swing of about ±50 mV.

**Power at tt**, per column:

========================================  =======
Branch                                    uW
========================================  =======
Sink, 4 uA from the jot supply            7.2
Bias input, 1 uA                          1.8
Reset currents, two A nodes, 4 uA for
100 ns every 500 ns, from vdd             2.9
Reset reference branches, during reset    0.4
Sink bias copy, 0.5 uA                    0.9
Latch and SR                              0.5
Local switch drivers                      1.5
Total                                     15.2
========================================  =======

The B-side currents return through VOUT, which the A-side currents feed.

**Noise**, referred to the column, at ff_hot. CTA nodes 2·kT·Σ(CT·n·f)/(Σ CT·f)² with f = 0.58 and ΣCT = 5 pF, about 75 uV. Clamps of main and replica after partial auto-zero, about 55 uV. Sink, about 35 uV after its filter. Output and latch over a gain of 20, about 20 uV. Together about 102 uV against 120 uV.

**Mismatch**. The tails depend on CT, n and t0 but not on threshold, so MP and MN mismatch enters only through the start current and the drain conductance. The latch offset over the gain (2.5 mV over 20) is 0.13 mV, the reset sources (2 % on I_R moves t0) about 0.02 mV, the clamps' injection about 0.02 mV, and the MIM capacitors under 0.01 mV. The target is 0.2 mV on the schematic, and each share is measured by shifting each device by three kit sigmas.

Layout
------

The cell is drawn by layout/cta.tcl with the PDK's Magic device generators and built by ``make layout`` into build/layout/cta.gds. The main CTA is drawn once on the left, and the replica is the same drawing mirrored about a vertical axis, so every net of main and its replica twin sees the same wiring and the same neighbours. The only difference is the one that the schematic makes: the bottom plates of main's coupling and reference capacitors go to ``top`` and ``ref``, and the replica's, drawn in the same places, go to vss. Every gate node (``in_p``, ``in_n`` and their replicas) is on a top plate. The shared devices (the local bias, the three switch-signal inverters and the two compensation capacitors) stand below the two halves on the axis, and their buses run from the trunks of main to those of the replica.

Every transistor sits in its own guard ring, tied to vss for the nfets and to the body net for the pfets, so the two pfets on vpre_n (the in_n clamp pfet and the level switch) each have their own n-well on vpre_n. In each half MP and MN are split into two halves placed side by side, with the out switches beside them. CO sits between the nfet and pfet rows next to the drains. ``out`` runs on its own metal2 tracks at the foot of the transistor buses, joined by one metal3 strap from the nfet to the pfet drains, where the port is labelled.

CT_A and CT_B of each half form one array of 0.25 pF units with a common vss bottom plate and a ring of dummy units with both plates on vss. Every row holds units of one tail only, in the order CT_B, CT_A, CT_B, CT_A, CT_B from the bottom, and the fourth CT_B row and the second CT_A row leave their centre unit as a dummy. The metal5 track of a row therefore passes over its own units alone. A metal4 line on vss lies in the gap between every two rows and screens ``a`` from ``b``. The reference capacitors stand at the left end of the coupling row, followed by CS_P, CS_N, CS_N and CS_P. The nets leave the array on metal5 and the transistor rows on metal2, and meet on metal4 trunks at the outer edge of each half. ``vdd`` lies between the trunks of ``a`` and ``b``, and ``bias`` and ``vbn_local`` lie between quiet nets on every trunk and bus.

The twin capacitances are compared by layout/compare_twins.py on the extracted netlist (build/extracted/cta.spice, from ``signoff extract signoff/cta.toml cta``). It prints, for every main net and its replica, the total wiring capacitance and each coupling, with ``top`` and ``ref`` counted against vss.

====================================  ======================
Figure (extracted)                    Value
====================================  ======================
Width x height                        267.9 um x 275.8 um
Area                                  73,900 um2
Wiring on out, outr                   26.9 fF each
Wiring on in_p, in_n                  53.4 fF, 67.6 fF (replica the same)
Wiring on top                         66.2 fF
Wiring on a, b                        203.7 fF, 272.4 fF (replica the same)
Difference, main against replica      under 0.01 fF on every twin net
Coupling out to outr                  none
Coupling in_p to in_n                 3.7 fF
Coupling out to a, b                  4.3 fF, 1.9 fF
Coupling a to b                       6.0 fF (replica the same)
Coupling of main to the replica       none on a, b, out, in_p, in_n
Power-down current, ff_hot            0.16 nA
====================================  ======================

The wiring on ``out`` is within the 55 fF that CO was sized against. Most of the wiring on ``a`` and ``b`` is the array's fringe to the vss sheet and screens, which adds to CT_A and CT_B.
