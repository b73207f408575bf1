Latch kickback and slow decisions at a low input level
======================================================

The first latch drove the gates of its input pair straight from out and outr. When the clocked tail fired, the pair formed its channels from charge on the input nodes, and the falling drains pulled them down further. In the latch decide testbench (bench/block/latch_decide.sp, schematic, 60 fF floating inputs) the common-mode kick 2 ns after the strobe edge was 26 mV at an input level of 0.55 V, 77 mV at 0.75 V and 186 mV at 1.1 V at tt, and the differential kick reached 1.2 mV against a 1 mV input. In the column testbench at tt the kick on out and outr was 96 mV.

The same testbench showed a second fault. At an input level of 0.55 V the pair sits near its threshold, so the decision took 52 ns at tt, and at ss_cold the latch made 3 wrong decisions of 21.

Cause: the gate charge of the input pair changes by about Cox·W·L·(Vgs - Vth) at every strobe, and it can only come from the input nodes. A smaller pair reduces it only in proportion to its area, while the offset sets that area.

Fix: a transmission gate in series with each gate opens on the strobe edge, one inverter delay before the tail fires, so the channel charge comes from the isolated gate node. A 1 x 1 um MIM capacitor from each gate to the delayed clock returns that charge and keeps the overdrive, so the latch also decides at 0.55 V. The decide testbench then gives no wrong decision at tt, ss_cold and ff_hot for input levels of 0.55, 0.75 and 1.1 V, at most 5.5 mV of common-mode kick and 0.012 mV of differential kick, and at most 25 ns from the strobe edge to dout.
