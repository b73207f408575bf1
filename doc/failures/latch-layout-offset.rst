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
