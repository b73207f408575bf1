Sequencer flow
==============

Fanout count crashing OpenROAD
------------------------------

The first timing script counted the fanout violations with ``sta::max_fanout_violation_count``, as the flow's own metrics report does. In a session of its own on the routed sequencer (OpenROAD 26Q2, one corner's Liberty, SPEF read) the call stopped OpenROAD with signal 11 in ``sta::CheckFanouts::check`` whenever a slack had been computed before it, with or without a fanout limit in the SDC. Called before any slack, right after the slew and capacitance counts, it returned 0. flow/timing.tcl now counts the ``(VIOLATED)`` rows of ``report_check_types -violators`` for slew, capacitance and fanout alike, and fails when the fanout report has no limit to check. A crash of the session still makes ``flow/run.py`` exit 1, so it can never print a count of zero.

Clock tree over the fanout limit
--------------------------------

The kit's Liberty carries no fanout limit, so the fanout check had nothing to judge until the SDC set one (``set_max_fanout 10``). Timed against that SDC, the layout of the first flow run, made without the limit, had two nets over it: the clock tree's leaf buffer ``clkbuf_1_0__f_clk`` with 13 sinks and a placement buffer with 11. The flow's repair reads the limit from the SDC for signal nets, but the clock tree builder clusters its sinks by its own size, so ``CTS_CLUSTER_SIZE = 10`` was added to flow/config.mk. ``make flow`` then gave no fanout violation at either corner.

Die area from the wrong accessor
--------------------------------

The first flow/timing.tcl asked the block for ``getDieBox``, which odb does not have, and the session exited 1 after printing the slacks and counts. The script uses ``getDieArea``. The failure reached ``flow/run.py`` as a failed timing session, as it must.
