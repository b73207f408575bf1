Reset-source gates after a power-up
===================================

After a power-up the column made wrong valid decisions for about 10 us. The power-up testbench (``signoff sim signoff/hatchreadout.toml powerup --corner CORNER``, extracted cta and latch) ramps vdd and every source of the macro from 0 V in 1 us with every node at 0 V, holds pd high through the ramp and releases it 300 ns later. Its first valid decision was wrong at tt and ss_cold, and at ff_hot the column moved by 0.125 mV in a conversion without a step, so the testbench printed no figure at any corner. The first correct decision after which every valid decision was right came 10.3 us, 12.3 us and 8.3 us after pd fell at tt, ss_cold and ff_hot.

Cause: ``hold_bias`` and ``hold_vbn`` open in power-down and left ``bias_gate`` (about 7 pF of A-source gate) and ``vbn_gate`` floating. Most of the capacitance of ``bias_gate`` goes to vdd, so the ramp carried it to 1.60 V at ss_cold. After the release only the sink's 0.5 uA copy could pull it down through ``hold_bias``, and it still read 1.30 V 2.6 us later. Meanwhile ``bias`` stayed at 0.80 V, where ``bias_copy`` gives ``vbn_local`` almost no current and ``vbn_gate`` sat at 0.15 V. The A sources and B sinks delivered no reset current, and out - outr stayed near zero. Every other testbench starts from the operating point in power-down or from a short power-down after conversions, and none ramps the supply.

Fix: two nfets of W = 1 um, L = 0.15 um on ``power_down``, ``park_bias`` and ``park_vbn``, park ``bias_gate`` and ``vbn_gate`` at vss in power-down, so that the gates leave the same level at every release, after a power-up, a long idle or a short power-down. They are drawn in the local bias row beside the hold switches; DRC and LVS are clean and the cell's size is unchanged. The park made worse a kick that the sink's bias copy passed into the column at ss_cold, so the copy lost its cascode (section "The sink's bias copy"). The column testbench now takes its power over the second pass of its pattern, where the column runs (section "Active power"). With the cta and the latch drawn and extracted, the power-up testbench reads 1.69 us at tt, ss_cold and ff_hot, and the wake-up testbench 1.70 us at ss_cold. The threshold spread's 30 samples are drawn anew by the changed netlist and read 0.309 mV at ss_cold, so that row is missed (section "Threshold spread").

Gates parked at vss
-------------------

At the release ``hold_bias`` closes, and ``bias``, which the floating diode has taken to 0.83 V at ss_cold, shares its charge with the parked gates and falls to 0.03 V (wake-up testbench at ss_cold). The diode then pulls ``bias_gate`` up with its full drive, and the low ``bias`` runs ``bias_copy`` hard, so that ``vbn_gate`` overshoots. The last part of the return is the diode's own. Its time constant C/gm is about 0.85 us at tt: 6.9 pF on ``bias_gate`` (6.7 pF of A-source gate at its running level in a kit AC analysis, the wiring and comp_bias) over the diode's 8.2 uS at 0.49 uA. The error on ``bias_gate`` at the end of successive resets halves each conversion at tt (31, 15, 7.8 and 4.0 mV), which reads 0.72 us. At the end of the first valid conversion's reset the power-up testbench finds ``bias_gate`` 15 mV low at tt, 13 mV at ss_cold and 21 mV at ff_hot, and ``vbn_gate`` 49, 43 and 61 mV high. Two conversions later ``bias_gate`` is within 6 mV and ``vbn_gate`` within 16 mV. Every valid decision is right, the first included.

With the gates parked and the sink as it was, the power-up testbench read 1.69 us at every corner, and the wake-up testbench 1.70 us at tt and ff_hot. At ss_cold the wake-up testbench refused the first valid conversion, whose column moved by 0.102 mV without a step against the 0.1 mV that it allows.

The sink's bias copy
--------------------

Cause: since the sink's degeneration was raised to 0.4 V, the sink's bias copy needs about 0.6 V at ``bias`` to keep its cascode and copy device saturated, and ``bias`` runs at 0.53 V at ss_cold. A DC sweep of the sink at ss_cold puts the cascode's source at 0.52 V with ``bias`` at 0.53 V. In triode the cascode passes the reset kicks on ``bias`` through its gate capacitance onto ``ibias``, the gate line of the column's cascode. In the sink alone at ss_cold, a 36 mV step on ``bias`` moved ``ibias`` by 8 mV and ``col`` by up to 0.17 mV, and by 0.05 mV with the cascode's gate on a fixed source. Before the park, every 0 mV step of the wake-up testbench read 0.073 to 0.095 mV at ss_cold, and 0.044 mV in a copy of its deck with the copy's drain held at 0.54 V and the cta fed from an ideal current. With the gates parked, ``bias`` returns from below and sits lower through the first conversions, so the cascode is deeper in triode. The design failure note "Sink bias copy out of saturation at ss_cold" met the same fault with an earlier diode, before the degeneration was raised.

Fix: the copy has no cascode, and its drain is the ``bias`` port. It now couples to ``bias`` only through its drain overlap. In a DC sweep of the sink at ss_cold its current falls by 0.3 % from 0.53 V to 0.50 V on ``bias``. The 0 mV steps of the wake-up testbench read 0.049 to 0.059 mV at ss_cold. The first valid one after the power-down reads 0.059 mV, and the first valid one of the power-up testbench 0.057 mV. The nominal threshold at ss_cold falls from 0.591 mV to 0.550 mV, because the column's own movement in a conversion, which adds to every step, fell by about 0.04 mV.

At tt the copy's drain now sits on ``bias`` at 0.80 V, where the cascode's source sat at 0.57 V, so channel-length modulation raised the copy's current by about 0.4 %. The A and B currents at the end of reset rose by 0.4 % and 0.3 % and the running power by 0.018 uW. A copy resistor of L = 740 um (805 kOhm) in place of 736 um takes the current back. The A current at the end of reset is then 0.1 % below the earlier core's, and the running power 19.993 uW against its 19.998 uW.

Active power
------------

The column testbench took its power as the mean over the 16 conversions after the release from the operating point in power-down. That window includes the return of the floating gates from wherever they start, so the figure followed their starting level and not the running circuit. The earlier core's operating point left the gates above their running level, its A sources ran weak at first, and the one-pass testbench read 19.92 uW at tt. With the gates parked they start at vss and run strong at first, and the same window read 20.07 uW. The specification bounds the active power, which is that of the running column. The testbench now runs its 16-conversion pattern twice, counts the decisions of both passes, and takes the power over the second pass, conversions 17 to 32 after the release. From conversion 10 on, the vdd power of either core changes by less than 0.01 uW from one pass of the pattern to the next. At tt, with the cta and latch extracted, in the two-pass testbench:

=====================================================  ===================  =====================
Core                                                   Conversions 1 to 16  Conversions 17 to 32
=====================================================  ===================  =====================
Gates floating, copy with cascode (earlier core)       19.91 uW             19.998 uW
Gates parked, copy without cascode on 800 kOhm          20.07 uW             20.016 uW
Gates parked, copy without cascode on 805 kOhm (kept)   20.05 uW             19.993 uW
=====================================================  ===================  =====================

Before the window was changed, these attempts looked for power within the 16-conversion window, and none was kept:

- Sink current 2 % lower (its six output resistors at 376 um): 19.89 uW at tt, but the jot change at ff_hot rose from 0.032 mV to 0.038 mV against 0.04 mV, and at 4 % lower (384 um) to 0.045 mV.
- ``bias_copy`` at half its current (W = 0.8 um, with the ``vbn_local`` diode at L = 16 um): 21.13 uW at tt. At three quarters (W = 1.2 um, diode W = 0.75 um): 20.37 uW. Why both raised the power was not traced.
- The sink's bias copy at 0.45 uA (W = 0.9 um on 0.89 MOhm) and the bias diode at W = 3.6 um, at the same current density: 19.92 uW at tt. The A and B currents at the end of reset fell by 2 % and 1 %.
- The copy at 0.40 uA (W = 0.8 um on 1 MOhm) and the diode at W = 3.2 um: 19.75 uW at tt, the jot change at ff_hot 0.035 mV, and the A current at the end of reset 4.6 % lower at ss_cold. On the same draws its 30 threshold samples read 6 % more spread than the 0.45 uA copy's, 0.308 and 0.339 mV at tt and ss_cold against 0.295 and 0.320 mV.

Threshold spread
----------------

The threshold testbench's seeds give each device its draw in the netlist's order, so a netlist with devices added or removed draws every sample anew. Over 90 samples at ss_cold, one sample's threshold on the kept core correlates with the same sample's on the earlier core by 0.48 (``signoff sim signoff/hatchreadout.toml threshold --corner ss_cold --samples 90 -j 3`` on both).

==================================  ==============  ==============
Samples                             Earlier core    Kept core
==================================  ==============  ==============
1 to 30 at tt (the row)             0.241 mV        0.290 mV
1 to 30 at ss_cold (the row)        0.276 mV        0.309 mV
31 to 60 at ss_cold                 0.289 mV        0.244 mV
61 to 90 at ss_cold                 0.236 mV        0.248 mV
1 to 90 at ss_cold                  0.270 mV        0.277 mV
==================================  ==============  ==============

The two cores carry the same spread within the estimate's error, about 0.27 mV at ss_cold, and the running A current differs by 0.1 %. A 30-sample estimate of a 0.27 mV spread exceeds 0.3 mV about one time in six (chi-square with 29 degrees of freedom), and the kept core's 30 samples fall there. The row is missed at ss_cold with 0.309 mV and listed in signoff/pending. The margin that it lacks is the one that the design failure note "Threshold mismatch above its limit", section "Budgets on the drawn core", sets out.
