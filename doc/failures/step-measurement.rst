Column step read across an edge
===============================

The column step was first read from the column voltage at the transfer and strobe crossings. The first whole-column run (schematic, tt) then reported 0 mV steps as -0.22 mV.

Cause: the REF step at the transfer reaches the column through Cref, CS and the track gate, which kicks the column by about 0.25 mV for a few tens of nanoseconds. The latch also kicks the column back at the strobe. Read at the crossing, each kick is taken as part of the step.

Fix: the measurement reads the column 2 ns before the transfer and strobe edges.

Column step read inside the precharge kick
==========================================

With the transfer at slot 9, one slot after the precharge release, the read 2 ns before the transfer fell inside the column's recovery from the precharge kick. The drawn cta kicks the column harder than its schematic, and the column testbench on the drawn cta stopped on "conversion 1: column step -0.8994 mV, intended -1.0 mV" at tt.

Fix: the step is read from 2 ns before the precharge edge, where ``out`` starts to integrate, to 2 ns before the strobe. The column, threshold and wake-up testbenches record the precharge phase for it. The cause and the layout changes made at the same time are in the design failure note "First cta layout", section "Fourth cta layout".
