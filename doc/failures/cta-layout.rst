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
