Error and noise model
=====================

The model (hatchreadout/model.py) predicts the decision threshold, the input-referred noise and the bit error rate of one column from figures of block runs. The ``model`` testbench (hatchreadout/model_bench.py) makes those runs at the corner it is given, with the cta and the latch extracted from their layouts, feeds the model, and holds its threshold against the threshold that the transistors find in the same corner.

Threshold
---------

A column fall is positive, a photoelectron being a fall of 1 mV. At the strobe, out - outr rises with the column fall by the gain G, and the REF step cancels a fall x_REF, so the latch decides 1 once

.. math::

   G\,(x - x_\mathrm{REF}) + V_\mathrm{out} > V_\mathrm{latch}

and the threshold is

.. math::

   x_\mathrm{th} = x_\mathrm{REF} + \frac{V_\mathrm{latch} - V_\mathrm{out}}{G},
   \qquad
   x_\mathrm{REF} = V_\mathrm{STEP}\,\frac{C_\mathrm{REF}}{C_S}\,\frac{T_w}{T_w - t_d}

where V_out is out - outr at zero column step without the REF step, and V_latch is the latch's input offset. The REF step reaches the gates within a nanosecond of the transfer edge, while the column step arrives through the jot follower, the 2 pF line and the track gate a mean time t_d later. The charge that a gate step moves onto out by the strobe falls linearly with its arrival time, so over the window T_w from the transfer to the strobe the column step is transferred by (T_w - t_d)/T_w of what the REF step is. G is measured from column steps and carries that loss, and the REF term is raised by T_w/(T_w - t_d) to match. t_d is read from ``top`` in the idle run as the integral of the unreached part of each 1 mV step from the transfer to the strobe. CREF and CS are the capacitance between ``ref`` and the two gates and between ``top`` and the two gates, read from the cta netlist: the MIM capacitors at the corner's capacitance and any extracted wiring between the same nodes. The gate, drain and wiring capacitance of each gate node divides the REF step and the column step alike, so it drops out of the ratio.

The spread of the threshold over mismatch is the quadrature sum of the shares of the devices at the column (``threshold_sigma_mv``), as measured by bench/block/cta_shares.py.

Noise and error rate
--------------------

The circuit's input-referred noise is the quadrature sum of the noise testbench's terms (CTA nodes, clamp, sink and output). It adds to the jot's read noise to give the total noise σ. With a threshold x_th, a photoelectron is missed with probability Φ((x_th - 1 mV)/σ), and a jot with no photoelectron is counted with probability Q(x_th/σ). The bit error rate weighs the two by the share of jots that hold a photoelectron, a half unless stated. For a population of columns, the rate is averaged over a normal spread of thresholds about the median by Gauss-Hermite quadrature.

Block runs
----------

The ``model`` testbench is a signoff command testbench that lists the four cells in ``cell``, so signoff hands it the corner's model header and the cells' netlists. It makes its own runs in its run folder and shares no results with the other testbenches.

================  =====================================================  ===========================================
Run               Deck                                                   Figures
================  =====================================================  ===========================================
noise             the noise testbench                                    noise terms
idle              the noise testbench with the REF step set to 0         G and V_out, from 0 mV and 1 mV steps
latch             the extracted latch, inputs at the out level, each on  V_latch, by bisection to 1.2 uV
                  the cta's load on ``out`` behind 1 MOhm
search            the threshold testbench                                the transistors' threshold
================  =====================================================  ===========================================

It prints threshold_error_mv, the magnitude of the difference between the model's threshold and the transistors', held to 0.1 mV at tt by the specification, and ber_percent, the error rate of a median-threshold column with 0.15 mV rms read noise, a stretch row. It also prints model_threshold_mv, held to the threshold row's window at tt, so that the planted fault with CREF drawn twice its size shows up in the model as well as in the transistors.

Agreement
---------

The ``model`` testbench was run at the three corners (``signoff sim signoff/hatchreadout.toml model --corner CORNER``) with the cta and the latch extracted:

=========  ======  ======  ======  ======  ========  ======  ===========  ==========  =======
Corner     G       V_out   V_lat   t_d     REF term  Model   Transistors  Difference  Noise
=========  ======  ======  ======  ======  ========  ======  ===========  ==========  =======
tt         19.78   0.21    -0.34   27.1    0.512     0.484   0.490        -0.006      0.098
ss_cold    22.31   -0.58   -0.64   24.6    0.534     0.531   0.550        -0.019      0.084
ff_hot     15.76   1.88    0.00    28.9    0.488     0.369   0.372        -0.003      0.114
=========  ======  ======  ======  ======  ========  ======  ===========  ==========  =======

V_out and V_latch (V_lat) are in mV at out, t_d in ns of a 198 ns window, and the thresholds, the REF term and the noise in mV at the column. The table is from ``signoff sim signoff/hatchreadout.toml model --corner tt,ss_cold,ff_hot -j 3``, as ``make model-records`` runs it, on the core with the reset sources matched by area and their gates parked in power-down. The idle and search runs start from the release, so their first conversions come while the reset-source gates return from vss. The specification compares the model with the transistors at tt alone, where it is within 0.006 mV. On the core before the gates were parked the same runs gave differences of +0.035, +0.012 and +0.047 mV, with V_out at -0.52, -2.11 and 1.06 mV. Without the arrival term the differences were -0.049, +0.039 and -0.093 mV on the core before the reset clamp of in_n.

Records
-------

The records below are from the model alone, with the figures of ``make model-records`` (the three corners of the agreement table above), and are printed by ``python3 -m hatchreadout.records``. At each corner the threshold is the model's and the circuit noise is that corner's.

===============  ==========  ==========  ==========
Read noise (mV)  tt          ss_cold     ff_hot
===============  ==========  ==========  ==========
0.05             0.000323 %  4.41e-05 %  0.0742 %
0.10             0.019 %     0.00964 %   0.372 %
0.15             0.27 %      0.211 %     1.27 %
0.20             1.25 %      1.13 %      2.87 %
0.25             3.15 %      2.99 %      5.02 %
0.30             5.67 %      5.52 %      7.49 %
===============  ==========  ==========  ==========

The error rate of a population of columns, with 0.15 mV read noise and the circuit noise at tt, against the median threshold and the spread of thresholds over columns:

=====================  =============  =============  =============  =============
Median threshold (mV)  Spread 0.0 mV  Spread 0.2 mV  Spread 0.3 mV  Spread 0.6 mV
=====================  =============  =============  =============  =============
0.3                    2.35 %         6.82 %         10.9 %         22.4 %
0.4                    0.656 %        4.04 %         8.45 %         21.5 %
0.5                    0.261 %        3.12 %         7.62 %         21.2 %
0.6                    0.656 %        4.04 %         8.45 %         21.5 %
0.7                    2.35 %         6.82 %         10.9 %         22.4 %
=====================  =============  =============  =============  =============

A single column at its median threshold meets the stretch row's 1 % at tt and ss_cold, and misses it at ff_hot, where the model's threshold sits at 0.369 mV, but the spread of untrimmed thresholds dominates the error rate of an array. At the spread measured on the extracted core, 0.290 mV at tt and 0.309 mV at ss_cold with the row's 30 samples, a population of columns errs on 7.1 % and 8.0 % of jots around each corner's model threshold, and at the 0.3 mV limit of the specification around 0.5 mV on 7.6 % (``model.population_bit_error_rate`` with the figures above). The earlier drawn core, whose spread was 0.59 to 0.87 mV at tt, erred on more than 21 %. The plot model_ber.png beside this document shows both records.
