# TAIVO

TAIVO is a Python library of layout primitives for the IHP SG13G2 process and
of the analog blocks built from them. Its first block is a pulsed driver for a
common-anode VCSEL in a time-of-flight camera, which sinks the laser current at
its LDN pin and boosts every rising edge with a capacitor switched below ground.

Schematics are SPICE subcircuits written from committed sizing files, layouts
are drawn with klayout.db from the kit's SG13_dev PCells, and benches are plain
ngspice decks.

## 1. Set-up and checks

Two commands do all the set-up on a fresh machine and run the work:

```
make setup      # Python venv with the package and pytest, missing apt packages
make check      # builds, pytest, and signoff run on every configuration
```

`make check` runs the tests (`python -m pytest`) and `signoff run` on every
configuration in signoff/. `bash .ci/run` runs both, the second with an empty
HOME, prints signoff/pending and fails on SIGNOFF FAIL or ERROR.

The following tools must be on the machine.

| Tool | Use |
|---|---|
| ihp-sg13g2 under $PDK_ROOT | PCells, models, DRC and LVS decks |
| ngspice, OpenVAF | simulation and the Verilog-A VCSEL model |
| KLayout, Magic, Netgen | DRC, extraction and LVS, called by signoff |
| signoff | the project's sign-off command |

The benches, the sizing model and the layout check run in the project's venv,
because signoff starts a bench's post script with the `python3` it finds on
PATH. After the two commands above, a shell in the project's root is prepared
once, and every command that the notes and signoff/pending cite then runs as
written there:

```
. .venv/bin/activate
make            # VCSEL model, schematics, layouts and the well junctions
signoff sim signoff/vcsel_driver.toml stress --corner tt --schematic
python -m taivo.sizing map
```

`signoff` is the sign-off of this project. A design is signed off only when
the last line of `signoff run` reads SIGNOFF PASS. SIGNOFF OPEN means that
every failing item stands in signoff/pending, the list of open items with
their reasons and best figures.

## 2. Layout of the repository

| Path | Contents |
|---|---|
| taivo/layout/ | PCell access, MOS blocks, arrays, cmim arrays, rings, straps, vias and track routing |
| taivo/blocks/ | cell generators with their sizing files: the unit cell, the driver's schematic and the primitives' demo cells |
| taivo/sizing/ | analytical model of the boost, with its ODE check (`python -m taivo.sizing`) |
| taivo/checks/ | the isolation and guard-ring layout check and the isolbox junction include |
| taivo/sim/ | measurements on simulated waveforms and the benches' post scripts |
| models/ | Verilog-A of the VCSEL |
| benches/ | ngspice decks |
| cells/ | generated schematics, each naming its generator in the first line |
| signoff/ | configurations, the copied limits and the pending list; signoff/studies/ holds configurations of runs outside CI |
| tests/ | pytest, with tests/cases/ for inputs written here and tests/faults/ for the planted faults |
| doc/ | design notes, datasheets, design review table and budget |

`make` builds the VCSEL model, every schematic and every layout into build/,
with the isolbox include of the unit cell's wells. Two runs stay outside CI
because of their time: `make train-20` runs the pulse bench with 20 pulses at
tt, and `make crossings` runs it on the schematic at the five corner crossings
of signoff/studies/crossings.toml and prints one table against the locked
limits (about 10 minutes on three cores).
