Clamp release kicking the column
================================

When the split-gate clamps opened at slot 6, the column dipped by 0.1 to 0.27 mV and recovered over the next 50 ns at ff_hot (column testbench, schematic, col sampled each slot). The main CTA sees that recovery through CS as a signal, while the replica, whose CS goes to vss, does not, so the threshold moved by about the same amount. At ss_cold the in_n clamp was also too slow: in_n sat 7 mV off VPRE_N at slot 1 and was still settling at slot 6.

Causes: the nfet clamps inject negative charge onto in_p and in_n when they open, the pfet half of the in_n clamp positive charge, and the sum leaves the gates through CS towards the column. The pfet of the in_n clamp had its well on vdd, so at 0.97 V it carried about 0.2 V of body effect and little overdrive at ss_cold.

Fixes: the pfet of the in_n clamp is 6 um wide, which cancels the nfets' charge to within about 0.05 mV of column kick at ff_hot (1 um, 2 um and 4 um gave 0.27, 0.23 and 0.09 mV). It sits in its own well on VPRE_N, as does the pfet that switches MND. The clamps also close again at slot 18, so CS follows the next jot's selection with its far plates held and never draws its change of charge from the column at slot 0.
