Design review
=============

The plan was reviewed by reading before any design work, by reviewers who saw only the specification and the plan. Each finding below came with a worked failing case. Two faults were found while the plan was written (P1, P2), ten in the first review (R1 to R10), and five more in a second review of the plan (S1 to S5). The first cut was then reviewed from its netlists, waveforms and CI run (F1 to F9), its revision by one reviewer (G1 to G5), and the split-gate cta plan of the design document by one reviewer who had no part in it, before it was simulated (H1 to H7). L1 to L3 are faults of the drawn cells, found from their extractions. The column with the drawn core was reviewed from its netlists, waveforms and CI run (D1 to D7), and the plan for its reset redesign by one reviewer who had no part in it (E1 to E5). J1 was found while the reset was modelled, and K1 with a testbench that ramps the supply. The last column names the test or run that covers each one, with its result, or says that it has not been run. Runs named "column", "threshold", "noise", "powerdown", "wakeup" and "powerup" are the benches of signoff/hatchreadout.toml run with ``signoff sim`` at the corner named, with the cta from its schematic and the latch drawn, unless marked "schematic" (every cell from its schematic) or "drawn" (the cta and the latch drawn and extracted, as the benches now run). "shares" is bench/block/cta_shares.py.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - Level shifters referenced to the rails need VDD above four thresholds, about 2.1 V at tt and 2.6 V at ss_cold.
     - Blocks every corner
     - MPD and MND are diode-connected to VPRE.
     - cta schematic. The cta headroom testbench at ss_cold still misses its budget (see R4).
   * - P2
     - A pfet_01v8 at L = 0.15 um leaks 57 nA per um at ff_hot, more than the whole power-down budget.
     - Blocks powerdown_current
     - Every pfet on a supply path in power-down has L of 0.25 um or more.
     - powerdown at ff_hot: 4.9 nA.
   * - R1
     - A 100 nA level-shifter bias returns too little charge per conversion, so the tails and the gain collapse within a burst.
     - Blocks threshold_sigma and noise
     - Switched reset currents of about 8 uA into each A node and out of each B node, with MP, MPD, MN and MND diode-connected to VPRE during reset.
     - column at tt prints A and B at the end of reset for every conversion: 1.480 to 1.481 V and 0.142 to 0.143 V. Its r1_spread_pct compares out - outr of conversions 1, 2 and 16 with the mean of the conversions of the same bit: 17.7 % at tt, above the 10 % wanted, because the two alternating jots see different thresholds (S1). At ss_cold the reset state is not reached (R4). The threshold with eight warm-up conversions against three has not been run.
   * - R2
     - Main and replica reset to one shared voltage with a weak start, so the threshold difference of MP and MN reaches the column as 2 to 9 mV.
     - Blocks threshold_sigma
     - Each CTA starts its first interrogation at a set current. Main and replica have their own reset sources, matched to about 2 %, and share no node.
     - The reset sources matched to 1.9 % (A) and 0.57 % (B) sigma in 30 mismatch samples of the cta testbench at tt. threshold_sigma is not measured yet (see the pending list). The run with the replica MN made 20 % wider has not been run.
   * - R3
     - The noise budget assumed full settling. At the real settled fraction the total is about 135 uV.
     - Blocks noise
     - CT_B = 3 pF, CT_A ratioed by the slope factors, and every term printed with f taken from a transient at the same corner.
     - noise at tt, ss_cold and ff_hot prints every term: 0.123, 0.109 and 0.143 mV, so the row is missed at tt and ff_hot.
   * - R4
     - With MP at L = 0.25 um, A leaves no headroom for its reset source at ss_cold.
     - Risks decisions and threshold at ss_cold
     - MP and MN at L = 0.15 um and 20 to 40 um wide, MPD at L of 0.18 um at most, with a headroom budget at the reset current.
     - First cut: A 37 mV below VDD at ss_cold and 81 % correct. Fixed by the split gate (G1): column at ss_cold prints a_source_headroom_v = 0.32 V and b_sink_headroom_v = 0.30 V, 100 % correct.
   * - R5
     - A bisection of the threshold costs a warm-up and a conversion per step, too slow for 63 runs in CI.
     - Costs margin
     - Successive approximation of eight decisions after three warm-up conversions in one transient, the jot model taking each step from the previous decision.
     - threshold bench. One sample took 34 s of CPU at tt (31 runs in 17 min). Not timed alone at ss_cold yet.
   * - R6
     - In power-down the bench's bias source has no path, or leaks into vdd, or is shunted, and the jot follower still charges the column.
     - Blocks powerdown_current
     - ibias is shunted to vss, the bias generator is switched off by power_down, the jot follower has its own supply, and the figure sums the magnitudes of the currents from vdd, vpre, ref and the bias generator.
     - powerdown at ff_hot, 50 us: 4.9 nA, with every source and v(ibias) printed.
   * - R7
     - A dout stuck at either level, or a column correct only from its third conversion, passed the first definition of wake_us.
     - Risks wakeup
     - wake_us counts only valid decisions, needs nine correct ones, and the first step is opposite to the bit held through power-down.
     - pytest: stuck at 0, stuck at 1 and correct from the third valid conversion each fail. wakeup at tt: 1.50 us. At ss_cold the bench prints nothing yet (see the pending list).
   * - R8
     - Scoring against the measured column step lets a dead sink pass with 100 %.
     - Risks decisions_typical and decisions
     - The expected bit is the intended one, and each measured column step must lie within 0.1 mV of it, with at least six steps of each size in both orders.
     - pytest: all steps at 0 mV with dout at 0 fails. A dead sink leaves the column testbench without a figure, so the planted circuit fault is the track gate's pfet on the wrong phase (tests/faults), which the column reads as 50 % at tt and decisions_typical catches.
   * - R9
     - The clamp injection is only half absorbed before out floats, and a replica without a clamp does not see it.
     - Costs margin
     - The replica input has its own clamp gate, equal to the main one and driven by the same phase, onto CS' equal to CS.
     - cta testbench at tt: in - in' about -0.13 mV before the transfer. The conversion with no column step and no REF step has not been run.
   * - R10
     - At ss_cold with the column at 0.85 V the track gate runs in weak inversion, about 0.9 MOhm.
     - Risks decisions and threshold at ss_cold
     - The track gate is sized for 40 kOhm or less at ss_cold, with its pfet in a well tied to the column side.
     - DC sweep of the sampler at ss_cold: 15 kOhm at 0.85 V and 3 kOhm at 1.0 V. The two-step column run at ss_cold printing top - col has not been run.
   * - S1
     - Each conversion selects another jot, whose follower threshold can differ by 30 mV. The benches stepped one follower, so a settling residual of up to 0.4 mV went unseen.
     - Risks threshold
     - The column, threshold and wakeup benches alternate two followers 30 mV apart with a further 10 mV row-to-row change. The bench follower runs in weak inversion with a gain near 0.98, and the idle jot changes level only while the track gate is open.
     - column: the project row jot_change holds the difference between the thresholds seen through the two jots to 0.04 mV. It reads 0.003 mV at tt, 0.034 mV at ff_hot and 0.064 mV at ss_cold (see F7), so it stays open.
   * - S2
     - The power figure left out the sink current, which the jot follower's separate supply carries.
     - Risks power
     - power_uw is the magnitude of the mean power of vdd, vpre, ref and the bias generator, plus the jot supply current times VDD.
     - pytest with known currents. column at tt: 19.7 uW, of which 7.1 uW is the sink.
   * - S3
     - Figures printed as magnitudes hide a negative slack and fold negative thresholds, narrowing their spread.
     - Risks flow_slack and threshold_sigma
     - threshold_mv is signed, and the search runs from a column rise of 2.06 mV to a fall of 3.05 mV (F3). Only currents, power and errors are magnitudes. The flow must print worst_slack_ns with its sign.
     - pytest: a threshold at -0.2 mV reads -0.2 mV, and a fast-corner hold slack of -0.0312 ns stays -0.0312 ns as the flow's worst slack (tests/test_flow.py). The flow testbench in CI prints worst_slack_ns = 0.1157 with its sign.
   * - S4
     - Parking A at VDD and B at VSS in power-down turns MP and MN on from rail to rail.
     - Blocks powerdown_current
     - A and B of both CTAs are parked at VOUT with the gates at their clamp levels and out at VOUT, and reset, clamp and precharge are held on through the 28 wake-up slots.
     - powerdown at ff_hot: 4.3 nA. wakeup at ss_cold: 1.70 us.
   * - S5
     - wake_us could time a wrong decision that happened to be followed by eight correct ones.
     - Risks wakeup
     - wake_us is the time to the first valid decision, which must be correct and begin nine correct ones. Any wrong valid decision before the end of that run fails the measurement.
     - pytest: a wrong second decision after wake fails.
   * - F1
     - The cta has no CO. Out is the midpoint of MP and MN in series and the gain is their drain-conductance limit, 13 at tt, 11.5 at ff_hot and 17.6 at ss_cold.
     - Blocks threshold_sigma, risks noise
     - An explicit CO of 43 fF (cap_mim_m3_1) in the common-centroid array, and MP and MN at L = 1 um, where gm/gds is over 100 at every corner. No cascodes, because four stacked devices do not fit between A and B at ff_hot.
     - column: gain 18.6 at tt, 19.7 at ss_cold and 16.4 at ff_hot. Column, schematic, with 1 um out switches: with CO doubled the gain falls from 20.2, 21.2 and 17.4 to 14.5, 14.7 and 13.4, so it follows the capacitance on out (f·ΣCT of 2.2, 2.1 and 2.5 pC/V over 110, 97 and 145 fF).
   * - F2
     - Threshold sigma about 0.74 mV at tt from 23 of 30 samples, with A and B moving a hundred times the signal in every conversion.
     - Blocks threshold_sigma
     - Shares of each device measured first (shares, plus and minus three kit sigmas, out - outr over the gain), then the largest fixed: switched level shifters, 6 uA A-side reset, stronger out switch.
     - shares: 1.05 mV for the cta before, 0.33 mV after (threshold with 30 samples at tt, schematic: 0.69 mV), 0.58 mV once the kick compensation cut the reset overshoot for power (threshold with 30 samples: 0.75 mV at tt, 0.99 mV at ss_cold, every sample inside the search). The sum did not close on the Monte Carlo run then; it closes on the extracted core with the drawn level shifters and the corner's passives (E3). The row stays open.
   * - F3
     - The threshold search spanned a column rise of 0.78 mV to a fall of 1.77 mV, and a third of the samples printed no value.
     - Blocks threshold_sigma
     - A nine-bit search at 0.01 mV from a rise of 2.06 mV to a fall of 3.05 mV, four times 0.4 mV either side of the corners. A sample outside fails its run.
     - pytest: thresholds at -2.045 and 3.035 mV read right, -2.2 and 3.2 mV fail. threshold at tt with 30 samples: every sample inside, from -0.63 to 1.95 mV.
   * - F4
     - Reset headroom at ss_cold: both reset sources ran out and decisions were 81 % correct.
     - Blocks decisions at ss_cold
     - Split gate (see G1) and an undegenerated B sink.
     - column at ss_cold: A ends the reset at 1.301 V and B at 0.298 V, 0.32 V and 0.30 V across source and sink, 100 % correct.
   * - F5
     - The nominal threshold ran from 0.319 mV at ss_cold to 0.566 mV at tt.
     - Risks threshold
     - The split gate, the gain from CO and the balanced clamp injection leave the circuit's own offset near zero (-0.09 mV at tt with no REF step), and the REF step of 25 mV on 10 fF against 0.5 pF sets 0.5 mV.
     - threshold: 0.605 mV at tt, 0.588 mV at ss_cold, 0.582 mV at ff_hot. Drawn, with the REF step at 21 mV (L3): 0.565, 0.445 and 0.594 mV.
   * - F6
     - The latch kicked out and outr by about 120 mV at the strobe against a few mV of signal.
     - Risks threshold_sigma
     - Latch inputs isolated at the strobe edge by transmission gates, with a clock-boosted gate.
     - latch_decide (signoff/latch.toml, schematic): common-mode kick at most 5.5 mV, differential 0.012 mV over the corners. column at tt: out - outr 2 ns before and after the strobe differ by 0.23 mV.
   * - F7
     - The column had not settled a 30 mV change of jot: the jots' thresholds differed by 0.157 mV at tt and 0.301 mV at ff_hot.
     - Blocks wakeup, risks threshold
     - The slow pole is the follower's gm against 3.4 pF: the sink runs 6 uA. The track gate stays on and the clamps close again at slot 18, so CS never draws charge from the column at slot 0. The column pattern gives each jot the same history, so a memory of the last bit is not read as a jot difference.
     - settling testbench: col within 0.015, 0.012 and 0.029 mV of its final level at slot 7. column: jot difference 0.003 mV at tt, 0.034 mV at ff_hot and 0.064 mV at ss_cold, memory 0.06, 0.03 and 0.08 mV. ss_cold stays open.
   * - F8
     - Noise 0.143 mV at ff_hot, with the sink term 74 uV at tt against 50 uV budgeted.
     - Blocks noise
     - Sink degeneration at 0.2 V, f raised from 0.43 to 0.56 by moving the transfer two slots earlier, the sink term taken at top, the node CS samples. Later the sink degeneration at 0.4 V.
     - noise at ff_hot: 0.123 mV (CTA nodes 75 uV, clamp 68 uV, sink 68 uV, output 14 uV), open. With 0.4 V of degeneration, drawn: 0.117 mV (sink 50 uV), under 0.12 mV at every corner on the estimate, which reads low (J1).
   * - F9
     - Power 19.7 uW at tt with the A-side reset at 10 uA against 8 uA.
     - Costs margin
     - Reset sources always biased and switched at their drains, with overlap-kick compensation, so the reset current no longer overshoots.
     - column at tt: 18.25 uW (sink 10.7 uW, vdd 5.6 uW, bias 1.8 uW).
   * - G1
     - With one gate node A - B at ss_cold is 1.55 V at 8 uA, against 1.32 V allowed.
     - Blocks decisions and threshold at ss_cold
     - Split gate: in_p clamped to VPRE_P = 0.20 V and in_n to VPRE_N = 0.97 V, each through its own 0.5 pF from top.
     - column at ss_cold, see F4.
   * - G2
     - Parking A at VDD and B at VSS in power-down turns MP and MN on from rail to rail.
     - Would block powerdown_current
     - A and B parked at VOUT, the gates at their clamp levels, out at VOUT.
     - powerdown at ff_hot: 4.3 nA.
   * - G3
     - CTA-node, clamp and sink terms alone are 140 uV at ff_hot.
     - Blocks noise
     - See F8.
     - noise at ff_hot, drawn: 0.117 mV, see F8.
   * - G4
     - A 1 mV shift per gate moves the threshold below the search step, so it cannot rank the sources.
     - Risks threshold_sigma
     - Plus and minus three kit sigmas per device, read as out - outr over the gain, reset sources, switches, latch pair and MIMs included.
     - shares at tt, table in the design document.
   * - G5
     - Power had 0.3 uW of margin, and the reset pushed two to three times the drained charge.
     - Risks power
     - See F9.
     - column at tt: 18.25 uW.
   * - H1
     - MPD and MND stay connected through the transfer, and the 100 ns reset does not finish, so I_R and every device in the reset path enter the threshold.
     - Blocks threshold_sigma
     - MPD and MND switched out when reset falls, and the A-side reset at 6 uA.
     - shares at tt: MPD 31 uV and MND 13 uV per kit sigma, A-side source 350 uV, B-side sink 213 uV. Open on threshold_sigma.
   * - H2
     - Out drifts into MN's triode region at ff_hot, and the gain is drain-limited again.
     - Risks threshold and threshold_sigma
     - VOUT at 0.78 V and CT_A/CT_B = 9/14 units, set from the measured tails.
     - column: out drifts +50 to +65 mV at tt and ff_hot and -20 to 0 mV at ss_cold, and stays at least 0.25 V from A and B.
   * - H3
     - The gain claim used 50 nA where the tails carry 0.3 to 0.7 uA, so the gain was 15 with CO = 60 fF.
     - Costs margin
     - CO of 43 fF sized from the measured gain.
     - column: gain 16.4 to 19.7 over the corners.
   * - H4
     - A switched reset reference cannot turn on within a reset or a wake-up.
     - Blocks decisions and wakeup
     - The reference and mirror gates stay biased, and the sources are switched at their drains. The settling phase after power-down is 28 slots.
     - wakeup at ss_cold: 1.70 us.
   * - H5
     - A-side headroom at ss_cold was 57 mV over 0.1 V, not 80 mV.
     - Costs margin
     - VPRE_P lowered to 0.20 V.
     - column at ss_cold: 0.32 V across the A source and its switch at the end of reset.
   * - H6
     - Opening the clamp one slot earlier leaves more of the column's settling residual.
     - Risks threshold and wakeup
     - The sink at 6 uA and the clamp closed from slot 18, so the jot change settles from slot 18 with CS held.
     - column, jot difference, see F7.
   * - H7
     - Noise margin thinner than budgeted once f and the gain are taken from a transient.
     - Risks noise
     - See F8.
     - noise at ff_hot, drawn: 0.117 mV, see F8.
   * - L1
     - The first drawn cta put 108 fF on out, and main and replica carried unequal parasitics (a to b 63 fF against 69 fF), so the extracted column decided 50 % with out 70 to 90 mV under outr.
     - Blocks decisions on the extracted core
     - Main drawn once and mirrored into the replica, tails in rows of one tail with vss screens, shared devices on the axis with short shielded buses, gate nodes on top plates.
     - layout/compare_twins.py: 0.00 fF difference on every twin net, a to b 6 fF, out 27 fF. signoff/cta.toml: PASS. Column on the drawn cta: see L3.
   * - L2
     - The first drawn latch had a built-in offset of -1.27 mV from asymmetric wiring on its isolated gates, and its redraw decided too slowly at 0.55 V (3 wrong at ss_cold).
     - Blocks latch_decisions
     - Left half listed and mirrored, cross-quad pair, input quad, cross-coupled pair and precharge devices in one band, so setb, resetb, pdrain and ndrain carry 3 to 4 fF.
     - signoff/latch.toml: PASS at every corner, built-in offset +0.17 mV at tt, slowest decision 28 ns at ss_cold, 0.52 uW. Column with the drawn latch: 100 % at every corner.
   * - L3
     - With the drawn cta the precharge edge kicked the column by 0.18 mV against 0.07 mV on the schematic, the step read before the transfer fell inside its recovery, and the gain fell to 13.9 to 14.5 from the 28 fF of wiring on out.
     - Blocks decisions on the extracted core
     - Vss shield tracks before in_p and in_n in every transistor channel, out switches moved away from MP and MN, the column step read from the precharge edge, where out starts to integrate, CO reduced to 3 um square against the drawn out, and the REF step lowered to 21 mV against the reference wiring.
     - column, drawn: 100 % at every corner, gain 16.6, 17.6 and 14.1. threshold, drawn: 0.565, 0.445 and 0.594 mV. powerdown at ff_hot, drawn: 4.8 nA. wakeup at ss_cold, drawn: 1.70 us.
   * - D1
     - At tt A still rises by 0.67 mV/ns when reset ends, so each reset source's mismatch passes into the integrated tail with gain. The four sources carry 0.35, 0.35, 0.21 and 0.21 mV, and threshold_sigma is 0.59 mV at tt and 0.75 mV at ss_cold.
     - Blocks threshold_sigma
     - The reset sources are matched by area at the charge that the power row allows: the A sources at W = 170 um, L = 4 um (four times the area of the L = 2 um step at the same W/L) with a restore pfet on each drain, the B sinks at W = 12 um, L = 8 um in strong inversion, their gates held in power-down.
     - column, drawn, running column: A shortfall 14.4 %, 21.8 % and 8.3 % and B shortfall 26.6 %, 29.7 % and 23.4 % at tt, ss_cold and ff_hot. shares, drawn, on the core before the gates were parked (K1): 71 and 81 uV for each A source and 93 and 96 uV for each B sink at tt and ss_cold. threshold, drawn, 30 samples: 0.290 mV at tt and 0.309 mV at ss_cold, missed at ss_cold on samples drawn anew by K1's netlist (0.277 mV over 90 samples, 0.276 mV on the 30 of the core before). The B sinks and the A sources at ss_cold stay above their budgets (design failure note "Threshold mismatch above its limit", section "Budgets on the drawn core").
   * - D2
     - The drawn gain is 16.6 at tt against 24.8 on the schematic, so the latch's 3.44 mV is 0.21 mV at the column.
     - Blocks threshold_sigma
     - Less latch offset: the isolation gate widened so that it follows out at ss_cold, and the cross-coupled pair and drain precharge at four times their area. The drawn out node keeps 80 % of the schematic's gain at tt and ss_cold.
     - column, drawn: gain 19.7, 21.4 and 16.3 at tt, ss_cold and ff_hot against 24.5, 26.4 and 21.4 on the schematic (76 % at ff_hot, outside the 20 % that the drawing may lose, not traced). Latch offset, extracted, 30 samples with the column's inputs: 3.17 and 2.96 mV, or 0.161 and 0.138 mV at the column against 0.1 mV. Not fixed: offset cancellation in precharge is sketched in the design failure note "Latch spread in the column".
   * - D3
     - The cta was a hand-written SPICE cell, where the specification asks for xschem leaf cells under the hand-written column.
     - Departs from the specification
     - xschem/cta.sch and cta.sym, netlisted by make into build/xschem/cta.spice, with the reason for each size beside its device.
     - The netlist matches the former SPICE cell device for device. signoff/cta.toml: PASS, LVS 61 devices and 14 ports. column at tt, schematic: gain 24.848, threshold 0.51624 mV and power 18.152 uW before and after.
   * - D4
     - bench/block/cta_shares.py stopped with "no signal precharge": the measurement read a signal that the script did not save.
     - Blocks the shares
     - The script saves every signal that the measurement reads, runs with the corner's passives, and runs on the extracted cta and latch with ``--drawn``, summing the fingers and units of each schematic device.
     - pytest: tests/test_cta_shares.py fails when the script's list misses a signal that the measurement reads. shares, drawn, at tt and ss_cold: see E3.
   * - D5
     - jot_change is 0.069 mV at ss_cold against 0.04 mV, and col settles with a time constant near 30 ns at tt against about 11 ns expected for 2 pF over the follower's gm.
     - Blocks jot_change
     - The column pole is the follower's 1/gm (7.3 kOhm at 6 uA, slope factor 1.68 with its body on its source) against 3.07 pF, CS included: 25 ns by hand, in AC and in the fit. A second pole, the sink's mirror kicked by col through its cascode (about 46 ns), is cut by a 4 um cascode. At ss_cold the figure follows the resistance of the in_n clamp while the unfinished reset stores its displacement, so in_n is also held by an 8 um pfet on reset_b and its clamp pfet is 10 um. The column current stays at 6 uA, because 5 uA gives 0.134 mV at ff_hot.
     - settling, schematic: column time constant 25.2 and 25.7 ns at tt. column, drawn: jot difference 0.0031, 0.023 and 0.032 mV at tt, ss_cold and ff_hot. Crossings: met at three of four, 0.044 mV at ff, 1.98 V, 85 C with high passives, listed in signoff/pending.
   * - D6
     - Each A source gives about 5 uA of its 6 uA in reset, and static bias takes 3.6 of the 19.08 uW.
     - Costs margin, blocks the fix of D1
     - The power budget of the reset redesign, with static bias cut where the wake-up allows.
     - column, drawn, at tt, running column: 19.99 uW, of which vdd 7.27 uW, the bias input 1.80 uW, the sink 10.73 uW, vout 0.15 uW and the level sources 0.04 uW, with the A sources 3.88 uA and the B sinks 4.78 uA at the end of reset. The bias copy is 0.2 uA. The margin under 20 uW is 0.007 uW against the 0.5 uW planned, and cutting the static bias between resets is not built.
   * - D7
     - The model left out the later arrival of the column step against REF and was off by -0.093 mV at ff_hot and +0.039 mV at ss_cold.
     - Costs margin
     - The REF term is raised by the transfer window over the window less the mean arrival of the column step, read from ``top`` in the idle run.
     - model, drawn: threshold_error_mv 0.006, 0.019 and 0.003 mV at tt, ss_cold and ff_hot, with arrivals of 27.1, 24.6 and 28.9 ns.
   * - E1
     - MP runs in moderate inversion with 66 mV per e-fold of current at tt, not n·UT, so a reset settled to 2 % in 100 ns needs 13.3 uA and 23.4 uW in all.
     - Blocks power
     - The reset redesign budgets from the kit's slope and matches the sources by area at about 0.94 pC a node.
     - noise, drawn: t0 of 43.7 ns and 55.9 mV per e-fold on the A side at tt (45.3 ns and 56.8 mV on the schematic). The reset charge stays near 0.4 pC a node, which the power row leaves, and the A sources match by area instead (D1). Not settled: A shortfall 14.8 % at tt on the drawn core.
   * - E2
     - A shorter, stronger reset needs more charge, because the slope grows with current, and a 50 ns reset cuts the gain by 11 %.
     - Risks power and threshold
     - The reset stays at 100 ns or longer.
     - Slot table unchanged (reset in slots 0 to 3). A reset moved to slots 18 to 1 cost gain, noise and jot change and was dropped (design failure note "Reset revision against power and wake-up").
   * - E3
     - At ss_cold the shares summed to about 0.54 mV against 0.75 mV measured, so about 0.5 mV in quadrature belonged to no device, and the 30 samples' mean sat 0.13 mV (tt) and 0.22 mV (ss_cold) above the nominal threshold.
     - Risks, may block, threshold_sigma at ss_cold
     - Found, not yet fixed: on the drawn cell ``level_p`` and ``level_n`` carry 28 fF and 32 fF of wiring, which MPD and MND go on charging after their switches open, so MPD, MND and MP carry 230, 88 and 76 uV at ss_cold against 33, 8 and 13 uV on the schematic. At ss_cold the MIM capacitance is 11.5 % high, which slows the reset and raises the four sources from 504 to 617 uV. The mean is the seeds' own draw, which the projection of each sample's draws through the shares reproduces. The latch decides in the column with about 1.6 to 2 times the spread of its offset script, which is not explained yet.
     - shares, drawn, on the core before the gates were parked (K1): 240 uV at tt and 236 uV at ss_cold with the latch, against 241 and 276 uV from threshold with 30 samples (within 1 % and 15 % below). On the earlier core: 729 and 794 uV against 867 and 1151 uV (design document "Charge-transfer amplifier", section "Mismatch").
   * - E4
     - With the static bias cut and sources of 2 x 96 um, the sources reach 90 % of their current 2.12 us after the bias is released at ss_cold.
     - Risks wakeup
     - The static bias is not cut between resets. In power-down the source gates are parked at vss and the diode node floats (K1).
     - wakeup, drawn, at ss_cold: 1.70 us. With --samples 2, sample 1 1.70 us, and sample 2, whose threshold sits at 0.999 mV, decides the step before power-down wrong and is not measured. wakeup, schematic, --samples 2: 1.70 us in both.
   * - E5
     - In reset MPD carries 4 to 5 % of the A current and MND 2 to 4 % of the B current, so MP and MN never end within 2 % of their sources, and the design document gave about 2 %.
     - Costs margin
     - The end of reset is judged by CT·dV/dt against the source current, and the design document is corrected.
     - column, drawn: MPD 4.6 %, 5.0 % and 4.4 % and MND 2.7 %, 2.1 % and 3.2 % of their sources at the end of reset at tt, ss_cold and ff_hot.
   * - J1
     - The noise estimate refers the CTA-node noise through f·ΣCT (3.1 fC per mV at tt), while a 1 mV column fall moves only 1.54 fC onto out, because the floating gates follow their sources through Cgs. Seeded shot noise across MP and MN in transient gives a CTA-node term 14 to 22 % above the estimate's, which would put the drawn core near 0.127 mV at ff_hot.
     - Risks, may block, noise
     - Not fixed. The CTA-node term should be referred through the measured transfer, or taken from the transient run. The transient runs below show that the row is then likely missed at tt and ff_hot.
     - bench/block/cta_node_noise.py, schematic, 54 conversions, on the core before the reset clamp of in_n: 79 uV at tt (69 to 95 uV, 90 %) and 86 uV at ff_hot (74 to 102 uV) against the estimate's 65 uV and 75 uV, with nominal passives. With the corner's passives, on the core with the A sources at W = 92 um, L = 2 um, four seeds at ff_hot gave 113 uV over 216 conversions and two at tt 98 uV over 108. With the A sources at W = 170 um, L = 4 um, seeds 1 to 4 at ff_hot gave 121 uV over 216 conversions and seeds 1 and 2 at tt 108 uV over 108 before the gates were parked (K1). On the present core the same seeds give 127.5, 115.3, 109.8 and 100.2 uV, 113.6 uV over 216 conversions, and 112.0 and 101.5 uV, 106.4 uV over 108, against the estimate's 75.2 and 65.4 uV (noise, schematic, same core). The term is 1.5 to 1.6 times the estimate's, which would put the schematic's noise at about 0.142 mV at ff_hot and 0.129 mV at tt against 0.12 mV. The script uses 2qI, the weak-inversion value, and MP and MN in moderate inversion would have up to about 20 % less. By hand, shot noise integrated from the float to the strobe leaves about 0.1 fC on each A and B node and 0.2 fC on out - outr, or 0.13 mV over 1.54 fC per mV. The noise row is therefore missed, and signoff/pending lists it.
   * - K1
     - After a supply ramp the floating reset-source gates started near vdd, so valid decisions were wrong for about 10 us.
     - Blocks wakeup_powerup
     - Gates parked at vss in power-down; sink copy without cascode.
     - powerup, drawn: 1.69 us at every corner.
