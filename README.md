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

The cta is described in doc/cta.rst, with its ports, slot table, operating point and mismatch shares. The design review table is doc/design_review.rst, and the design failures met so far are in doc/failures.

## Results

The figures below were made on the schematic with `signoff sim signoff/hatchreadout.toml BENCH --corner CORNER --schematic`, one corner at a time, on the commit that carries this table. "Worst" is the worst corner of the row's corners. CI runs the same benches through `signoff run` on every configuration and prints its own table.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Correct decisions, typical | at least 100 % | 100 % | tt | met, schematic |
| Correct decisions, every corner | at least 100 % | 100 % | all three | met on the schematic; the extracted core is not yet in the column (see below) |
| Decision threshold referred to the column | 0.3 to 0.7 mV | 0.592 mV | ss_cold, ff_hot | met, schematic (0.544 mV at tt) |
| Threshold mismatch sigma, 30 samples | at most 0.3 mV | 0.69 mV | tt | missed, schematic |
| Input-referred noise, estimate from .noise plus sampled kT/C | at most 0.12 mV | 0.123 mV | ff_hot | missed, schematic (0.105 mV at tt, 0.090 mV at ss_cold) |
| Active power per column, sink included | at most 20 uW | 18.03 uW | tt | met, schematic |
| Power-down current per column | at most 50 nA | 4.3 nA | ff_hot | met, schematic |
| Power-down release to the first correct decision | at most 2 us | 1.70 us | ss_cold | met, schematic |
| Threshold difference between two alternating jots (project row) | at most 0.04 mV | 0.064 mV | ss_cold | missed, schematic (0.003 mV at tt, 0.034 mV at ff_hot) |
| Model, sequencer bench, sequencer flow | | no figure | | not built |

The column testbench also prints the gain (20.2 at tt, 21.2 at ss_cold, 17.4 at ff_hot), the memory of the previous decision (0.06, 0.09 and 0.03 mV), and the headroom of the reset sources at the end of reset.

The cta and the latch are drawn. signoff/cta.toml passes DRC, LVS and its power-down row on the drawn cta. signoff/latch.toml passes DRC and LVS, and its decision row is open. The column is simulated with the schematics of both cells, because the extracted cta still costs gain and power against the schematic; signoff/pending gives the figures.

| Cell | Area |
|---|---|
| cta (main and replica, with the capacitor array) | 73,900 um2 (267.9 um x 275.8 um) |
| latch | 1,019 um2 |

Rows not yet met, and parts of the specification not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Set-up and tests

The project needs the tools of this machine kind: ngspice 45, xschem, Magic, Netgen, KLayout, Verilator, the sky130A PDK under `PDK_ROOT`, Python 3 with numpy, and `signoff`, the project's sign-off command. Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off; `SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make` | Netlists the xschem cells, builds the sequencer for d_cosim, writes the stimulus and draws the cta and latch with Magic |
| `make column` | Runs the column testbench at tt |
| `make crossings` | Runs the column and settling testbenches at the crossings of the supply, temperature and passive ranges (signoff/crossings, not part of CI) |
| `make test` | Builds everything, runs pytest, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

`.ci/run` installs the Python packages in requirements.txt and calls `make test`. The block testbenches in bench/block are not part of CI: bench/block/cta_shares.py (threshold share of every device, `python3 bench/block/cta_shares.py tt`), the latch's offset script, and the latch decks, which run through `signoff sim signoff/latch.toml latch_decide --corner tt`. Decks that include spice/sequencer.spice name the d_cosim library through `$ROOT`, which signoff replaces with the project root and ngspice does not, so by hand `$ROOT` must be replaced in a copy first.

## Contents

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells sink, sampler and latch (.sch, .sym) |
| spice/ | cta.spice (the cta cell), column.spice over the cells, and testbench models: jot followers, column line, sources, sequencer and search wrappers |
| rtl/ | sequencer.sv and its d_cosim wrapper |
| layout/ | Magic Tcl scripts of the cta and the latch, and the twin check of the extracted cta |
| bench/ | Testbench decks, the bench-only threshold search, and block testbenches under bench/block |
| hatchreadout/ | Measurement scripts and stimulus generator (Python) |
| signoff/ | hatchreadout.toml, the locked limits copy, cta.toml, latch.toml, the crossing configuration, pending |
| tests/ | pytest, with synthetic waveform cases in tests/cases and planted faults in tests/faults |
| doc/ | Datasheet, cta design, design review, design failure notes and layout plots |
