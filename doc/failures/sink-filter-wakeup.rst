Filtered sink mirror against wake-up
====================================

An RC filter between the sink's diode node and the gates of the output units was tried to remove the mirror input's noise (1 MOhm of res_high_po, with and without an nfet capacitor, 6 uA and 0.2 V degeneration). It took the sink term at ff_hot to 34 uV below 100 MHz (.noise of the column path, schematic), but it broke the wake-up.

Cause: the filtered gate has a time constant of 0.3 to 1 us. After power-down is released it is still charging when the first valid conversion starts, so the sink current drifts and col moves by 0.4 to 17 mV between slot 7 and slot 17 (settling testbench, schematic, tt and ff_hot). A bypass switch across the filter resistor, held on for about 0.6 us by an RC delay on power_down inside the sink, did not rescue it. An nfet bypass has only about 0.7 V of gate drive at ss_cold with its source near 0.9 V, and the diode node itself still moves by 2 mV between 1 us and 1.4 us after release at ss_cold, since 1 uA charges the gates of every output unit through the degeneration. The first valid conversion after wake-up then saw 0.25 to 0.45 mV at ss_cold.

Fix: not found in this form. The sink keeps an unfiltered mirror with 0.2 V of degeneration in both branches. A filter needs a bypass that is strong at ss_cold (a transmission gate or a pfet of L = 0.25 um), is released after the diode node has settled, and a faster diode node during wake-up, all inside the 20 settling slots.
