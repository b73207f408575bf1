Reference step of the wrong size
================================

The first runs of the split-gate cta read a threshold near 1.0 mV at tt and ff_hot (column testbench, schematic).

Cause: the bench's reference source still stepped by 50 mV, its value for the first cut's single 1 pF coupling capacitor. The split gate has 10 fF on 0.5 pF on each gate, so 25 mV is the 0.5 mV step.

Fix: the reference source steps by 25 mV. Without any reference step the threshold reads -0.09 mV at tt, so the offsets of the circuit alone are small against the 0.5 mV set by the step.
