Latch offset from its own wiring
================================

The first drawn latch matched its schematic and passed DRC, but the extracted cell decided a 1 mV input wrongly in the latch decide testbench at tt and left dout at 0 in the column testbench at tt (50 % correct). Its systematic offset, read by bisection on the extracted netlist with mismatch off, was 94 mV.

Cause: while the latch decides, the isolated gate nodes (pgate, ngate) hold about 16 fF each and are boosted by the clock, so a difference of 10 aF in their coupling to clock, or in their total capacitance, moves the input-referred threshold by about 1 mV. The first floorplan ran every net in long met2 tracks and met3 lines placed by where their terminals lay, which gave pgate and ngate different neighbours (clock coupling 0.43 fF against 0.88 fF, and 3 fF between inp and pgate on one side only).

Fix: the cell was drawn again mirror-symmetric about the tail device, which is split into two halves, with the nfet and pfet diffusions facing one channel so that inp, inn, pdrain, ndrain and tail stay local. The gate tracks of pgate and ngate are of equal length between vss shields, their met3 lines and the boost capacitors are mirrored about a clock line on the axis, and the clock track is mirrored across them. The systematic offset of the extracted cell fell to 7.9 mV and then to 1.27 mV (bisection on build/extracted/latch.spice at tt). The rest comes from the pair's drains, whose wiring cannot be mirrored because the common-centroid pair puts pdrain outside and ndrain inside. It is still above the 1 mV step of the latch decide testbench, and the wiring raises the input capacitance from 16 fF to about 28 fF.
