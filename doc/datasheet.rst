hatchreadout datasheet
======================

hatchreadout is one column of a photon-counting readout for a quanta image sensor on SKY130. Each column turns the difference between two interrogations of a binary jot, 0 mV or 1 mV on the column line, into a bit at 2 MS/s. The amplifier is an improved charge-transfer amplifier (CTA) with split gates, whose gain comes from CT over an explicit CO, and a replica CTA gives the latch a reference that carries the same tails and injections. A REF step through a 10 fF MIM capacitor places the threshold near 0.5 mV at the column, untrimmed. A StrongARM latch with isolated inputs and an SR stage holds the bit. The column has a power-down input and wakes within 2 us. A SystemVerilog sequencer, shared by all columns, drives the phases and the wake-up.

.. code-block:: text

    jot followers --+-- col ------------------------------------------+
    (testbench)     |                                                  |
                  sink <- ibias, power_down                  sampler (track gate)
                    |                                                  | top
                    +-- bias --> cta reset sources     +-- CS_P -- in_p -- MP --+           +--> latch --> dout
                                                       +-- CS_N -- in_n -- MN --+-- out ----+    (isolated inputs,
                                      REF -- CREF_P, CREF_N        A: CT_A  B: CT_B  CO     |     StrongARM + SR)
                                      replica: own clamps, CS', MP', MN', CT', CO' -- outr --+
    clk, rst_n, pd --> sequencer --> power_down, reset, clamp, precharge, track, init, transfer, strobe, valid

Pins
----

.. list-table:: Column
   :header-rows: 1
   :widths: 14 10 20 56

   * - Pin
     - Direction
     - Level
     - Description
   * - col
     - inout
     - 0.8 to 1.5 V
     - Column line from the jot source followers, biased by the column sink (6 uA)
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
     - CMOS, vdd
     - High: sink and reset currents off, ibias shunted, A and B parked at vout
   * - reset, clamp, precharge, track, strobe
     - input
     - CMOS, vdd
     - Phases from the sequencer
   * - dout
     - output
     - CMOS, vdd
     - Decision, high for a photoelectron (column fall of 1 mV), held by the SR stage until the next strobe
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - Shared by all columns

.. list-table:: Sequencer
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Description
   * - clk
     - input
     - 40 MHz, one slot of 25 ns a period
   * - rst_n
     - input
     - Asynchronous reset, low active, released through two flip-flops
   * - pd
     - input
     - Power-down request, through two flip-flops; the sequencer leaves reset powered down
   * - power_down, reset, clamp, precharge, track, strobe
     - output
     - Phases of every column
   * - transfer
     - output
     - Transfer gate of the selected jots and the REF step
   * - init
     - output
     - High for the conversion after the settling slots, whose decision is discarded
   * - valid
     - output
     - High for every conversion whose decision counts

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply vdd
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -20 C
     - 27 C
     - 85 C
   * - Conversion rate
     -
     - 2 MS/s
     -
   * - Column fall of a photoelectron
     -
     - 1 mV
     -
   * - Column load (line and 1000 jots)
     -
     - 2 pF
     -
   * - Level difference between the jots of successive conversions
     -
     -
     - 50 mV

The column may sit anywhere from 0.8 to 1.5 V, but the jots of successive conversions must lie close together. The testbenches alternate two jots whose followers differ by 30 mV and move each jot's level by up to 20 mV between its conversions, so successive jots differ by up to 50 mV, and every figure of this datasheet holds there. A larger difference can give wrong decisions, because the column must settle the whole change between the selection of the next jot and the opening of the clamps.

The sign-off corners are tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 C, resistors and capacitors low). The sequencer's outputs reach the columns through drivers of 1 kOhm with 1 ns edges in the testbenches.

Conversion
----------

A conversion is 20 slots of 25 ns.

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

In power-down the sequencer holds power_down, clamp and precharge high and the other phases low. Three clock edges after pd falls, power_down falls, and reset, clamp, precharge and track stay high for 28 slots. One init conversion follows, and valid rises for the conversions after it. The first valid decision lands 1.7 us after pd falls at every corner. In power-down the gates of the reset sources are parked at vss, so every release, after a power-up from 0 V, a long idle or a short power-down, starts from the same level. The gates return with the bias diode's time constant, about 0.7 us at tt. At the first valid conversion the A-source gate is still 13 to 21 mV below its running level and the B-sink gate 43 to 61 mV above it, so the first conversions run strong reset currents and draw more power, and every valid decision is right from the first (design failure note "Reset-source gates after a power-up").

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Cell
     - Contents
   * - sink
     - Cascoded 1:6 NMOS mirror from ibias with 0.4 V of res_high_po degeneration, 6 uA into the column, and a 0.5 uA copy, its drain on the bias port, that biases the cta. In power-down the mirror gates and ibias are grounded.
   * - sampler
     - Transmission gate col to top (track), its pfet in a well on col, and its local inverter.
   * - cta
     - Main and replica CTAs with split gates: CS_P and CS_N (0.5 pF each), CREF_P and CREF_N (10 fF), MP and MN (20/1 um), switched level shifters MPD and MND (1/2 um), CT_A (2.24 pF), CT_B (3.49 pF), CO (20 fF), clamps to vpre_p and vpre_n, out switch to vout, about 4 uA and 5 uA switched reset currents from sources matched by area (A sources 170/4 um, B sinks 12/8 um) on a local bias whose gates are parked at vss in power-down, a restore pfet on each A source's drain, and a pfet that holds in_n through the reset. Described in the cta design document.
   * - latch
     - StrongARM with inputs isolated at the strobe edge and clock-boosted input gates, a cross-quad input pair of 2/1.5 um halves, and a NAND SR stage. Cross-coupled pair and drain precharge at four times the area of the input side's devices. Offset sigma 2.71 mV at tt on the schematic and 3.17 mV on the extracted cell with the column's inputs (30 samples).
   * - sequencer
     - Slot counter and mode register with reset and pd synchronisers, 40 MHz, shared by all columns (rtl/sequencer.sv).

Characteristics
---------------

Every row of the specification and the project's own rows, with the worst figure over the row's corners. "Extracted core" means the cta and the latch drawn and extracted, with the sink and the track gate from their schematics. The column figures are from ``signoff sim signoff/hatchreadout.toml BENCH --corner tt,ss_cold,ff_hot`` on the commit that carries this table, and CI's ``signoff run`` of the same commit gives the same figures. The threshold spread is from 30 fixed-seed mismatch samples.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 10 14 22

   * - Row
     - Limit
     - Worst
     - Corner
     - From
     - Status
   * - Correct decisions, 0 mV and 1 mV steps, 2 MS/s
     - 100 %
     - 100 %
     - all
     - extracted core
     - met
   * - Decision threshold at the column
     - 0.3 to 0.7 mV
     - 0.372 mV
     - ff_hot
     - extracted core
     - met (0.490 mV at tt, 0.550 mV at ss_cold)
   * - Threshold mismatch sigma
     - 0.3 mV
     - 0.309 mV
     - ss_cold
     - extracted core
     - not met (0.290 mV at tt); 0.277 mV over 90 samples at ss_cold
   * - Input-referred noise
     - 0.12 mV
     - about 0.142 mV
     - ff_hot
     - schematic, CTA-node term from bench/block/cta_node_noise.py
     - not met (about 0.129 mV at tt), design review J1; the f·ΣCT estimate, which reads low, gives 0.114 mV on the extracted core
   * - Active power per column, sink included
     - 20 uW
     - 19.99 uW
     - tt
     - extracted core
     - met, running column (Supply current)
   * - Power-down current per column
     - 50 nA
     - 4.0 nA
     - ff_hot
     - extracted core
     - met
   * - Wake-up from pd release to the first correct decision
     - 2 us
     - 1.70 us
     - ss_cold
     - extracted core
     - met
   * - Wake-up from pd release to the first correct decision, after a power-up from 0 V
     - 2 us
     - 1.69 us
     - all
     - extracted core
     - met
   * - Model threshold against the transistors'
     - 0.1 mV
     - 0.006 mV
     - tt
     - model and extracted core
     - met
   * - Sequencer testbench and reset test, failures
     - 0
     - 0
     - none
     - RTL
     - met
   * - Sequencer worst slack, slow and fast, 5 % derate
     - 0 ns or more
     - 0.116 ns
     - fast
     - routed layout
     - met
   * - Sequencer routing, antenna and electrical violations
     - 0
     - 0
     - none
     - routed layout
     - met
   * - Threshold mismatch sigma (stretch)
     - 0.2 mV
     - 0.309 mV
     - ss_cold
     - extracted core
     - printed only (0.290 mV at tt)
   * - Model bit error rate, median column, 0.15 mV read noise (stretch)
     - 1 %
     - 0.270 %
     - tt
     - model
     - printed only
   * - Threshold difference between two jots (project row)
     - 0.04 mV
     - 0.032 mV
     - ff_hot
     - extracted core
     - met (0.0031 mV at tt, 0.023 mV at ss_cold)
   * - Model threshold inside the threshold window (project row)
     - 0.3 to 0.7 mV
     - 0.484 mV
     - tt
     - model
     - met

Two rows are missed, the input-referred noise and the threshold spread at ss_cold, and signoff/pending lists both. The spread's 30 fixed-seed samples read 0.309 mV at ss_cold and 0.290 mV at tt. Parking the reset-source gates changed the netlist, whose order gives each device its draw, so those samples are drawn anew. Over 90 samples at ss_cold the spread reads 0.277 mV, against 0.270 mV on the core before, and a 30-sample estimate of a spread of about 0.27 mV exceeds 0.3 mV about one time in six (design failure note "Reset-source gates after a power-up", section "Threshold spread"). The stretch row of 0.2 mV is not reached. The budgets set for the spread are partly missed on the drawn core (design failure note "Threshold mismatch above its limit", section "Budgets on the drawn core"), and the power leaves none of the 0.5 uW margin that was planned (section "Supply current"). The jot difference is also met at three of the four crossings of the ranges and missed at ff, 1.98 V, 85 C with high passives (design document "Crossings"), which signoff/pending lists. A transient run of the CTA-node noise with seeded shot noise across MP and MN reads 1.5 to 1.6 times the estimate's term, which puts the noise at about 0.129 mV at tt and 0.142 mV at ff_hot on the schematic against 0.12 mV (design review J1), so the noise row is missed. The noise testbench's 0.114 mV is its estimate with that term referred through f·ΣCT, which reads low, because a column fall moves only about half of f·ΣCT onto out. That figure is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. It adds the CTA-node noise of main and replica from the measured slope factors and settled fractions, the clamp kT/C of both gates of main and replica less the share that the first interrogation absorbs, the sink noise at the sampled node from .noise with double sampling from clamp release to strobe, and the kT/C of out and outr over the measured gain. The latch's own noise is not included. The jot follower's noise (59 uV at tt) belongs to the jot read noise.

Supply current
--------------

From the column testbench with the extracted core. The power is the mean over the second pass of its 16-conversion pattern, conversions 17 to 32 after the release, where the column runs; the other figures come from the first pass, conversions 1 to 16.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Power per column
     - 19.99 uW
     - 17.12 uW
     - 23.21 uW
   * - Peak precharge current from vdd
     - 96.6 uA
     - 76.2 uA
     - 134.3 uA
   * - Gain, out - outr per column fall
     - 19.7
     - 21.4
     - 16.3

The specification bounds active power at tt only. At tt the 19.99 uW splits into 10.73 uW for the sink current through the jot follower, 7.27 uW from vdd, 1.80 uW for ibias, 0.15 uW from vout and 0.04 uW from vpre_p, vpre_n and ref, each the magnitude of that source's mean power. That leaves 0.007 uW under the limit. Over conversions 1 to 16 the same run reads 20.05 uW, because power-down parks the reset-source gates at vss and the A sources and B sinks run strong while the gates return: vdd delivers 8.37 uW in the first valid conversion and comes within 0.05 uW of its running 7.27 uW by the fifth. The peak precharge current is the vdd current averaged over 5 ns, its highest value in slots 0 to 9 of each conversion of the first pass. It was 35 uA at tt with the earlier reset sources. The restore pfets now pull the A sources' drains back to vdd when reset ends, about 0.1 pC each within a few ns (hand estimate, not separated in the run).

Area
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Size
   * - cta (main and replica, with the capacitor array), drawn
     - 66,776 um2
     - 249.9 um x 267.2 um
   * - latch, drawn
     - 416 um2
     - 23.2 um x 17.9 um
   * - sink and sampler, not drawn
     - about 3,000 um2, estimated
     -
   * - column
     - about 70,000 um2
     -
   * - sequencer, routed by the flow testbench (flow/run.py), shared by all columns
     - 3,600 um2 (core 2,432 um2, 98 cells)
     - 60 um x 60 um

The sink and the sampler are not drawn. Their estimate is 3,542 um of 0.35 um res_high_po at a 0.75 um pitch (2,660 um2) and the devices' diffusion, so the column's area is an estimate too.

Plots
-----

Each plot is made by a committed script from the run that it names.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Plot
     - Run
     - Script
   * - transfer.png, out - outr at the strobe against the column fall at the three corners
     - ``signoff sim signoff/plots/plots.toml transfer --corner tt,ss_cold,ff_hot``, extracted core
     - ``python3 -m hatchreadout.plot transfer``
   * - threshold.png, threshold over mismatch
     - ``signoff sim signoff/hatchreadout.toml threshold --corner CORNER --samples 30 -j 3`` at tt and at ss_cold, extracted core
     - ``python3 -m hatchreadout.plot threshold``
   * - wakeup.png, wake-up from power-down at ss_cold
     - ``signoff sim signoff/hatchreadout.toml wakeup --corner ss_cold``, extracted core
     - ``python3 -m hatchreadout.plot wakeup``
   * - model_ber.png, bit error rate against read noise and threshold spread
     - ``make model-records``, model fed by the extracted core
     - ``python3 -m hatchreadout.records``
   * - cta_layout.png, latch_layout.png
     - ``make layout``
     - ``make layout-plots`` (layout/plot.py)
   * - column_tt.png, col, A and B, out - outr and dout over the 32 conversions at tt
     - ``signoff sim signoff/hatchreadout.toml column --corner tt``
     - ``python3 -m hatchreadout.plot column``

``make datasheet-plots`` runs the first three and redraws them. Between column falls of -0.5 and 1.5 mV, out - outr lies within 0.32 mV of its fitted line at tt, 0.81 mV at ss_cold and 0.39 mV at ff_hot, and the circles mark the conversions that decided 1. At ss_cold the largest residual is the first valid conversion's, which comes while the reset-source gates return from vss; the next conversion without a fall lies 0.62 mV above the line. The wake-up plot shows ``bias`` falling from the 0.83 V to which its diode floats in power-down to 0.03 V as soon as the hold switch joins it to the parked gates at the release, its return, the init conversion, and valid decisions from 1.7 us.

Model
-----

The error and noise model (design document "Error and noise model") predicts the threshold from the REF step, CREF/CS and the out-referred offsets over the gain, and the bit error rate from the threshold and the noise. At tt it places the threshold at 0.484 mV against the transistors' 0.490 mV, and gives an error rate of 0.270 % for a column at its median threshold with 0.15 mV rms read noise (``signoff sim signoff/hatchreadout.toml model --corner CORNER`` at the three corners and ``python3 -m hatchreadout.records`` on that run, as ``make model-records`` does, model fed by the extracted core). An array of untrimmed columns errs more often, because of the spread of thresholds: 7.1 % at tt with the measured 0.290 mV sigma around the model's threshold, 8.0 % at ss_cold with 0.309 mV (6.3 % with the 0.277 mV of 90 samples), and 7.6 % at the specification's 0.3 mV around 0.5 mV (``model.population_bit_error_rate`` with the corner's model threshold and circuit noise from the same run). A spread of 0.59 mV, measured on an earlier drawn core at tt, gives about 21 %.
