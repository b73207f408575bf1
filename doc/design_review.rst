Design review
=============

The plan was reviewed by reading before any design work, by reviewers who saw only the specification and the plan. Each finding below came with a worked failing case. Two faults were found while the plan was written (P1, P2), ten in the first review (R1 to R10), and five more in a second review of the plan (S1 to S5). The last column names the test or run that covers each one, with its result, or says that it has not been run. Runs named "column", "threshold", "noise", "powerdown" and "wakeup" are the benches of signoff/hatchreadout.toml run with ``signoff sim`` on the schematic.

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
     - cta headroom testbench at ss_cold: A is 37 mV below VDD and the sources keep 31 mV and 16 mV, so the budget is missed, and the column at ss_cold decides 81 % correctly. Open.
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
     - pytest: all steps at 0 mV with dout at 0 fails. The planted fault that inverts the sink's power-down switch is not built yet.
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
     - column: steps within 0.05 mV of intended at tt. The project row jot_change holds the difference between the thresholds seen through the two jots to 0.04 mV. It reads 0.157 mV at tt and 0.301 mV at ff_hot, so it stays open on the pending list.
   * - S2
     - The power figure left out the sink current, which the jot follower's separate supply carries.
     - Risks power
     - power_uw is the magnitude of the mean power of vdd, vpre, ref and the bias generator, plus the jot supply current times VDD.
     - pytest with known currents. column at tt: 19.7 uW, of which 7.1 uW is the sink.
   * - S3
     - Figures printed as magnitudes hide a negative slack and fold negative thresholds, narrowing their spread.
     - Risks flow_slack and threshold_sigma
     - threshold_mv is signed, and the search runs from a column rise of 0.78 mV to a fall of 1.77 mV. Only currents, power and errors are magnitudes. The flow must print worst_slack_ns with its sign.
     - pytest: a threshold at -0.2 mV reads -0.2 mV. The flow is not built yet.
   * - S4
     - Parking A at VDD and B at VSS in power-down turns MP and MN on from rail to rail.
     - Blocks powerdown_current
     - A, B, in and out of both CTAs are parked at VPRE, and reset, clamp and precharge are held on through the 20 wake-up slots.
     - powerdown at ff_hot: 4.9 nA. wakeup at tt: 1.50 us.
   * - S5
     - wake_us could time a wrong decision that happened to be followed by eight correct ones.
     - Risks wakeup
     - wake_us is the time to the first valid decision, which must be correct and begin nine correct ones. Any wrong valid decision before the end of that run fails the measurement.
     - pytest: a wrong second decision after wake fails.
