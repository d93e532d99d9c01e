# sugarbias

sugarbias is a constant-gm bias generator for SKY130. A beta-multiplier reference with a 1:4 nfet pair and a res_high_po resistor of about 10 kOhm sets a current whose reference device has a transconductance near 1/R. Two cascoded mirror banks copy that current to eight 10 uA sinks and eight 10 uA sources, so every amplifier biased from them has a gm that tracks one resistor rather than mobility and threshold. A four-bit trim of the resistor takes its process spread out of gm. It runs from 1.62 to 1.98 V over -40 to 85 C, a power-down pin turns it off completely, and PD and the trim pins come from a logic supply of their own.

```
            VDD ─────────────┬───────────────────────────┬──────────────────────┐
                             │                           │                      │
   PD ─► powerdown ─► PDI ─► startup: leaker ─► SU ─► injector pulls VBP down   │
            │ clamps          sensor (VBN, VCN) clears SU                       │
            ▼                                                                   │
   beta core    M3 │ M4    pfet units, cascodes gated at VSS      VBP ─────────►├─► sources: 8 x (pfet unit + cascode) ─► ISRC0..7
                M1C│ M2C   nfet cascodes on VCN and VCR                         │
                M1 │ M2    1 and 4 nfet units, R in M2's source   VBN, VCN ────►├─► sinks:   8 x (nfet unit + cascode) ─► ISNK0..7
                   R       res_high_po, 19 fixed segments                       │
                   │       + 4 binary trim sections ◄── trimswitch ◄── TRIM0..3 │
   cascode bias: VCN and VCR from nfet diodes fed by pfet unit copies of M3     │
            VSS ─────────────┴───────────────────────────┴──────────────────────┘
```

## Results

Sign-off figures from the run of `.ci/run` (which calls `make check`) in a clean clone on 2026-12-25, which took 626 s on eight cores, over the tt, slow (ss, 1.62 V, -40 C, low R, logic supply 1.98 V) and fast (ff, 1.98 V, 85 C, high R, logic supply 1.62 V) corners at trim code 7. The whole generator is drawn, and every figure below is from one extraction of the drawn top (capacitance only), with PD and TRIM driven by kit standard cells on the logic supply. The start-up path current is from the schematic, because it is a device current inside the core, and the model row compares the real-number model with the extracted top. `sugarbias_top` (the drawn top) and `sugarbias_core`, `sugarbias_sinks` and `sugarbias_sources` (the drawn cells) give SIGNOFF PASS. `sugarbias` (the specification's rows) gives SIGNOFF OPEN, because the five rows of the trim register stand on the pending list until the register is built.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output current of every output, held at 0.9 V | 9.2 to 10.8 uA | 9.93 to 10.06 uA | tt | met |
| gm of the test device against its typical value | -25 to 25 % | 20.83 % | slow | met |
| gm with mismatch, every one of 40 samples (own row) | -25 to 25 % | 24.13 % | slow | met |
| Sink mismatch, worst of eight outputs (40 samples) | 1.0 % | 0.490 % | slow | met |
| Source mismatch, worst of eight outputs (40 samples) | 1.0 % | 0.708 % | slow | met |
| Output change over 1.62 to 1.98 V | 2 % | 0.206 % | slow | met |
| Sink compliance, 0.5 to 1.3 V | 2 % | 0.052 % | slow | met |
| Source compliance, 0.3 to 1.0 V | 2 % | 0.0021 % | slow | met |
| Settling after a 1 us supply ramp | 10 us | 2.83 us | slow | met |
| Settling after a 1 ms supply ramp | 10 us | 0 us | all | met |
| Settling after power-down release | 10 us | 2.30 us | slow | met |
| Settling with 2 pF across the resistor | 10 us | 2.84 us | slow | met |
| Ripple with 2 pF across the resistor | 1 % | 2.1e-6 % | slow | met |
| Settling and ripple with 30 pF across the resistor (own rows) | 10 us, 1 % | 4.20 us, 2.1e-6 % | slow | met |
| Supply current, outputs excluded | 70 uA | 34.7 uA | tt | met |
| Supply current under power-down, 85 C | 1 uA | 0.0044 uA | fast | met |
| Model against transistors, output current | 3 % | 0.204 % | slow | met, model against extracted |
| Start-up path current once running (stretch) | 100 nA | 33.0 nA | fast | schematic only (`make margins`); not measurable on the extracted generator |
| Restart after 10 us, 100 us or 1 ms without supply (own row) | 10 us | 2.67 us | slow | met |
| Recovery from dips to 0.7, 0.85 and 1.0 V (own row) | 10 us | 1.90 us | slow | met |
| Start-up node beyond the rails, 1 us ramp and PD release (own rows) | 0.3 V | 0.014 V | slow | met |
| Any node beyond the rails, 1 us ramp and PD release (own rows) | 0.3 V | 0.088 V | slow | met |
| Largest voltage across a transistor: ramp, release, dips, code steps (own rows) | 2.0 V | 1.983, 1.996, 1.997, 1.9998 V | fast | met |
| Trimmed gm at 27 C, and at the corner's supply and temperature (own rows) | 1.5 %, 8 % | 0.71 %, 6.76 % | slow | met |
| Trim code chosen (own row) | 2 to 13 | 12 (slow), 3 (fast) | slow, fast | met |
| Smallest and largest step of gm between codes (own rows) | at least 1 %, at most 3.5 % | 1.96 %, 3.30 % | slow | met |
| Settling and lowest current after a code step (own rows) | 10 us, at least 0.5 | 2.94 us, 0.978 | fast | met |
| Trim register: testbench, reset, routing, slack at slow and fast | | not built | | pending |

| Drawn cell | Area | Budget | DRC | LVS |
|---|---|---|---|---|
| sugarbias (top) | 28748 um² | 40000 um² | no violation | match |
| sugarbias_core | 14909 um² | 15000 um² | no violation | match |
| sugarbias_sinks | 2027 um² | 8000 um² | no violation | match |
| sugarbias_sources | 5359 um² | 8000 um² | no violation | match |

The planted faults are caught in the same run: the injector's drain on VBN (supply_change 100 %), a missing drain via in source 5 (model_match, 9.8 % against 3 %), a sink unit half on its neighbour's net (sink bank LVS) and the start-up sensor on VBP (core LVS). `signoff/pending`, which CI prints, lists the trim register's rows and parts, the stretch row for the start-up path current, which no bench can read on the extracted generator, and the largest voltage across a transistor at the 1.98 V, -40 C crossings (2.0019 V against the own limit of 2.0 V, `make crossings`), which lies outside the sign-off corners. The datasheet (`doc/datasheet.rst`) gives the pins, the operating conditions, the typical curves and the real-number model. The design notes give the figures of every row, the trim, the crossings, the margins and the loop gain.

## Use

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off, together with ngspice, xschem, Magic, netgen, Icarus Verilog (12 or 13), GNU make, Python 3 and the SKY130 PDK under `$PDK_ROOT`. `.ci/run` installs from Debian whichever of these tools is missing. KLayout's Python module (`$PYTHON_EXE`) is needed only for the layout pictures, and matplotlib (`python3 -m pip install matplotlib`) only for the plots. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make main      # netlists and draws the cells and runs the whole generator at typical, printing the sixteen output currents
make check     # netlists, layouts, unit tests, and signoff run on every configuration in signoff/ (what .ci/run calls)
```

Other targets:

| Target | What it does |
|---|---|
| `make netlists`, `make layout` | the xschem netlists under build/netlist, and the GDS of every drawn cell under build/layout |
| `make test`, `make signoff` | the unit tests and the model's testbench, and signoff run on every configuration |
| `make model` | the model's testbench in Icarus, and the refusal of every malformed parameter file |
| `make model-parameters` | the model's parameter files model/tt.par, slow.par and fast.par, from the model bench on the extracted top |
| `make devices` | the device bench at tt, slow and fast, on the schematic |
| `make margins` | Vds - Vdsat of the core, bias and unit devices and the start-up path current, on the schematic at the three corners and 24 crossings |
| `make loop` | the core's loop gain by double injection, on the schematic at tt, slow and fast |
| `make crossings` | the shortest bench of each block at the 24 crossings, on the extracted top |
| `make trim-mismatch` | the trim search on 40 mismatch samples at slow and fast, on the extracted top (`TRIM_FLAGS=--schematic` for the schematic) |
| `make plots` | the datasheet's plots under doc/plots, from runs of their own on the extracted top |
| `make pictures` | the layout pictures under doc/layout, from the GDS |
| `make clean` | removes build/ |

PD and TRIM0 to TRIM3 are static levels from the logic supply, each buffered by transistor-level inverters with a long first stage. The register that loads the trim code is not built yet, and its rows stand on the pending list.

## Contents

| Path | Contents |
|---|---|
| `xschem/` | the eight leaf cells as xschem schematics; `make_banks.py` writes the two bank schematics, `make_resistor.py` the resistor and `make_trimswitch.py` the trim switches |
| `spice/` | `sugarbias_core` and the top `sugarbias`, hand-written SPICE |
| `layout/` | one Magic Tcl script for each drawn cell and for the top, and `render.py`, which draws the layout pictures |
| `model/` | the real-number SystemVerilog model and its parameter files for tt, slow and fast |
| `benches/` | the ngspice testbenches, the gm, loop and model commands, `transient.py`, which reads the benches' waveforms and prints their figures, and the configurations of the schematic-only, crossing and plot runs |
| `signoff/` | the sign-off configuration, the locked limits, one configuration for each drawn cell, and the pending list |
| `tests/` | unit tests of the project's own measurements, the model's testbench, their inputs and the planted faults |
| `doc/` | datasheet, design notes, design review, design failures, the plots under `doc/plots` with their generator `plots.py`, and the layout pictures under `doc/layout` |

The top subcircuit's port order is `VDD VSS PD ISNK0 .. ISNK7 ISRC0 .. ISRC7 TRIM0 .. TRIM3`.
