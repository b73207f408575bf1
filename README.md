# hatchreadout

hatchreadout is one column of a photon-counting readout for a quanta image sensor on SKY130. Each column turns the difference between two interrogations of a binary jot, 0 mV or 1 mV on the column line, into a bit at 2 MS/s. The amplifier is the improved charge-transfer amplifier (CTA) of Masoodian, Odame and Fossum, "Low-power readout circuit for quanta image sensors", section "Improved CTA": its nodes A and B are reset through the diode-connected level shifters MPD and MND instead of being discharged to the rails. A replica CTA gives the latch a reference that carries the same tails and injections, and a REF step through a small MIM capacitor places the threshold at 0.5 mV at the column. A StrongARM latch with an SR stage holds the bit. The column has a power-down input and a defined wake-up, and a SystemVerilog sequencer, shared by all columns, drives its phases.

```
 jot followers --+-- col --------------------------------------+
 (testbench)     |                                              |
               sink <- ibias, power_down            sampler (track, clamp)
                 |                                      |top       |in
                 +-- bias --> cta reset currents   +----CS----+----+-- MP, MN --- out --+
                                                   |  REF -- Cref --+   CT_A, CT_B     |--> latch --> dout
                                                   |  replica: own clamp, CS', MP', MN' |   (StrongARM + SR)
                                                   |  CT_A', CT_B' ------------- outr --+
 clk, rst_n, pd --> sequencer --> power_down, reset, clamp, precharge, track, init, transfer, strobe, valid
```

## Results

Every figure below comes from the schematic (no block is drawn yet), run by `signoff run signoff/hatchreadout.toml` in CI, and is taken from that run's spec/table.md. "Worst" is the worst corner of the row's corners.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Correct decisions, typical | at least 100 % | 100 % | tt | met, schematic |
| Correct decisions, every corner | at least 100 % | 81.25 % | ss_cold | missed, schematic (100 % at tt and ff_hot) |
| Decision threshold referred to the column | 0.3 to 0.7 mV | 0.319 mV | ss_cold | met, schematic (0.566 mV greatest) |
| Threshold mismatch sigma | at most 0.3 mV | no figure | tt, ss_cold | not measured |
| Input-referred noise, estimate from .noise plus sampled kT/C | at most 0.12 mV | 0.143 mV | ff_hot | missed, schematic (0.109 mV least) |
| Active power per column, sink included | at most 20 uW | 19.7 uW | tt | met, schematic |
| Power-down current per column | at most 50 nA | 4.9 nA | ff_hot | met, schematic |
| Power-down release to the first correct decision | at most 2 us | no figure | ss_cold | not measured |
| Threshold difference between two alternating jots | at most 0.04 mV | 2.18 mV | ss_cold | missed, schematic (0.157 mV at tt) |
| Model, sequencer bench, sequencer flow | | no figure | | not built |

Rows not yet met, and parts of the specification not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Set-up and tests

The project needs the tools of this machine kind: ngspice 45, xschem, Verilator, the sky130A PDK under `PDK_ROOT`, Python 3 with numpy and scipy, and `signoff`, the project's sign-off command. Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off; `SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make column` | Netlists the cells, builds the sequencer for d_cosim and runs the column testbench at tt |
| `make test` | Builds everything, runs pytest, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

`.ci/run` installs the Python packages in requirements.txt and calls `make test`. The block testbenches in bench/block are not part of CI. They run from the project root after `make`, for example `ngspice -b bench/block/cta_conversion.sp`. Decks that include spice/sequencer.spice, such as bench/block/sequencer_phases.sp, name the d_cosim library through `$ROOT`, which signoff replaces with the project root and ngspice does not, so by hand `$ROOT` must be replaced in a copy first. On this 8-core machine the whole CI run took 6 minutes of wall time and 38 minutes of CPU time. One threshold sample (a successive approximation in one transient) takes about 34 s of CPU time at tt.

## Contents

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells sink, sampler, cta and latch (.sch, .sym) |
| spice/ | column.spice over the cells, and testbench models: jot followers, column line, sources, sequencer and search wrappers |
| rtl/ | sequencer.sv and its d_cosim wrapper |
| bench/ | Testbench decks, the bench-only threshold search, and block testbenches under bench/block |
| hatchreadout/ | Measurement scripts and stimulus generator (Python) |
| signoff/ | hatchreadout.toml, the locked limits copy, pending |
| tests/ | pytest, with synthetic waveform cases in tests/cases |
| doc/ | Datasheet, design review and design failure notes |
