Reset-source gates after a power-up
===================================

After a power-up the column makes wrong valid decisions for about 10 us. The power-up testbench (``signoff sim signoff/hatchreadout.toml powerup --corner CORNER``, extracted cta and latch) ramps vdd and every source of the macro from 0 V in 1 us with every node at 0 V, holds pd high through the ramp and releases it 300 ns later. Its first valid decision is wrong at tt and ss_cold, and at ff_hot the column moves by 0.125 mV in a conversion without a step, so the testbench prints no figure at any corner.

Cause: ``hold_bias`` and ``hold_vbn`` open in power-down and leave ``bias_gate`` (about 7 pF of A-source gate) and ``vbn_gate`` floating. Most of the capacitance of ``bias_gate`` goes to vdd, so the ramp carries it to 1.60 V at ss_cold. After the release only the sink's 0.5 uA copy can pull it down through ``hold_bias``, and it still reads 1.30 V 2.6 us later. Meanwhile ``bias`` stays at 0.80 V, where ``bias_copy`` gives ``vbn_local`` almost no current and ``vbn_gate`` sits at 0.15 V. The A sources and B sinks deliver no reset current, and out - outr stays near zero. Every other testbench starts from the operating point in power-down or from a short power-down after conversions, and none ramps the supply.

Fix: not found within the rows' margins. The attempts below were run with the cta drawn and extracted, on a copy of the tree or on a copy of a testbench's deck with the change made in its netlist, and the last two keep every row but one.

Gates parked at vss
-------------------

An nfet of W = 1 um, L = 0.15 um on ``power_down`` parked each gate node at vss (``park_bias`` and ``park_vbn``, drawn in the local bias row beside their hold switches, DRC and LVS clean, cell size unchanged), so that the level at the release is the same after a power-up, a long idle or a short power-down. At the release ``bias`` shares its charge with the parked gates and falls to about 0.12 V at ss_cold, the diode pulls ``bias_gate`` up with its full drive, and the low ``bias`` runs ``bias_copy`` hard, so that ``vbn_gate`` overshoots to about 0.83 V at ss_cold against 0.74 V running. The last part of the return is the diode's own. Its time constant C/gm is 0.9 us at tt, 6.9 pF on ``bias_gate`` (6.7 pF of A-source gate at its running level in a kit AC analysis, the wiring and comp_bias) over the diode's 7.5 uS at 0.45 uA, against about 0.8 us read from ``bias_gate`` at the end of successive resets. At the end of the first valid conversion's reset ``bias_gate`` was still 20 mV low at tt, 17 mV at ss_cold and 27 mV at ff_hot, and within 3 mV two conversions later.

The power-up testbench read 1.69 us at every corner, and the wake-up testbench 1.70 us at tt and ff_hot. At ss_cold the wake-up testbench refused the first valid conversion, whose column moved by 0.102 mV without a step against the 0.1 mV that it allows.

The sink's bias copy
--------------------

Cause: since the sink's degeneration was raised to 0.4 V, the sink's bias copy needs about 0.6 V at ``bias`` for its cascode and copy device to stay saturated, and ``bias`` runs at 0.53 V at ss_cold (a DC sweep of the sink at ss_cold puts the cascode's source at 0.52 V with ``bias`` at 0.53 V). In triode the cascode passes the reset kicks on ``bias`` through its gate capacitance onto ``ibias``, the gate line of the column's cascode. In the sink alone at ss_cold, a 36 mV step on ``bias`` moves ``ibias`` by 8 mV and ``col`` by up to 0.17 mV, and by 0.05 mV with the cascode's gate on a fixed source. On the present core every 0 mV step of the wake-up testbench reads 0.093 mV at ss_cold, and 0.044 mV in a copy of its deck with the copy's drain held at 0.54 V and the cta fed from an ideal current. With the gates parked, ``bias`` returns from below and sits lower through the first conversions, so the cascode is deeper in triode. The design failure note "Sink bias copy out of saturation at ss_cold" met the same fault with an earlier diode, before the degeneration was raised.

The copy was drawn without its cascode, its drain on the ``bias`` port. In a DC sweep of the sink at ss_cold its current falls by 0.3 % from 0.53 V to 0.50 V on ``bias``. The 0 mV steps of the wake-up testbench then read 0.045 to 0.051 mV at ss_cold, and the first valid one after a power-down 0.062 mV and after a power-up 0.060 mV.

Active power
------------

The column testbench's power is the average over the 16 conversions after the column wakes from the operating point in power-down. Split into conversions 0 to 3 and 12 to 15, the present core draws 6.98 and 7.27 uW from vdd at tt, because its floating gates start above their running level and its sources run weak in the first conversions. Its running power is therefore about 20.00 uW, and 0.08 uW of the 19.92 uW that the testbench reads comes from that start. With the gates parked low, conversions 0 to 3 drew 7.79 uW from vdd instead, and the column read 20.07 uW at tt, and 20.09 uW with the copy's cascode removed.

- Sink current 2 % lower (its six output resistors at 376 um): 19.89 uW at tt, but the jot change at ff_hot rose from 0.032 mV to 0.038 mV against 0.04 mV, and at 4 % lower (384 um) to 0.045 mV.
- ``bias_copy`` at half its current (W = 0.8 um, with the ``vbn_local`` diode at L = 16 um): 21.13 uW at tt. At three quarters (W = 1.2 um, diode W = 0.75 um): 20.37 uW. Why both raised the power was not traced.
- The sink's bias copy at 0.45 uA (W = 0.9 um on 0.89 MOhm) and the bias diode at W = 3.6 um, at the same current density: 19.92 uW at tt, about 19.80 uW running. The A and B currents at the end of reset fell by 2 % and 1 %.
- The copy at 0.40 uA (W = 0.8 um on 1 MOhm) and the diode at W = 3.2 um: 19.75 uW at tt, about 19.56 uW running, the jot change at ff_hot 0.035 mV, and the A current at the end of reset 4.6 % lower at ss_cold.

With either copy, the column, threshold, noise, power-down, wake-up, power-up and model testbenches held every row at every corner where the present core holds it, but the threshold spread. The planted faults were not run on these copies.

Threshold spread
----------------

The threshold testbench's 30 fixed-seed samples (the row) read 0.295 mV at tt and 0.320 mV at ss_cold with the copy at 0.45 uA, and 0.308 and 0.339 mV at 0.40 uA, against 0.241 and 0.276 mV on the present core. The seeds give each device its draw in the netlist's order, so a netlist with devices added or removed draws anew. One sample's threshold correlates with the same sample's on the present core by 0.46 with the gates parked alone and by 0.47 with the copy changed, and by 0.998 between the two copy currents, whose netlists differ in sizes only. Ninety samples at ss_cold gave 0.256 mV with the gates parked alone (30 samples: 0.270 mV) and 0.285 mV with the copy at 0.45 uA, whose samples 31 to 60 and 61 to 90 give 0.248 and 0.258 mV, against 0.243 and 0.256 mV with the gates parked alone. The spread itself is therefore about 0.25 to 0.26 mV with either. A 30-sample estimate of a 0.26 mV spread exceeds 0.3 mV one time in nine (chi-square with 29 degrees of freedom), and the samples drawn for the changed netlist fall high, one time in sixty for a 0.25 mV spread. On the same draws the 4.6 % lower A current at 0.40 uA raised the spread by 6 %, so the power that the park costs cannot be taken from the reset currents without cost to the spread.

The parked gates fix the power-up, but the rows of power and threshold spread leave no room for the return from below. Room for both comes from the lever that the design document "Charge-transfer amplifier" names in its section "Budgets", the static bias cut between resets, or from a spread with more margin than the 30 samples need.
