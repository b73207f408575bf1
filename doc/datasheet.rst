hatchreadout datasheet
======================

hatchreadout is one column of a photon-counting readout for a quanta image sensor on SKY130. It turns the difference between two interrogations of a jot, 0 mV or 1 mV on the column line, into a bit at 2 MS/s with an improved charge-transfer amplifier (CTA), a replica CTA and a StrongARM latch. Every figure here is from the schematic with junction areas and estimated wire loads. No block is drawn yet, so there is no area and no extracted figure.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Description
   * - col
     - inout
     - 0.8 to 1.5 V
     - Column line from the jot source followers, biased by the column sink
   * - ibias
     - input
     - 1 uA
     - Bias current into the column, from a bias generator that power-down also turns off
   * - vpre
     - input
     - 0.75 V
     - Precharge reference, fixed over corners
   * - ref
     - input
     - 0.75 V, step of 50 mV
     - Reference step at the transfer, through Cref onto in
   * - power_down
     - input
     - logic
     - High: sink and reset currents off, ibias shunted, A, B, in and out parked at vpre
   * - reset, clamp, precharge, track, strobe
     - input
     - logic
     - Phases from the sequencer
   * - dout
     - output
     - logic
     - Decision, high for a photoelectron (column step of -1 mV)
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - Shared by all columns

The sequencer's outputs init and transfer do not enter the column. transfer drives the jot transfer gate and the REF step, and init marks the discarded conversion for the readout logic.

Conversion
----------

A conversion is 20 slots of 25 ns (clk at 40 MHz).

.. list-table::
   :header-rows: 1

   * - Slots
     - reset
     - clamp
     - precharge
     - track
     - transfer
     - strobe
   * - 0-3
     - 1
     - 1
     - 1
     - 1
     - 0
     - 0
   * - 4-6
     - 0
     - 1
     - 1
     - 1
     - 0
     - 0
   * - 7-9
     - 0
     - 0
     - 1
     - 1
     - 0
     - 0
   * - 10
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
   * - 11-16
     - 0
     - 0
     - 0
     - 1
     - 1
     - 0
   * - 17
     - 0
     - 0
     - 0
     - 1
     - 1
     - 1
   * - 18-19
     - 0
     - 0
     - 0
     - 0
     - 0
     - 1

In power-down the sequencer holds power_down, clamp and precharge high and the other phases low. After pd falls it waits two clock edges in its synchroniser, holds reset, clamp, precharge and track high for 20 slots, runs one init conversion, and raises valid for the conversions that follow.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - sink
     - Cascoded 1:4 NMOS mirror from ibias with 0.1 V of res_high_po degeneration, 4 uA into the column, and a cascoded 0.5 uA copy that biases the cta. In power-down the mirror gates and ibias are grounded.
   * - sampler
     - Transmission gate col to top (track) with its pfet well on col, transmission gate in to vpre (clamp), local inverters.
   * - cta
     - CS (1 pF), Cref (10 fF), MP (40/0.18 um), MN (40/0.25 um), MPD and MND to vpre, CT_A (1.45 pF), CT_B (3 pF), the out switch, switched reset currents of about 8 uA, parking switches, and the replica with its own clamp. A local bias copies the sink unit from the 0.5 uA input.
   * - latch
     - StrongARM with a 4/1 um NMOS input pair and a clocked tail, and a NAND SR stage. Offset sigma 2.6 mV at tt in a 30-sample block run.

Results
-------

Runs of ``signoff sim signoff/hatchreadout.toml BENCH --corner CORNER`` on the schematic. The limits are the specification's.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Correct decisions (column)
     - 100 %
     - 81.25 %
     - 100 %
     - 100 %
   * - Threshold, referred to the column (threshold)
     - 0.567 mV
     - 0.319 mV
     - 0.544 mV
     - 0.3 to 0.7 mV
   * - Noise estimate (noise)
     - 0.123 mV
     - 0.109 mV
     - 0.143 mV
     - 0.12 mV
   * - Active power, sink included (column)
     - 19.7 uW
     - 14.9 uW
     - 23.0 uW
     - 20 uW at tt
   * - Peak precharge current, 5 ns average (column)
     - 32.5 uA
     - 41.0 uA
     - 43.4 uA
     - reported
   * - Power-down current (powerdown)
     - 2.1 nA
     - 1.8 nA
     - 4.9 nA
     - 50 nA at ff_hot
   * - Wake-up to the first correct decision (wakeup)
     - 1.50 us
     - no figure
     - not run
     - 2 us at ss_cold
   * - Charge-transfer gain, out - outr per mV (column)
     - 13.1
     - 10.8
     - 10.5
     - planned 40

.. figure:: column_tt.png

   The column testbench at tt on the schematic (``signoff sim signoff/hatchreadout.toml column --corner tt``): the column with the two alternating jots, A and B of the main CTA, out - outr at the strobe and dout over the wake-up, the init conversion and 16 conversions. The plot is made from that run's column.dat by ``python3 -m hatchreadout.plot``.

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds the CTA-node noise of main and replica from the measured slope factors and settled fractions, the clamp kT/C of main and replica less the share that the first interrogation absorbs, the sink noise at the column from .noise with double sampling from clamp release to strobe, and the kT/C of out and outr over the measured gain. The latch's own noise is not included. The jot follower's noise (59 uV at tt) belongs to the jot read noise and is printed beside the estimate.

At tt the 19.7 uW splits into 10.6 uW from vdd, 7.1 uW for the sink current through the jot follower, 1.8 uW for ibias and 0.2 uW from vpre. The figures at ss_cold show the open faults of doc/failures/reset-headroom.rst. The power at ff_hot is printed for reference only, because the specification states active power at typical.
