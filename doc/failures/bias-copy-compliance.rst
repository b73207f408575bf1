Sink bias copy out of saturation at ss_cold
===========================================

At ss_cold the cta's bias diode (then W = 2 um, L = 2 um) needed 1.17 V at 0.5 uA, which left the bias node at 0.447 V, below the source of the sink's cascoded bias copy. The cascode ran in triode, its source (bmid) followed the reset kicks on bias by -21 mV, and through it the sink's mirror moved by about 1 mV, so the column moved by 0.3 to 0.5 mV after each reset and the two jots' thresholds differed by 0.27 to 0.55 mV at ss_cold (column testbench and a probe of it, schematic).

Fix: the bias diode is W = 4 um, L = 1 um, which puts the bias node at 0.525 V at ss_cold, and the copy's cascode is W = 1 um, L = 1 um, which puts its source at 0.408 V, so the cascode keeps about 0.12 V. The kick on bmid fell to about 1 mV.
