# ibazero

ibazero is a unity-gain reference buffer, delivered as hard IP on IHP SG13G2 for a power-management chip. It takes the 1.2 V bandgap voltage and drives the chip's LDO and ADC reference network, a load of 10 to 30 pF in parallel with 100 kOhm. It is a two-stage Miller amplifier on sg13_hv transistors. Its compensation zero comes from a PMOS in triode whose gate is set by a replica, so that the zero resistance Rz follows 1/gm of the second stage over process and temperature. The buffer has no trim, and its offset is stated untrimmed. A power-down input PD turns it off, and its inverter is the only logic in the buffer. The datasheet, with every figure over the corners and the Verilog-A model, is doc/datasheet.md.

```
 VDD ──┬──────────────────────────────────────────────────────────┐
  ┌────┴─────────────┐ VBP, VBN  ┌──────────────────────────────────┴───────────┐
  │ bias             ├──────────►│ core                                         │
  │ constant gm      │           │  M5 tail        M7 PMOS load                 │
  │ rhigh Rs         │   VIN ───►│  M1/M2 PMOS pair ──N1──► M6 NMOS CS ──┬──────┼──► VOUT
  │ start-up         │   VFB ───►│  M3/M4 NMOS mirror  │                 │      │
  └────┬─────────────┘           │              M8 PMOS triode (Rz)      │      │
       │                         │  replica M10 to M14, XRC ─► M8 gate   │      │
       │                         └─────────────────────┼─────────────────┼──────┘
       │                                               NZ ──── Cc ───────┘
 VSS ──┴──────────────────────────────────────────────────────────────────────
```

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V |
| VSS | supply | ground |
| VIN | input | reference voltage, 1.2 V in use |
| VFB | input | inverting input, tied to VOUT at the load as a sense connection |
| VOUT | output | buffered reference |
| PD | input | power-down, active high, on the VDD domain |

## Results

Every figure below comes from `signoff run signoff/ibazero.toml` on this revision, as `.ci/run` runs it in a fresh clone (the run recorded under Building and testing), over the corners tt, ss_cold, ss_hot and ff_hot. The core is the drawn layout, extracted by Magic with wiring capacitance (marked extracted). The bias and Cc stay schematic, with junction areas and estimated wire loads, and the sign-off table prints these rows as met on the schematic for that reason. The model row compares the Verilog-A model, fitted at each corner from block simulations of the extracted core, with the extracted transistors.

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| open-loop DC gain | at least 66 dB | 86.1 dB | 83.7 dB (ff_hot) | extracted core |
| unity-gain frequency at 30 pF | at least 4 MHz | 6.56 MHz | 4.79 MHz (ss_cold) | extracted core |
| phase margin, loop gain, 10 / 30 pF | at least 55 deg | 91.2 / 74.0 deg | 65.3 deg (ff_hot, 30 pF) | extracted core |
| phase margin, small step, 10 / 30 pF | at least 55 deg | 66.3 / 73.7 deg | 64.3 deg (ss_cold, 10 pF) | extracted core |
| settling to 0.1%, 0.7 V to 1.2 V, 10 / 30 pF | at most 1000 ns | 287 / 265 ns | 486 ns (ss_cold, 10 pF) | extracted core |
| input offset sigma, 50 samples | at most 2 mV | 0.77 mV | | extracted core |
| PSRR+ at 100 kHz | at least 28 dB | 75.3 dB | 73.1 dB (ss_cold) | extracted core |
| supply current | at most 300 uA at tt | 264 uA | | extracted core |
| tracking error from power-up | at most 3 mV | 0.037 mV | 0.119 mV (ff_hot) | extracted core |
| start-up after a 1 us or 1 ms ramp | at most 20 us | 1.23 us | 1.63 us (ss_hot) | extracted core |
| model against transistors, 0.1% settling, 10 / 30 pF | at most 20% | 3.5 / 8.3% | 13.9% (ss_hot, 30 pF) | model against extracted core |
| stretch: offset sigma | at most 1 mV | 0.77 mV | | extracted core |
| stretch: phase margin, every corner | at least 60 deg | 74.0 deg | 65.3 deg (ff_hot, 30 pF) | extracted core |

The project adds rows of its own, listed in the table below. The loop-gain margin at 10 pF is far above the small-step margin, because it includes the phase lead of the zero that lies below the 10 pF load pole. The ring of the small step is the figure that sets the design.

| own row | limit | result |
|---|---|---|
| k = Rz gm6 over the corners | within 20% of its typical 6.05 | 5.20 (ff_hot) to 6.40 (ss_cold) |
| loop-gain margin, 20 mismatch samples at ss_cold and ff_hot, both loads | at least 55 deg | worst 64.5 deg |
| small-step margin, 20 mismatch samples at ss_cold, 10 pF | at least 55 deg | worst 61.7 deg |
| forward bias of the nulling device's junctions during both steps | at most 300 mV | worst 188 mV |
| sigma of V(NB) - V(N1), 50 mismatch samples (stretch) | at most 3 mV | 2.23 mV |
| wake-up to 0.1% of 1.2 V after 30 us of power-down, and after a long power-down, 10 / 30 pF | at most 3 us | 1.70 / 1.70 us at tt, worst 2.38 us (ss_hot) |
| wake-up after each mode change: supply ramp with PD high, PD during a falling and a rising step, PD again during a wake-up | at most 3 us | worst 2.38 us (ss_hot) |
| supply current in power-down | at most 100 nA at tt, 1 uA at every corner | 0.12 / 0.16 nA at tt, worst 8.9 nA (ff_hot) |
| forward bias of M8's junctions through power-down, wake-up and the mode changes | at most 300 mV | worst 214 mV (mode changes, ss_cold, 30 pF) |
| PD level that first moves the buffer, and the margin of its off level below VDD | at least 0.3 V, at least 0.25 V | 0.40 V and 0.32 V (ff_hot) |

The drawn core is judged on its own in signoff/core.toml, of kind analog. `signoff run signoff/core.toml` gives SIGNOFF PASS: zero errors in the kit's KLayout DRC deck, an LVS match in Magic and netgen, and the DC gain of the extracted core at 83.7 dB worst (ff_hot) against 66 dB. `make lvs` runs the kit's KLayout LVS deck as well, and `make rules` measures LU.b and the wide-metal spacing rules with the project's own script. Both run in CI.

PSRR+ is far above a first estimate of 32 to 35 dB, because every current source (M5, M7, M12) takes its gate from VBP, which the bias holds one VSG below VDD. A transient with 100 mV of 100 kHz ripple on VDD at tt gave the same 75.4 dB as the AC run of the first-cut sizes.

The shortest testbenches were also run once at the nine crossings of the specification's ranges on the extracted core (`make crossings`, outside CI). All of them meet their rows, and doc/crossings.md lists the figures.

Open items, with their reasons, are in signoff/pending, which `make test` prints after the sign-off run.

## Design notes

The bias is one constant-gm core in weak inversion with an rhigh source resistor. Its current follows T/Rs, so the input pair in weak inversion keeps gm proportional to 1/Rs, and at ss_cold the current falls only to 0.525 of typical. A second, strong-inversion branch for M6 would have held k flatter, but its current falls to 0.32 at ss_cold, and it would also break the fixed density ratio between the mirror M3/M4 and M6 that keeps the systematic offset low. The drift of k that a single weak core leaves (about 25% with M10 in weak inversion) is cancelled instead by running M10 in moderate inversion, where its gm/ID falls as its current rises.

The zero sits on the load pole of about 23 pF (k = 6.05 with Cc = 4.5 pF). One Rz cannot cancel the load pole at both 10 and 30 pF, so a doublet remains at either load. At 10 pF the zero lies below the load pole, the loop crosses near 15 MHz, and a slow closed-loop pole carries part of the step. There the ring's damping is set by the crossover, gm1 (k - 1) / CL, against the pole Rz C1 on N1 and the mirror pole, which is why k is kept low and M6 short. At 30 pF the zero lies above the load pole, and a larger k would help. The figures below show the loop gain and the small step at both loads, from the extracted core at tt (`make plots`).

![Loop gain at 10 and 30 pF, tt](doc/loopgain.png)

![Small step at 10 and 30 pF, tt](doc/smallstep.png)

The first-cut sizes come from `make sizing`, which reads the gm/ID tables of the kit sweep (`make tables`) and the budgets above. The script carries the rules of the second design pass, and the sizes in design/ lie within a few percent of what it prints after tuning in simulation. doc/failures.md says why each larger change was made.

The replica node NB must equal N1 at every corner. M11 is one finger of M6 and is fed at a quarter of I7 by XM12, seven of the 28 units of M7. The rppd copy XRC draws a quarter of the load current, so M11 keeps the current density of M6 when the 12 uA load current changes with corner. XM14, one unit, returns the current of the M8 gate sink XM13 to NB.

PD high turns the buffer off with eight switches and one inverter, all single sg13_hv devices. In the bias, the gate of the constant-gm core, the start node and VBN go to VSS, VBP goes to VDD, and a PMOS in series opens the start-up pull-up XMP4, which would otherwise draw about 0.7 uA. In the core, N1 and G go to VSS, and an NMOS across Cc lets NZ and M8's well follow VOUT down as the load discharges it. When PD falls, the start-up kicks the bias again, and the wake-up is set mostly by VBP, which falls from VDD at the bias core's current. The datasheet's power-down section gives the states, levels and wake-up times.

The benches print the operating point at every corner: k, V(NB) - V(N1) and V(G). They read Rz and gm6 from node voltages alone, with 10 Hz test currents into NZ, N1 and VOUT that are zero in every other analysis, because the extracted core has no device names to probe. V(G) is also the drain voltage of XM13. On the schematic, with device probes, XM13 runs 25 mV short of its saturation voltage at ss_cold (V(G) 0.180 V) and 59 mV short at fs_cold (0.158 V), and 25 to 128 mV above it at tt, ss_hot and ff_hot. It is in weak triode at the two cold corners with a fast PMOS, and k still holds its row at every corner and crossing.

## Layout

The core is drawn by layout/core.py, which places the kit's PCells (made one at a time by KLayout from layout/pcells.py) and draws every wire at explicit coordinates with gdstk. It reads every device size from design/core.spice, so the schematic and the drawing cannot drift apart. `make layout` writes build/gds/core.gds, which is not committed, and `make layout-plot` writes the picture below.

![Core layout](doc/core_layout.png)

The core is 140 um by 58.5 um. The rows are, from the top:

| row | devices | notes |
|---|---|---|
| current sources | XMD5, M7 (28 units), XMD6 | 5 um by 4 um units, in the VDD well |
| current sources | XMD7, M5 (4 units), M12 (7 units), M14 (1 unit), XMD8 | one poly bar and one VBP track for all four |
| input pair | XMD1, M1A, M2A, M2B, M1B, XMD2 | ABBA row, both sides share one centroid, every unit in the same orientation |
| mirror, second stage, nulling device | M6 and M11, XMD3, M3A, M4A, M4B, M3B, XMD4, M8, M10, M13, MS2, MS3 | M8 in its own well on NZ, M10 in its own well on NB, the power-down switches of G and Cc at the right end |
| N1 switch | MS1 | just above M4A, its drain on the Metal3 drop of N1 from M4A |
| load copy | XRC1 to XRC8 | eight straight rppd pieces of 83.5 um in series |

Metal1 stays inside the devices, Metal2 straps the sources, drains and gates of each row, Metal3 runs vertically between rows and Metal4 carries the nets across. Substrate tie strips run above and below the NMOS row, and well tie strips along both edges of the VDD well. The worst LU.b distance is 4.75 um.

The 10 pF ring loses about 6 deg of small-step margin per 100 fF on N1, so N1 had a budget of about 50 fF of wiring beyond the 15 fF that the schematic estimated. N1 is kept short by placing M2A and M2B in the middle of the pair row, M4A and M4B in the middle of the mirror, and M6 and M8 on either side of the mirror, joined by one Metal4 track. The extracted wiring capacitance of the nodes that matter most is:

| node | extracted wiring capacitance | schematic estimate |
|---|---|---|
| N1 | 38.4 fF (13.9 fF to VSS, 7.0 fF to TAIL, 6.9 fF to VIN) | 15 fF |
| NZ | 10.4 fF | 10 fF |
| MIR | 33.5 fF | 10 fF |
| TAIL | 38.2 fF | 15 fF |
| PD | 8.0 fF | 10 fF, at the top level |

The small-step margin at ss_cold and 10 pF came out at 64.3 deg on the extracted core, against 63.9 deg on the schematic before the power-down devices were added. The worst of its 20 mismatch samples is 61.7 deg. With the same seeds it was 59.5 deg on the extracted core before the power-down devices were added, and 58.9 deg on that schematic.

## Building and testing

You need ngspice 45, OpenVAF, KLayout, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, `$PYTHON_EXE` with the klayout module for the kit's LVS deck, Python 3 with venv, and the `signoff` command. The Python packages are installed into build/venv from requirements.txt.

| command | what it does |
|---|---|
| `make` | installs the Python packages and simulates every testbench at tt, printing its figures |
| `make tables` | sweeps the kit's sg13_hv devices into gm/ID tables in build/gmid |
| `make sizing` | prints the first-cut sizes of the core from those tables |
| `make sensitivity` | runs the design-review cases at tt: M8 width ±15%, 50 fF on N1, halved tolerances |
| `make crossings` | runs loopgain, smallstep, settle, startup and wakeup at the nine crossings of bench/crossings.toml |
| `make plots` | simulates the testbenches and the model bench and writes the datasheet's curves in doc/, which are committed |
| `make layout` | makes the PCells and draws the core into build/gds/core.gds |
| `make lvs` | runs the kit's KLayout LVS deck on the core against design/core.spice |
| `make rules` | measures LU.b and the wide-metal spacing rules on the core |
| `make layout-plot` | writes doc/core_layout.png |
| `make model` | compiles model/ibazero.va with OpenVAF into build/model/ibazero.osdi |
| `make corners` | runs every testbench and the model at the four corners and writes doc/characteristics.md |
| `make model-sweep` | fits the model at every corner and sweeps its settling over load and step size, writing doc/model_sweep.png |
| `make fault-model` | runs the model bench on a copy with tests/faults/tail_half_width.patch applied |
| `make mismatch` | runs 500 mismatch samples of the offset and the 10 pF small step at ss_cold, about 35 min |
| `make startup-ramps` | runs the start-up after 1 us, 1 ms and 10 ms supply ramps at every corner, about 35 min |
| `make bias-bench` | runs the bias alone at every corner and writes doc/bias.png |
| `make test` | runs the pytest cases, KLayout LVS and the rule check, then `signoff run` on every configuration in signoff/ |

CI (`.ci/run`) installs the system packages and calls `make test`. In a fresh clone of the revision before this note on an 8-core machine it took 4 min 29 s, of which the rows of signoff/ibazero.toml on the extracted core, the model and power-down benches among them, took 206 s, its three faults 11 s, the whole of signoff/core.toml with its fault about 20 s, and pytest 20 s. Both configurations gave SIGNOFF PASS. The gm/ID look-up is the project's own numpy interpolation in ibazero/gmid.py, and pygmid is not used.

## Sign-off

`signoff` is a tool this project needs. It runs the testbenches at every corner and mismatch sample and holds each figure to the specification's limits, which are copied unchanged into signoff/ibazero.limits.toml and signoff/core.limits.toml. Only SIGNOFF PASS is signed off. A missed row listed in signoff/pending turns the verdict into SIGNOFF OPEN. The pending list also names the parts of the specification that are not built yet, and no release is made while it holds one. On this revision it holds no item.

Each configuration plants its faults in a copy of the project and checks that a passing item then fails:

| fault | patch | caught by |
|---|---|---|
| the replica diode M11 drawn with two fingers of M6 | tests/faults/replica_two_fingers.patch | row rz_tracking in ibazero.toml (k falls to 2.7 to 3.4) |
| the tail M5 entered with two units instead of four | tests/faults/tail_half_width.patch | row ugf in ibazero.toml (2.80 MHz at ss_cold and 30 pF) |
| the start-up pull-up XMP4 wired to VDD past its power-down switch XMP5 | tests/faults/pullup_switch_bypassed.patch | row power_down_current_typical in ibazero.toml (742 nA at tt) |
| the Metal3 drop of MIR without its Via2 at the mirror | tests/faults/mirror_via_missing.patch | LVS in core.toml |

The half-width tail also moves the model. `make fault-model` applies its patch to a copy and runs the model bench there at 30 pF: itail falls from 24.8 to 12.4 uA and gm1 from 233 to 136 uS at tt, and the model's unity-gain frequency at ss_cold from 4.78 to 2.81 MHz, against 2.80 MHz for the transistors.

## Files

| path | contents |
|---|---|
| design/ | bias.spice, core.spice and the top level ibazero.spice, hand-written SPICE |
| bench/ | the ngspice testbenches |
| ibazero/ | extractors, the model's bench and sweeps, kit sweep, sizing, sensitivity and plot scripts |
| model/ | ibazero.va, the Verilog-A model |
| tests/ | pytest cases; tests/cases/make_cases.py simulates their raw-file inputs and tests/cases/make_layouts.py writes the rule check's layouts at test time; tests/faults/ holds the planted faults |
| layout/ | the core's layout script, its PCell request, KLayout LVS, the own rule check and the layout plot |
| signoff/ | the sign-off configurations ibazero.toml (kind models) and core.toml (kind analog), the limits copies and the pending list |
| doc/ | datasheet.md, characteristics.md (written by `make corners`), records.md (the runs too long for CI), design_review.rst, crossings.md, failures.md, and the plots written by `make plots`, `make model-sweep` and `make layout-plot` |
