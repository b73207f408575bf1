# hatchreadout

hatchreadout is one column of a photon-counting readout for a quanta image sensor on SKY130. Each column turns the difference between two interrogations of a binary jot, 0 mV or 1 mV on the column line, into a bit at 2 MS/s. The amplifier is the improved charge-transfer amplifier (CTA) of Masoodian, Odame and Fossum, "Low-power readout circuit for quanta image sensors", section "Improved CTA": its nodes A and B are reset through the diode-connected level shifters MPD and MND instead of being discharged to the rails. Here the CTA has a split gate, so that A and B reset inside a 1.62 V supply, and its gain comes from an explicit CO against the CT capacitors. A replica CTA gives the latch a reference that carries the same tails and injections, and a REF step through a small MIM capacitor places the threshold at 0.5 mV at the column. A StrongARM latch with isolated inputs and an SR stage holds the bit. The column has a power-down input and a defined wake-up, and a SystemVerilog sequencer, shared by all columns, drives its phases.

```
 jot followers --+-- col ------------------------------------------+
 (testbench)     |                                                  |
               sink <- ibias, power_down                  sampler (track gate)
                 |                                                  | top
                 +-- bias --> cta reset sources     +-- CS_P -- in_p -- MP --+           +--> latch --> dout
                                                    +-- CS_N -- in_n -- MN --+-- out ----+    (isolated inputs,
                                   REF -- CREF_P, CREF_N        A: CT_A  B: CT_B  CO     |     StrongARM + SR)
                                   replica: own clamps, CS', MP', MN', CT', CO' -- outr --+
 clk, rst_n, pd --> sequencer --> power_down, reset, clamp, precharge, track, init, transfer, strobe, valid
```

The cta is described in the design document "Charge-transfer amplifier" under doc/, with its ports, slot table, operating point and mismatch shares, and the crossings of the specification's ranges in "Crossings". The design review table is "Design review", and the design failures met so far are in doc/failures.

## Results

The figures below were made with `signoff sim signoff/hatchreadout.toml BENCH --corner CORNER`, one corner at a time, on the commit that carries this table, with the cta and the latch drawn and extracted (the models configuration's layout keys). signoff's row lines still say "on the schematic" with a layout key; its last line names the cells that were simulated from their schematics (the sink and the sampler). "Worst" is the worst corner of the row's corners. CI runs the same benches through `signoff run` on every configuration and prints its own table.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Correct decisions, typical | at least 100 % | 100 % | tt | met, extracted cta and latch |
| Correct decisions, every corner | at least 100 % | 100 % | all three | met, extracted cta and latch |
| Decision threshold referred to the column | 0.3 to 0.7 mV | 0.372 mV | ff_hot | met, extracted cta and latch (0.490 mV at tt, 0.550 mV at ss_cold) |
| Threshold mismatch sigma, 30 samples | at most 0.3 mV | 0.309 mV | ss_cold | not met, extracted cta and latch (0.290 mV at tt): the netlist that parks the reset-source gates draws every fixed-seed sample anew, and 90 samples at ss_cold read 0.277 mV against 0.270 mV on the core before (design failure note "Reset-source gates after a power-up", section "Threshold spread"), listed in signoff/pending |
| Input-referred noise | at most 0.12 mV | about 0.148 mV | ff_hot | not met, schematic, the CTA-node term from bench/block/cta_node_noise.py with the noise testbench's other terms (about 0.130 mV at tt, design review J1); the noise testbench's estimate from .noise plus sampled kT/C, which refers that term through f·ΣCT and reads low, gives 0.114 mV on the extracted cta and latch (0.099 mV at tt, 0.084 mV at ss_cold) |
| Active power per column, sink included | at most 20 uW | 19.99 uW | tt | met, extracted cta and latch, over conversions 17 to 32 of the column testbench, where the column runs (20.05 uW over conversions 1 to 16, while the reset-source gates return from vss) |
| Power-down current per column | at most 50 nA | 4.0 nA | ff_hot | met, extracted cta and latch |
| Power-down release to the first correct decision | at most 2 us | 1.70 us | ss_cold | met, extracted cta and latch |
| Power-down release to the first correct decision, after a power-up from 0 V | at most 2 us | 1.69 us | all three | met, extracted cta and latch (1.69 us at every corner) |
| Threshold difference between two alternating jots (project row) | at most 0.04 mV | 0.032 mV | ff_hot | met, extracted cta and latch (0.0031 mV at tt, 0.023 mV at ss_cold) |
| Model threshold against the transistors' | at most 0.1 mV | 0.006 mV | tt | met, model fed by the extracted cta and latch (model 0.484 mV, transistors 0.490 mV; 0.019 mV at ss_cold and 0.003 mV at ff_hot, printed only) |
| Model threshold inside the threshold window (project row) | 0.3 to 0.7 mV | 0.484 mV | tt | met, model |
| Model bit error rate, median column, 0.15 mV read noise (stretch) | at most 1 % | 0.270 % | tt | printed only, model |
| Threshold mismatch sigma, 30 samples (stretch) | at most 0.2 mV | 0.309 mV | ss_cold | printed only, not reached, extracted cta and latch (0.290 mV at tt) |
| Sequencer testbench and reset test | 0 failures | 0 | none | met, RTL (Verilator against a reference model, Icarus reset test) |
| Sequencer worst slack, slow and fast corners, 5 % derate | at least 0 ns | 0.116 ns | fast | met, routed layout |
| Sequencer routing, antenna and electrical violations | 0 | 0 | none | met, routed layout |

The column testbench also prints, over the first pass of its pattern, the gain (19.7 at tt, 21.4 at ss_cold, 16.3 at ff_hot, against 24.5, 26.4 and 21.4 on the schematic), the memory of the previous decision (0.04, 0.05 and 0.02 mV) and the headroom of the reset sources at the end of reset (0.29 V for the A source and 0.27 V for the B sink at ss_cold), and over the second pass, where the column runs, each reset source's current at the end of reset (3.88 uA into A and 4.78 uA out of B at tt), the level shifters' shares of it, and the shortfall of the current into A and B against their sources (`reset_end_pct`: 26.6 %, 29.7 % and 23.4 % at tt, ss_cold and ff_hot, set by the B side), because the reset does not finish. The design document "Charge-transfer amplifier", section "Reset", models that shortfall and the threshold shares of the reset sources by hand, and its section "Mismatch" accounts for the threshold spread device by device.

The cta and the latch are drawn. signoff/cta.toml passes DRC, LVS and its power-down row on the drawn cta, and signoff/latch.toml passes DRC, LVS and its decision row on the drawn latch at every corner. The column testbenches simulate both drawn cells from their extracted netlists.

| Cell | Area |
|---|---|
| cta (main and replica, with the capacitor array) | 66,776 um2 (249.9 um x 267.2 um) |
| latch | 416 um2 (23.2 um x 17.9 um) |
| sequencer, routed on sky130hd by the flow testbench, shared by all columns | 3,600 um2 (60 um x 60 um, 98 cells) |

The datasheet (doc/datasheet.rst) is the reference manual, with the pins, operating conditions, every row, the supply current, the peak precharge current, the areas and the plots. The error and noise model is described in the design document "Error and noise model".

Every part of the specification is built, and two rows are missed: the input-referred noise, whose CTA-node term reads 1.5 to 1.6 times the noise estimate's in a transient run (design review J1), and the threshold spread at ss_cold, whose 30 fixed-seed samples the netlist with the parked reset-source gates draws anew, 0.309 mV against 0.3 mV, while 90 samples read 0.277 mV (design failure note "Reset-source gates after a power-up", section "Threshold spread"). signoff/pending, which CI prints, lists both, and the project's jot_change at one crossing of the ranges outside CI (ff, 1.98 V, 85 C with high passives), from the design document "Crossings". The budgets set for the threshold spread that the drawn core misses are listed in the design failure note "Threshold mismatch above its limit", section "Budgets on the drawn core".

## Set-up and tests

The project needs the tools of this machine kind: ngspice 45, xschem, Magic, Netgen, KLayout, Verilator, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, Python 3 with numpy and scipy, and `signoff`, the project's sign-off command. Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off; `SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells, builds the sequencer for d_cosim, writes the stimulus and draws the cta and latch with Magic |
| `make column` | Runs the column testbench at tt |
| `make layout-plots` | Redraws doc/cta_layout.png and doc/latch_layout.png from the GDS with the klayout module of `$PYTHON_EXE` (not part of CI) |
| `make crossings` | Runs the column and settling testbenches at the crossings of the supply, temperature and passive ranges (signoff/crossings, not part of CI) |
| `make sequencer-bench` | Runs the sequencer's Verilator testbench against its reference model and the Icarus reset test in build/sequencer_bench |
| `make flow` | Takes the sequencer through the OpenROAD flow on sky130hd into build/flow and prints its slack and violations |
| `make model-records` | Runs the model testbench at the three corners and prints the bit error rate against read noise and threshold spread, with doc/model_ber.png (not part of CI) |
| `make datasheet-plots` | Runs the transfer curve (signoff/plots), 30 threshold samples at tt and ss_cold and the wake-up at ss_cold, and redraws doc/transfer.png, doc/threshold.png and doc/wakeup.png (not part of CI) |
| `make test` | Builds everything, runs pytest, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

`.ci/run` installs the Python packages in requirements.txt and calls `make test`. The block testbenches in bench/block are not part of CI: bench/block/cta_shares.py (threshold share of every device, `python3 bench/block/cta_shares.py tt`, with `--drawn` for the extracted cta and latch, and its replay and projection of the threshold testbench's samples), bench/block/reset_model.py (the hand model of the reset shares from the column and noise runs at a corner), bench/block/cta_node_noise.py (the CTA-node noise in transient from seeded channel shot noise, `python3 bench/block/cta_node_noise.py tt --seed 1`, one run folder per corner and seed), the latch's offset script, and the latch decks, which run through `signoff sim signoff/latch.toml latch_decide --corner tt`. Decks that include spice/sequencer.spice name the d_cosim library through `$ROOT`, which signoff replaces with the project root and ngspice does not, so by hand `$ROOT` must be replaced in a copy first. On this 8-core machine `.ci/run` on a fresh clone beside a copy of shared/ with an empty HOME took 1035 s in `make test` on commit 368d41b, before the power-up testbench was added, which runs once at each corner in about a minute, and before the column testbench ran its pattern twice, which doubles the length of its runs. Most of it is the spec check of signoff/hatchreadout.toml (762 s), led by the 60 mismatch samples of the threshold testbench on the extracted cta and latch, and its four planted faults take 130 s.

## Contents

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells sink, sampler, cta and latch (.sch, .sym) |
| spice/ | column.spice over the cells, and testbench models: jot followers, column line, sources, sequencer and search wrappers |
| rtl/ | sequencer.sv and its d_cosim wrapper |
| flow/ | OpenROAD flow configuration, SDC, and the flow and timing scripts of the sequencer |
| layout/ | Magic Tcl scripts of the cta and the latch, the twin check of the extracted cta, and the layout plotter |
| bench/ | Testbench decks, the bench-only threshold search, the sequencer's testbench under bench/sequencer, and block testbenches under bench/block |
| hatchreadout/ | Measurement scripts, stimulus generator, the error and noise model with its testbench, and the plot scripts (Python) |
| signoff/ | hatchreadout.toml, the locked limits copy, cta.toml, latch.toml, the crossing and plot configurations, pending |
| tests/ | pytest, with synthetic waveform cases in tests/cases and planted faults in tests/faults |
| doc/ | Datasheet, cta design, model, design review, crossings, design failure notes and plots |
