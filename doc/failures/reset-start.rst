Threshold following the reset current
=====================================

With 4 uA into each A node for 100 ns, the threshold shares of the cta (bench/block/cta_shares.py at tt, schematic) put 0.66 to 0.78 mV of threshold on one kit sigma of the A-side source's threshold, about 1 % of its current, where the plan allowed 0.02 mV for 2 %. The noise testbench's tail fit gave t0 of about 100 ns for MP against the 22 ns planned.

Cause: the reset did not finish. A was still rising at about 1 uA when reset fell, so MP started its first interrogation well below the source current, and the start was set by the charge returned rather than by the current. A charge-set start carries the mismatch of every device in the reset path (source, MPD and MP itself) into the tail that out integrates. MPD and MND stayed connected through the transfer as well and added their own share.

Fixes, each measured with the same script:

- MPD and MND act through a switch that closes with reset alone, and are W = 1 um, L = 2 um. At the end of reset they carry 3.7 % and 2.3 % of their source currents at tt (column testbench, drawn core), not the 2 % first estimated. Their shares fell from 105 uV and 28 uV to 26 uV and 10 uV.
- The A-side source is 6 uA (W = 48 um, L = 1 um, twelve times the bias diode). MP ends the reset within about 10 % of it. The source's share fell to 213 uV per kit sigma, and rose again to 349 uV once the kick compensation of the mirror gates removed the overshoot that had helped the reset to finish (see the note on threshold mismatch).
- The out switch is W = 1 um (nfet) and 2 um (pfet), because its resistance times the net tail current at release set out, and its share fell from 130 uV to under 3 uV.

A 75 ns reset at 8 uA, which keeps the charge and shortens t0, was tried and dropped, because the larger mirror devices kicked their gates harder and the overshooting B current cost 2.6 uW (column testbench, tt). The remaining share of the reset sources is recorded in the mismatch table of the design document.
