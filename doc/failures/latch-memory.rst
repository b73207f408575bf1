Latch threshold following the held bit
======================================

In the first latch, setb and resetb drove the output-side nfet of each NAND of the SR stage. The latch block testbench (bench/block/latch_decide.sp, schematic, tt) then read a +1 mV input wrongly after a held 1.

Cause: the load on setb and resetb depended on the bit that the SR stage held, so the StrongARM saw unequal output capacitance and leaned towards its last decision.

Fix: setb and resetb drive the rail-side nfets of the NANDs. On a hand-written copy of the circuit without the wire loads, the threshold after a 0 and after a 1 then reads -0.04 mV and +0.04 mV.
