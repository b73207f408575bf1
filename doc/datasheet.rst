hatchreadout datasheet
======================

hatchreadout is one column of a photon-counting readout for a quanta image sensor on SKY130. It turns the difference between two interrogations of a jot, 0 mV or 1 mV on the column line, into a bit at 2 MS/s with an improved charge-transfer amplifier (CTA) with split gates, a replica CTA and a StrongARM latch with isolated inputs. The figures here are simulated with the cta and the latch drawn and extracted, and with the sink and the track gate from their schematics.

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
   * - vpre_p
     - input
     - 0.20 V
     - Clamp level of MP's gate, fixed over corners
   * - vpre_n
     - input
     - 0.97 V
     - Clamp level of MN's gate, fixed over corners
   * - vout
     - input
     - 0.78 V
     - Precharge level of out and outr, fixed over corners
   * - ref
     - input
     - 0.75 V, step of 21 mV
     - Reference step at the transfer, through CREF_P and CREF_N
   * - power_down
     - input
     - logic
     - High: sink and reset currents off, ibias shunted, A and B parked at vout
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
   * - 4-5
     - 0
     - 1
     - 1
     - 1
     - 0
     - 0
   * - 6-7
     - 0
     - 0
     - 1
     - 1
     - 0
     - 0
   * - 8
     - 0
     - 0
     - 0
     - 1
     - 0
     - 0
   * - 9-16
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
     - 1
     - 0
     - 1
     - 0
     - 1

In power-down the sequencer holds power_down, clamp and precharge high and the other phases low. After pd falls it waits two clock edges in its synchroniser, holds reset, clamp, precharge and track high for 28 slots, runs one init conversion, and raises valid for the conversions that follow.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
   * - sink
     - Cascoded 1:6 NMOS mirror from ibias with 0.4 V of res_high_po degeneration, 6 uA into the column, and a cascoded 0.5 uA copy that biases the cta. In power-down the mirror gates and ibias are grounded.
   * - sampler
     - Transmission gate col to top (track), its pfet in a well on col, and its local inverter.
   * - cta
     - Main and replica CTAs with split gates: CS_P and CS_N (0.5 pF each), CREF_P and CREF_N (10 fF), MP and MN (20/1 um), switched level shifters MPD and MND (1/2 um), CT_A (2.24 pF), CT_B (3.49 pF), CO (20 fF), clamps to vpre_p and vpre_n, out switch to vout, 6 uA and 4 uA switched reset currents from a local bias. Described in the cta design document.
   * - latch
     - StrongARM with inputs isolated at the strobe edge and clock-boosted input gates, a cross-quad input pair of 2/1.5 um halves, and a NAND SR stage. Offset sigma 3.44 mV at tt (30 samples, schematic).

.. list-table::
   :header-rows: 1

   * - Drawn cell
     - Area
   * - cta
     - 51,605 um2
   * - latch
     - 392 um2

Results
-------

Runs of ``signoff sim signoff/hatchreadout.toml BENCH --corner CORNER``, with the cta and the latch drawn and extracted. The limits are the specification's. A figure at a corner that the specification does not name is printed for reference.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Correct decisions
     - 100 %
     - 100 %
     - 100 %
     - 100 %
   * - Decision threshold
     - 0.3 to 0.7 mV
     - 0.565 mV
     - 0.445 mV
     - 0.594 mV
   * - Threshold mismatch sigma, 30 samples
     - 0.3 mV
     - 0.59 mV
     - 0.75 mV
     - specified at tt and ss_cold
   * - Input-referred noise (estimate)
     - 0.12 mV
     - 0.101 mV
     - 0.088 mV
     - 0.117 mV
   * - Active power
     - 20 uW
     - 19.08 uW
     - 16.60 uW (reference)
     - 21.92 uW (reference)
   * - Power-down current
     - 50 nA
     - specified at ff_hot
     - specified at ff_hot
     - 4.8 nA
   * - Wake-up to the first correct decision
     - 2 us
     - specified at ss_cold
     - 1.70 us
     - specified at ss_cold
   * - Threshold difference between jots (project row)
     - 0.04 mV
     - 0.0002 mV
     - 0.069 mV
     - 0.041 mV

The noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds the CTA-node noise of main and replica from the measured slope factors and settled fractions, the clamp kT/C of both gates of main and replica less the share that the first interrogation absorbs, the sink noise at the sampled node from .noise with double sampling from clamp release to strobe, and the kT/C of out and outr over the measured gain. The latch's own noise is not included. The jot follower's noise (59 uV at tt) belongs to the jot read noise and is printed beside the estimate.

At tt the 19.08 uW splits into 10.7 uW for the sink current through the jot follower, 6.4 uW from vdd, 1.8 uW for ibias and 0.1 uW from the three level sources.

The column plot (column_tt.png beside this document) shows col, A and B, out - outr and dout over the 16 conversions of the column testbench at tt. It is drawn by ``python3 -m hatchreadout.plot`` from that run's column.dat.
