Column step read across an edge
===============================

The column step was first read from the column voltage at the transfer and strobe crossings. The first whole-column run (schematic, tt) then reported 0 mV steps as -0.22 mV.

Cause: the REF step at the transfer reaches the column through Cref, CS and the track gate, which kicks the column by about 0.25 mV for a few tens of nanoseconds. The latch also kicks the column back at the strobe. Read at the crossing, each kick is taken as part of the step.

Fix: the measurement reads the column 2 ns before the transfer and strobe edges.
