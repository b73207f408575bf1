Reset mirrors disturbing the column sink
========================================

The first column run at tt (column testbench by hand, schematic) made correct decisions, but the column moved by 2 to 3 mV between the transfer and the strobe, so the column step check failed.

Cause: the switched reset sources of the cta had their gates on the sink's own mirror node vbn. Each reset edge switches the drains of about 80 um² of mirror gate, which kicked vbn by +140 mV when reset rose and -60 mV when it fell, recovering over hundreds of nanoseconds. The column sink follows vbn through its degeneration, and the jot follower turns each change of sink current into a column movement.

Fix: the sink no longer exports vbn. It exports a cascoded 0.5 uA copy (port bias), which the cta takes into a pfet diode and mirrors into its own copy of the sink unit (vbn_local). Kicks from the reset switching now stay on vbn_local, behind the cascode. The cost is 1.5 uA of continuous current.
