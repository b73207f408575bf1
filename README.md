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

RESULTS_TABLE

Rows not yet met, and parts of the specification not built yet, are listed with their reasons in signoff/pending, which CI prints.

## Set-up and tests

The project needs the tools of this machine kind: ngspice 45, xschem, Verilator, the sky130A PDK under `PDK_ROOT`, Python 3 with numpy and scipy, and `signoff`, the project's sign-off command. Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off; `SIGNOFF OPEN` means that every failure is on the pending list.

| Command | What it does |
|---|---|
| `make column` | Netlists the cells, builds the sequencer for d_cosim and runs the column testbench at tt |
| `make test` | Builds everything, runs pytest, then `signoff run` on every configuration in signoff/, and prints signoff/pending |

`.ci/run` installs the Python packages in requirements.txt and calls `make test`. WALL_TIME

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
