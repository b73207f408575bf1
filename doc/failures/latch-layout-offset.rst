Latch offset from its own wiring
================================

The latch is drawn as a mirror image about a vertical axis. Only the left half is listed in the layout script, and the right half is drawn from it with the nets exchanged (inp and inn, pgate and ngate, pdrain and ndrain, setb and resetb, dout and doutb). The input pair is a cross quad below the vss rail, with M1A and M2B on the left and M2A and M1B on the right, so the pair stays common-centroid while each side holds one pgate and one ngate device. The boost capacitors, the clocked tail halves and every met3 line are mirrored in the same way. The strobe inverters are the only devices without a mirror image.

The earlier drawings decided wrongly in the latch decide testbench. The first, with long met2 tracks and met3 lines placed by where their terminals lay, had a systematic offset of 94 mV. A second drawing, mirrored about the tail but with a one-row common-centroid pair, reached 1.27 mV and still made one wrong decision at tt, three at ss_cold and one at ff_hot. All offsets in this note are read by bisection on the extracted netlist at tt and 0.75 V with mismatch off (latch offset script with its nominal option).

Cause
-----

While the latch decides, pgate and ngate are isolated and hold about 16 fF each, so a few aF of imbalance in their coupling to a moving node shifts the threshold. Added to ngate of the extracted cell at tt, 30 aF gives the following shifts.

========  ===========
Node      Shift (mV)
========  ===========
clock     +2.0
strobe    +1.4
tail      -0.45
vss       +0.11
========  ===========

The one-row pair put pdrain outside and ndrain inside, so their wiring could not be mirrored. In the mirrored drawing three further imbalances were found, each of them large enough alone to fail the testbench:

- With the strobe inverters on the axis, the clock drains lay next to the ngate stubs and the strobe_b drains next to pgate, which gave ngate 0.35 fF more clock coupling than pgate (offset above 10 mV).
- Where two nets cross the axis on neighbouring whole-width tracks (setb and resetb, dout and doutb), every stub and line of the upper net was one pitch longer. Resetb carried 0.32 fF more than setb.
- In the gap of the quad, the upper gate track (pgate) faced the strobe track on met2 through an open path, while the lower one was screened by it, so pgate carried 33 aF more strobe coupling (-1.1 mV together with 28 aF more tail coupling from a longer stub).

Fix
---

- The strobe inverters were moved to the two ends of the rows, away from the pair and its isolated gates.
- The lower net of each whole-width pair runs its stubs and lines on to the upper track, and vdd shields enclose each pair.
- Every gate stub in the quad runs from its contact to the farther of the two gate tracks, so pgate and ngate carry the same metal and each crosses one stub of the other.
- A vss met2 shield lies between the quad and the nfet gate tracks, and a second one between the quad and its drain tracks.

The offset of the extracted cell is then -0.04 mV at tt, against -0.05 mV for the schematic. Only the split between vss and substrate capacitance still differs between the two sides, by less than 20 aF.

Decision time at 0.55 V
-----------------------

With the offset removed, the drawn cell still fails the latch decide testbench at an input level of 0.55 V. At ss_cold dout does not settle within the strobe window for any of the seven conversions, and at tt the first conversion is read wrongly, while every conversion at 0.75 V and 1.1 V is correct at all three corners. The wiring adds about 19 fF to setb and resetb and 9.4 fF to pdrain and ndrain, because their met3 lines run the full height of the cell and setb and resetb also cross it on whole-width tracks. In a copy of the extracted netlist at ss_cold and 0.55 V, with the wiring capacitance of setb and resetb scaled to 30 %, every decision is correct and the slowest takes 52 ns. Scaling pdrain and ndrain instead gives 62 ns, and scaling the isolated gates alone leaves two wrong decisions. The same wiring sets the input capacitance of the extracted cell, 27.8 fF a side at tt against 16 fF for the schematic, and its power, 1.14 uW at tt against 0.30 uW. The cell must therefore be drawn again with the regenerative nodes short, which puts the cross-coupled pair, the precharge devices and the input quad in one band.

Compact drawing
---------------

In the present drawing the quad sits on the axis with its drains facing each other and its tails outside. M3 and M4 stand directly above the upper quad row and M9 and M10 directly above them, so pdrain and ndrain each run straight up on one metal1 strip from the quad to the precharge device. The drains of M3 and M5 share one strip as well. The nfet row and the pfet row meet at a single row of gate contacts, drawn on li only, so the strips run over the contacts. Setb and resetb cross the axis on two short metal2 tracks over the nfet row, the nand stage and the isolation gates stand in columns beside the core, and the strobe inverters sit at the two ends. The cell measures 23.2 um by 16.9 um (392 um2, against 1019 um2 for the drawing above).

The drain pair and the gate pair cross in the gap of the quad on four tracks. Every track lies between its partner and a vss track, and the stubs of each pair run on to the farther track, so that both nets of a pair carry the same metal and see the same neighbours. Without the vss tracks, the lower drain track lay next to pgate and gave it 0.12 fF more coupling to the opposite drain than ngate had. The clock track first ran beside setb over the nfet row, which put 0.45 fF more clock on setb than on resetb. It now runs over the quad, away from both. The strobe_b output of the left inverter rises straight to its track, because a metal2 link beside the isolation gate had given inp 0.1 fF more strobe_b than inn.

The extracted cell compares with the schematic and the earlier drawing as follows (tt unless stated).

=======================================  =========  ===============  ================
Figure                                   Schematic  Earlier drawing  Compact drawing
=======================================  =========  ===============  ================
Wiring on setb and resetb (fF)           none       19.5             4.15 and 4.14
Wiring on pdrain and ndrain (fF)         none       9.4              2.92 and 2.95
Wiring on pgate and ngate (fF)           none       11.3             5.82 and 5.90
Input capacitance at 0.55 V (fF)         16         27.8             21.7
Power (uW)                               0.30       1.14             0.52
Slowest decision, tt (ns)                           68               24.4
Slowest decision, ss_cold (ns)                      no decision      27.8
Slowest decision, ff_hot (ns)                                        25.9
Built-in offset, tt (mV)                 -0.05      -0.04            0.17
Built-in offset, ss_cold (mV)                                        0.02
Built-in offset, ff_hot (mV)                                         0.22
=======================================  =========  ===============  ================

The slowest decision of each corner is taken over all three input levels. The latch decide testbench makes no wrong decision at any corner.

The built-in offset is larger than in the earlier drawing. The remaining differences between the two sides are below 15 aF on every moving node of the core, except that ngate has 12 aF more clock and 62 aF more vss than pgate. The kickback is not symmetric either. At the strobe, inp steps about 2 mV further than inn at tt (2.5 mV at ff_hot), while the schematic keeps the two within 0.01 mV. The step has the same sign for both decisions and comes from the two strobe inverters at the ends, since the isolation gate on the left faces the strobe_b output and the one on the right faces the clock output (inp carries 36 aF more strobe_b, and inn 39 aF more clock). The part of it that reaches pgate and ngate before they are isolated is included in the offsets above.
