First cta layout
================

Top cell named after its path
-----------------------------

The first build of layout/cta.tcl saved the cell as ``build/layout/cta`` before writing the GDS, and Magic renamed the cell to that path. ``signoff extract signoff/cta.toml cta`` then stopped with "build/layout/cta.gds has no cell cta with shapes; its top cells are build/layout/cta". The script now writes the GDS alone, with the top cell ``cta``.

Area row without a bench
------------------------

A configuration whose one row was ``cta.area_um2`` failed in ``signoff run signoff/cta.toml`` with "ERROR spec: no binding row is measured by a bench", because a drawn analog block must be simulated after extraction. The row is now the power-down current of the extracted cta (bench/cta_leakage.sp), and the area is still printed as a figure of the LVS check.

Column step check with the extracted cta
----------------------------------------

``signoff sim signoff/hatchreadout.toml column --corner tt -j 1`` with the extracted cta stopped in the column post with "conversion 0: column step -0.6914 mV, intended 0.0 mV". The same command with ``--schematic`` stopped on "conversion 1: column step -0.8962 mV, intended -1.0 mV", so the column step check already fails at tt on the schematic and the layout is not its first cause. The extraction adds about 70 to 110 fF of wiring on ``top``, ``in_p`` and ``in_n``, which loads the column further. This stays open until the column settles on the schematic.

Second cta layout
=================

Bottom-plate buses on the pfet trunk vias
-----------------------------------------

With the compensation capacitors added, the bottom-plate channel under the coupling row grew to seven metal3 buses and reached down to the metal3 landings of the pfet trunk vias. ``signoff extract signoff/cta.toml cta`` reported "port vpre_n also has 1 cap_mim_m3_1 bottom plate ... unmatched nets of the schematic: reset_b", a short of reset_b to vpre_n. The coupling row now starts 4 um higher.

CO beside its strap
-------------------

The first placement of CO 3.1 um from the metal3 strap of ``out`` failed ``signoff run signoff/cta.toml`` with capm.2b_a in KLayout and "MiM cap spacing to unrelated metal3 < 1.34um (capm.11)" in Magic. CO now stands 4.2 um from the strap.

Gate buses beside switching nets
--------------------------------

With the gate nets in alphabetical bus order, ``in_n`` ran beside ``clamp_b`` (18 fF) and ``in_n_replica`` beside ``level_n`` (16 fF), with nothing alike on the other side. ``signoff sim signoff/hatchreadout.toml column --corner tt -j 1`` on the extracted cta stopped with "conversion 0: column step -0.1270 mV, intended 0.0 mV", and at ss_cold it gave 50 % correct with ``out`` about 280 mV under ``outr`` at the strobe. The gate nets now take the last tracks, each after an empty one, and the column step check passes at tt (+0.02 to +0.03 mV).

Main and replica out of balance
-------------------------------

After that fix the column on the extracted cta still gave 50 % correct at tt, ss_cold and ff_hot, with offsets of 4.5 to 7.6 mV and gains of 13.6 to 16.0 (schematic: 100 %, 0.55 to 0.61 mV, 18.8 to 23.4). At the end of reset ``a`` was 3 mV under ``a_replica`` at tt, and ``out`` ended 70 to 90 mV under ``outr`` at the strobe. The cause was the drawing, not the extraction. Main and replica were interleaved on shared buses and trunks, so each net of one had other neighbours and other bus lengths than its twin. The extracted couplings differed by up to 18 fF on the level and switch nets, ``in_n`` to vpre_n was 15.5 fF against 7.1 fF, and ``a`` to ``b`` was 63 fF against 69 fF. The ``a`` to ``b`` coupling came from the metal5 tracks of each tail row, which crossed the units of the other tail, and from the vertical neighbours in the mixed rows.

Main is now drawn once and mirrored into the replica, each half with its own tail array, trunks and capacitors. Every row of a tail array holds one tail, with a vss screen on metal4 between the rows. layout/compare_twins.py shows under 0.01 fF of difference on every twin net of the extracted cta, and ``a`` to ``b`` is 6 fF.

Coupling and reference plates in the old order
----------------------------------------------

With the gate nodes moved to the top plates in the schematic, the second layout failed ``signoff extract signoff/cta.toml cta`` with "in the layout, port top lacks 2 cap_mim_m3_1 bottom plate and also has 2 cap_mim_m3_1 top plate". The coupling and reference capacitors of main now take ``in_p`` and ``in_n`` on their top plates and ``top`` and ``ref`` on their bottom plates.

Reset currents kicked by the shared buses
-----------------------------------------

In the first mirrored drawing the shared buses ran the whole width of the cell beside each other, and ``vbn_local`` took 38 fF from reset_b and 36 fF from precharge_b, and ``bias`` 37 fF from reset. The column on the extracted cta then gave 50 % correct at tt with a gain of 1.3. B reset to 0.42 V, its tail moved only 23 mV during the transfer against 57 mV on A, and ``out`` and ``outr`` rose to 1.08 V by the strobe, where MP leaves saturation. With ``bias`` and ``vbn_local`` between quiet nets and empty tracks, B resets to 0.39 V and the column decides 100 % at tt with an offset of 0.76 mV, but the gain is still 10.6 against 20.2 on the schematic and ``out`` still rises to about 0.92 V by the strobe. The remaining couplings are ``bias`` to reset (24 fF) and ``vbn_local`` to precharge_b (20 fF), and the inverters now drive about 190 fF each, which adds about 2.8 uW on vdd. The third layout places the shared devices between the halves.

Third cta layout
================

Bias capacitor beside its reset tap
-----------------------------------

The first placement of xcomp_bias, 5 um under the reset_b bus, failed ``signoff run signoff/cta.toml`` with "capm.2b_a : min. spacing between met3_bot_plate and met3 : 1.2um", between its bottom plate and the metal3 landing of its own reset tap. Both compensation capacitors now stand 4 um under the reset_b bus.

Column step at ff_hot
---------------------

With the shared devices on the axis, the reset levels of the extracted column match the schematic at tt (A 1.222 V, B 0.335 V), and ``bias`` and ``vbn_local`` take at most 0.07 fF from any switching net besides the fringe of their compensation capacitors. The column decides 100 % at tt and ss_cold. At ff_hot, ``signoff sim signoff/hatchreadout.toml column --corner ff_hot -j 1`` stops with "conversion 0: column step 0.1021 mV, intended 0.0 mV". Every step of that run is 0.10 mV above its intended size, against 0.07 mV on the schematic, and the tolerance is 0.1 mV. The same netlist run by hand gives the same steps with the schematic latch, without the ``ref`` to ``top`` coupling and without the ``bias`` to reset coupling. Without the couplings of ``a``, ``b`` and ``out`` to ``in_p`` and ``in_n`` (2.1 to 2.6 fF, 1.1 fF and 1.2 to 1.7 fF) the steps drop to 0.095 to 0.105 mV. The excess is therefore spread over the wiring of the halves, which this layout did not change, and it grows with the gain. This stays open.

Gain and power against the schematic
------------------------------------

The extracted column at tt gives a gain of 13.9 and 19.5 uW, against 20.2 and 18.0 uW on the schematic. With the extracted cta and the schematic latch in the same deck, run by hand, the gain is 15.2 and the power 18.75 uW, so the drawn latch costs about 0.8 uW and a tenth of the gain. The rest of the gain is lost to the wiring of ``out`` (26.8 fF, CO is 43 fF) and of the gate nodes. The inverters now drive 27 to 30 fF each instead of about 190 fF. This stays open.

Wider out switches in the drawn column
--------------------------------------

With the out switches at 4 um (for ss_cold mismatch) the extracted column stops on its column step check at tt ("conversion 1: column step -0.8985 mV, intended -1.0 mV") and at ff_hot ("conversion 0: column step 0.1135 mV, intended 0.0 mV"), and decides 100 % at ss_cold with a gain of 14.7 against 20.6 on the schematic (``signoff sim signoff/hatchreadout.toml column``, drawn cta and latch). Sampled slot by slot, the column dips by about 0.1 mV when precharge opens at slot 8 and has not recovered when the step is read 2 ns before the transfer at slot 9. The column testbenches of signoff/hatchreadout.toml therefore simulated the cta from its schematic, with the drawn latch, until the fixes of the fourth layout below.

Fourth cta layout
=================

Precharge kick on the column
----------------------------

Read slot by slot (``signoff sim signoff/hatchreadout.toml column --corner tt -j 1``, drawn cta and latch), the precharge edge at slot 8 kicked the column down by 0.18 mV, against 0.07 mV with the schematic cta, and the column recovers with a time constant of about 18 ns. The step check read the column 2 ns before the transfer at slot 9, where 0.03 to 0.04 mV of that kick was still left, and a further 0.06 mV of slow column settling is common to both cells. The couplings behind the extra kick were precharge to ``in_n`` (0.20 fF), precharge_b to ``in_p`` (0.06 fF) and the 16 mV dip of ``out`` at the release through 2.9 fF of wiring to the gates. A copy of the extracted netlist with only the precharge and precharge_b couplings of the gates moved to vss read steps within 0.076 to 0.085 mV of their intended sizes at tt. With every coupling of the gates to a switching net, ``out``, ``a`` or ``b`` moved to vss, the steps read within 0.065 to 0.076 mV.

Two changes were made to the drawing. In every transistor channel, ``in_p`` and ``in_n`` now each follow a vss shield track instead of an empty one, which lowers ``in_n`` to reset from 0.86 fF to 0.33 fF. The out switches now stand behind the level shifters in their rows instead of beside MP and MN, which removes precharge_b from ``in_p`` (under 0.05 fF) and lowers precharge on ``in_n`` to 0.14 fF. With the shields alone the column still stopped on "conversion 1: column step -0.8994 mV, intended -1.0 mV" at tt. Moving the out switches leaves the net charge that the precharge edges put on the two gates about the same (0.14 fF on ``in_n`` from the falling edge, against 0.20 fF less 0.06 fF on ``in_p`` from the rising edge before), and the column was not run on that drawing with the old read.

The step check was then corrected. It read the column from 2 ns before the transfer edge because the transfer was once the first edge after the clamps and the precharge release. Since the transfer moved to slot 9, one slot after the precharge release, that read falls inside the recovery of the precharge kick and counts the recovery as part of the step. ``out`` integrates from the precharge release, so the step is now read from 2 ns before the precharge edge to 2 ns before the strobe, which is the column change that the cta amplifies. The threshold testbench reads its column falls the same way. The tolerance of 0.1 mV is unchanged. With both fixes the drawn column passes the check at tt, ss_cold and ff_hot, with the steps 0.065 to 0.073 mV, 0.035 to 0.043 mV and 0.072 to 0.086 mV above their intended sizes (column testbench with the final sink).

CO against the wiring of out
----------------------------

With CO at 43 fF the drawn column gave gains of 13.9, 14.5 and 12.4 at tt, ss_cold and ff_hot, against 18.6, 19.7 and 16.4 with the schematic cta. ``out`` carries 27.8 fF of wiring in the drawing, and MP and MN are drawn as two devices each, so their drains on ``out`` have twice the area of the schematic's two-finger device. CO is now 3 um square (about 20 fF) in schematic and drawing, and the drawn column gives 16.5, 17.5 and 14.1.

Threshold with the reference wiring
-----------------------------------

The reference capacitors take about 1 fF of wiring from ``ref`` onto each gate of main, and the threshold on the drawn core read 0.656, 0.606 and 0.634 mV at tt, ss_cold and ff_hot with the REF step of 25 mV (``signoff sim signoff/hatchreadout.toml threshold --samples 0``). The REF step is now 21 mV, and the threshold reads 0.555, 0.566 and 0.594 mV.

Fifth cta layout
================

Capacitor row over the pfet row
-------------------------------

The first build with the out strap from MN's drain to MP's placed the coupling and reference capacitors over the pfet row, because the loop over the strap's two ends reused the variable that held the top of the pfet channel, from which the capacitor row is placed. ``signoff run signoff/cta.toml`` passed DRC and LVS on that drawing, and the extraction gave ``source_a`` 33.8 fF with 9.6 fF to ``top``, ``ref`` and vss. The loop now has its own variable, and the capacitor row is back above the pfet channel (``source_a`` 28.8 fF on that drawing).

Two-finger MP and MN
--------------------

Drawn as one device of two fingers, MP and MN failed LVS with "nfet_01v8: 28 in the layout, 26 in the schematic (parallel ones as one)", because the generator contacts each finger's gate apart and only the first finger's gate was tapped. A metal1 bar now joins the gate contacts of every device of more than one finger.

Source units of four fingers
----------------------------

The first source row passed the size table's finger count on to the generator, so every unit was itself a device of four fingers, and the units overlapped. ``signoff run signoff/cta.toml`` failed DRC with 630 items of "licon.1 : licon should be rectangle" and more. Every unit is now one finger of W/nf.

Inverter buses on the sink row
------------------------------

With the sinks out of the nfet row, the nfet row lost 6 um of height and the pfet side moved down with it, so the inverters' local buses under the pfet gate channel ran across the top buses of the B row. LVS reported "the ports reset and vss are shorted". The pfet side now stands as high as the B row needs, computed from the sink unit's height and the place of ``reset_b`` in the pfet gate channel. A reset switch that was left twice in the pfet list gave "pfet_01v8: 23 in the layout, 21 in the schematic" on the next run.

Out bar at the top of MN
------------------------

pre_n is 4 um wide and MN's fingers 10 um, so the bar that joins their drains lies near the top of pre_n's contact. Raising the bar to the top of MN's drain with a metal1 stub over pre_n added a line beside pre_n's source and took ``out`` from 14.37 fF to 14.79 fF, with its coupling to ``vout`` from 1.42 fF to 2.00 fF. The bar stays low, and the strap now starts from its own contact at the top of MN's drain, which gave 13.66 fF. The strap on metal4, 0.3 um wide, instead of metal3 then gave 12.56 fF.

Twin difference on the source nets
----------------------------------

The source rows are turned onto themselves, but their surroundings are not. On the first drawing with the rows, the inverters' input columns crossed main's sink link and not the replica's, and ``sink_b`` carried 0.14 fF more than ``sink_b_replica`` (0.05 fF of it to reset, 0.03 fF each to clamp and precharge). The replica's buses now carry the same columns, cut short, and the difference is 0.05 fF on ``sink_b`` and 0.05 fF on ``source_a`` (``python3 layout/compare_twins.py``), mostly to vss and vdd. The likely cause is what surrounds the rows and is not turned with them: the bias devices above the A row and the channel buses under it, and the compensation capacitors above the B row. The parts were not measured apart. Every other twin net differs by under 0.01 fF. This stays open.

Sixth cta layout
================

B rows on the nfet gate channel
-------------------------------

The first drawing of the merged sources stood the B block of three rows on the nfet gate channel, as the single B row stood before, with the local bias row on top of it. The pfet side then had to stand 16 um higher (``pfet_base`` 52.1 um against 36.0 um), and the strap of ``out`` grew with it. ``out`` carried 13.42 fF against 12.25 fF on the drawing before, 0.88 fF more to vss and 0.29 fF more to ``in_p``. The column testbench on that drawing (``signoff sim signoff/hatchreadout.toml column --corner CORNER``, cta and latch drawn) gave gains of 19.36 at tt and 20.86 at ss_cold, 79.4 % and 80.0 % of the schematic's 24.37 and 26.08, where the drawn gain must stay within 20 % of the schematic's. The B block now hangs under the nfet gate channel, where only the vss bus reaches the axis, and the bias row stands on that bus. The pfet side stands where CO needs it (35.3 um), ``out`` carries 12.20 fF, and the gains are 19.67 and 21.18 (80.7 % and 81.2 %).

First build of the bias row
---------------------------

In the first build of the bias row each gate came up through a via placed on the gate contact itself. On the devices of L = 0.15 um that via's metal1 came within 0.14 um of the drain and source strips, and ``signoff run signoff/cta.toml --only drc,lvs`` failed with 28 items of "Metal1 spacing < 0.14um (met1.2)" on hold_vbn, hold_bias and the power-down inverter. The gate is now led 0.5 um away from the contact on a narrow metal1 stub before the via. The same run failed LVS because the ``bias`` label stood beyond the end of its bus, which left the port without devices. The label now stands on the bus.

Supply ties beside the channel's bus
------------------------------------

With the B block hung under the nfet gate channel, the top supply bus of the block lies 0.7 um under the channel's vss bus, and the 0.4 um metal3 tie between their 0.5 um via landings left a notch of 0.2 um. DRC failed with "Metal3 spacing < 0.3um (met3.2)" at both ends of the block. The ties are now as wide as the landings.

Power_down beside the replica's sink link
-----------------------------------------

With ``power_down`` on the bus farthest from the bias row, that bus ran 0.6 um beside the metal2 link of the replica's sink for 6 um on its way to the replica's nfet gate bus, and nothing alike ran beside main's link. ``python3 layout/compare_twins.py`` gave ``sink_b_replica`` 0.29 fF to ``power_down`` against 0.01 fF on ``sink_b``, and the twins 0.12 fF apart. ``power_down`` now takes the bus nearest the row, and the twins are 0.01 fF apart (0.04 fF and 0.18 fF to ``power_down``, balanced by vss). Every twin net of this drawing, the source nets included, now differs by at most 0.01 fF, which closes the open item of section "Twin difference on the source nets".

A sources of four rows
----------------------

The check with the A sources at W = 184 um, L = 4 um and nf = 16 and xcomp_bias at 5.2 um (size table and a copy of the schematic) first failed LVS with ``bias_gate`` in two parts: the A block of four narrower rows had its lowest gate bus end short of the ``bias_gate`` column. DRC failed with "via3.2 : min. via3 spacing" between the bottom-plate contacts of the taller xcomp_bias and the via of its tap on the ``reset`` bus. The gate bus is now drawn out to the column, and a tall xcomp_bias takes the inverters and their local buses lower. Neither change moves a shape of the drawing at the merged sizes.

Gain, jot change and power at ff_hot
------------------------------------

On this drawing the column testbench at ff_hot (``signoff sim signoff/hatchreadout.toml column --corner ff_hot``, cta and latch drawn) decides 100 %, but its gain is 16.70 against 21.46 on the schematic (77.8 %), outside the 20 % that the drawing may lose. The jot change is 0.042 mV against the row's 0.04 mV (0.032 mV on the schematic), and the power is 22.03 uW (20.69 uW on the schematic), where the power row, which the specification sets at tt only, does not apply. ``out`` carries the same wiring as on the drawing before, which gave a gain of 16.6 and a jot change of 0.035 mV at ff_hot. The schematic of that time was not run at ff_hot, so it is not known whether that drawing was outside the 20 % as well. At tt and ss_cold the drawing keeps 81 % of the schematic's gain, as before. This stays open.

Seventh cta layout
==================

Twin balance of the A sources at L = 4 um
-----------------------------------------

The first build at the final reset sizes (A sources W = 170 um, L = 4 um, nf = 16 in four rows of 10 units, xcomp_bias 3.7 um, a restore pfet beside each reset switch) passed ``signoff run signoff/cta.toml --only drc,lvs`` at once, but ``python3 layout/compare_twins.py`` on its extraction put ``source_a`` at 85.728 fF against 85.708 fF on ``source_a_replica``, 0.020 fF apart. Main took 0.046 fF more from vss and ``top``, and the replica 0.018 fF more from vdd and 0.008 fF more from ``bias_gate``. The drawing at the earlier sizes showed the same pattern (0.037, 0.018 and 0.008 fF), which other terms had hidden there.

The parts were measured apart on copies of the flat GDS, with shapes erased and the cell extracted again with the settings of ``signoff extract``. The same cell turned by 180 degrees gave the same figures. Erasing the bias row, the inverters and the compensation capacitors under the A block moved the difference by under 0.004 fF, and the A block alone, with everything beyond it erased, still gave 0.016 fF. Inside it, the vdd term came from the pfet gate channel's vdd bus, which passes under the foot of the replica's drain line, while main's line ended at the top of the block beside nothing. The ``bias_gate`` term came from the via stacks where the columns of hold_bias and xcomp_bias land on the lowest gate bus, under the replica's lowest drain bus. The coupling row 5.5 um over the block gave main 0.015 fF to ``top`` and 0.004 fF to ``in_p``.

The top supply bus of the A block now runs on 1.5 um past both drain lines, which alone gave 0.017 fF, and the coupling row stands 8.5 um over the block, which gives 0.008 fF (7.5 um gave 0.011 fF and 6.5 um 0.012 fF). The cell grew from 66,026 um2 to 66,776 um2. The ``bias_gate`` term stays. ``sink_b`` differs by 0.015 fF, as it did on the first build, from ``power_down`` (0.04 fF against 0.18 fF) and ``vpre_p`` (0.011 fF against 0.047 fF), balanced by vss. The script prints both differences as 0.01 fF.

Gain at ff_hot at the final reset sizes
---------------------------------------

On the final drawing the column testbench (``signoff sim signoff/hatchreadout.toml column --corner ff_hot``, cta and latch drawn) decides 100 % with a gain of 15.95 against 21.28 on the schematic (``--schematic``), 75.0 %, outside the 20 % that the drawing may lose. The drawing acts as 39 fF more on ``out`` at ff_hot (f·ΣCT of 2.5 pC/V), against 22 fF at tt and 19 fF at ss_cold, where it keeps 80 % and 81 %. The jot change is 0.033 mV (0.028 mV on the schematic) and meets its row of 0.04 mV, which closes that part of section "Gain, jot change and power at ff_hot". The power is 22.85 uW (20.92 uW on the schematic), outside the power row, which applies at tt only. Why the drawing costs more gain at ff_hot than at the other corners was not traced. This stays open.
