# sugarbias

sugarbias is a constant-gm bias generator for SKY130. A beta-multiplier reference with a 1:4 nfet pair and a res_high_po resistor of about 10 kOhm sets a current whose reference device has a transconductance near 1/R. Two cascoded mirror banks copy that current to eight 10 uA sinks and eight 10 uA sources, so every amplifier biased from them has a gm that tracks one resistor rather than mobility and threshold. It runs from 1.62 to 1.98 V over -40 to 85 C, untrimmed, and a power-down pin turns it off completely.

```
            VDD ─────────────┬───────────────────────────┬──────────────────────┐
                             │                           │                      │
   PD ─► powerdown ─► PDI ─► startup: leaker ─► SU ─► injector pulls VBP down   │
            │ clamps          sensor (VBN, VCN) clears SU                       │
            ▼                                                                   │
   beta core    M3 │ M4    pfet units, cascodes gated at VSS      VBP ─────────►├─► sources: 8 x (pfet unit + cascode) ─► ISRC0..7
                M1C│ M2C   nfet cascodes on VCN and VCR                         │
                M1 │ M2    1 and 4 nfet units, R in M2's source   VBN, VCN ────►├─► sinks:   8 x (nfet unit + cascode) ─► ISNK0..7
                   R       res_high_po, 24 segments                             │
   cascode bias: VCN and VCR from nfet diodes fed by pfet unit copies of M3     │
            VSS ─────────────┴───────────────────────────┴──────────────────────┘
```

## Results

Sign-off figures from `signoff run signoff/sugarbias.toml` (the run that `make check` makes), on 2026-12-25, over the tt, slow (ss, 1.62 V, -40 C, low R) and fast (ff, 1.98 V, 85 C, high R) corners. No block is drawn yet, so every figure comes from the schematic with junction areas and estimated wire loads, and the rows that the specification sets on extracted transistors are met on the schematic only.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Output current of every output, held at 0.9 V | 9.2 to 10.8 uA | 10.081 uA | tt | met on the schematic |
| gm of the test device against its typical value | -25 to 25 % | 23.26 % | slow | met on the schematic |
| Sink mismatch, worst of eight outputs (40 samples) | 1.0 % | 0.519 % | slow | met on the schematic |
| Source mismatch, worst of eight outputs (40 samples) | 1.0 % | 0.698 % | slow | met on the schematic |
| Output change over 1.62 to 1.98 V | 2 % | 0.057 % | fast | met on the schematic |
| Sink compliance, 0.5 to 1.3 V | 2 % | 0.029 % | slow | met on the schematic |
| Source compliance, 0.3 to 1.0 V | 2 % | 0.0022 % | slow | met on the schematic |
| Settling after a 1 us supply ramp | 10 us | 0.76 us | slow | met on the schematic |
| Settling after a 1 ms supply ramp | 10 us | 0 us | all | met on the schematic |
| Settling after power-down release | 10 us | 0.82 us | slow | met on the schematic |
| Settling with 2 pF across the resistor | 10 us | 0.82 us | slow | met on the schematic |
| Ripple with 2 pF across the resistor | 1 % | 1.9e-5 % | slow | met on the schematic |
| Supply current, outputs excluded | 70 uA | 35.3 uA | tt | met on the schematic |
| Supply current under power-down, 85 C | 1 uA | 0.053 uA | fast | met on the schematic |
| Model against transistors, output current | 3 % | | | not built |
| Start-up path current once running (stretch) | 100 nA | 11.7 nA | fast | met on the schematic |
| Restart after 10 us, 100 us or 1 ms without supply (own row) | 10 us | 5.2 us | slow | met on the schematic |

Open items are listed in `signoff/pending`, which CI prints.

## Use

The project needs the `signoff` command, which is installed on the machine and is the project's sign-off, together with ngspice, xschem, Magic, netgen, GNU make, Python 3 and the SKY130 PDK under `$PDK_ROOT`. KLayout's Python module (`$PYTHON_EXE`) is needed only for the layout pictures. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make main      # netlists and draws the cells and runs the whole generator at typical, printing the sixteen output currents
make check     # netlists, layouts, unit tests, and signoff run on every configuration in signoff/ (what .ci/run calls)
```

Other targets:

| Target | What it does |
|---|---|
| `make netlists`, `make layout` | the xschem netlists under build/netlist, and the GDS of every drawn cell under build/layout |
| `make test`, `make signoff` | the unit tests, and signoff run on every configuration |
| `make devices` | the device bench at tt, slow and fast, on the schematic |
| `make margins` | Vds - Vdsat of the core, bias and unit devices and the start-up path current, on the schematic at the three corners and 24 crossings |
| `make loop` | the core's loop gain by double injection, on the schematic at tt, slow and fast |
| `make crossings` | the shortest bench of each block at the 24 crossings, on the extracted cells |
| `make pictures` | the layout pictures under doc/layout, from the GDS |
| `make clean` | removes build/ |

The generator has no clocked logic. PD is a static level buffered by two transistor-level inverters in the power-down cell, so the logic rows and the logic fault of the sign-off have nothing to judge.

## Contents

| Path | Contents |
|---|---|
| `xschem/` | the seven leaf cells as xschem schematics; `make_banks.py` writes the two bank schematics |
| `spice/` | `sugarbias_core` and the top `sugarbias`, hand-written SPICE; the top keeps estimated route loads until it is drawn |
| `layout/` | one Magic Tcl script for each drawn cell, and `render.py`, which draws the layout pictures |
| `benches/` | the ngspice testbenches, the gm and loop commands, `transient.py`, which reads the benches' waveforms and prints their figures, and the configurations of the schematic-only and crossing runs |
| `signoff/` | the sign-off configuration, the locked limits, one configuration for each drawn cell, and the pending list |
| `tests/` | unit tests of the project's own measurements, their inputs and the planted faults |
| `doc/` | datasheet, design notes, design review, design failures, and the layout pictures under `doc/layout` |

The top subcircuit's port order is `VDD VSS PD ISNK0 .. ISNK7 ISRC0 .. ISRC7`.
