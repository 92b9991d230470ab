# ibazero

ibazero is a unity-gain reference buffer, delivered as hard IP on IHP SG13G2 for a power-management chip. It takes the 1.2 V bandgap voltage and drives the chip's LDO and ADC reference network, a load of 10 to 30 pF in parallel with 100 kOhm. It is a two-stage Miller amplifier on sg13_hv transistors. Its compensation zero comes from a PMOS in triode whose gate is set by a replica, so that the zero resistance Rz follows 1/gm of the second stage over process and temperature. The buffer has no trim and no logic, and its offset is stated untrimmed.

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

## Results

Every figure below comes from the schematic with junction areas and estimated wire loads, in the run `signoff run signoff/ibazero.toml` of this revision, over the corners tt, ss_cold, ss_hot and ff_hot. The core is not drawn yet, so no figure is from an extracted layout, and the Verilog-A model does not exist yet. Rows that the specification sets on the extracted layout are met on the schematic only, and stay open until the layout exists.

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| open-loop DC gain | at least 66 dB | 86.3 dB | 83.9 dB (ff_hot) | schematic |
| unity-gain frequency at 30 pF | at least 4 MHz | 6.50 MHz | 4.73 MHz (ss_cold) | schematic |
| phase margin, loop gain, 10 / 30 pF | at least 55 deg | 91.0 / 73.7 deg | 65.0 deg (ff_hot, 30 pF) | schematic |
| phase margin, small step, 10 / 30 pF | at least 55 deg | 65.7 / 73.7 deg | 63.9 deg (ss_cold, 10 pF) | schematic |
| settling to 0.1%, 0.7 V to 1.2 V, 10 / 30 pF | at most 1000 ns | 288 / 267 ns | 487 ns (ss_cold, 10 pF) | schematic |
| input offset sigma, 50 samples | at most 2 mV | 0.69 mV | | schematic |
| PSRR+ at 100 kHz | at least 28 dB | 75.0 dB | 72.8 dB (ss_cold) | schematic |
| supply current | at most 300 uA at tt | 262 uA | | schematic |
| tracking error from power-up | at most 3 mV | 0.049 mV | 0.149 mV (ff_hot) | schematic |
| start-up after a 1 us or 1 ms ramp | at most 20 us | 1.21 us | 1.59 us (ss_hot) | schematic |
| model against transistors, settling | at most 20% | | | not built |
| stretch: offset sigma | at most 1 mV | 0.69 mV | | schematic |
| stretch: phase margin, every corner | at least 60 deg | 73.7 deg | 65.0 deg (ff_hot, 30 pF) | schematic |

The project adds rows of its own, listed in the table below. The loop-gain margin at 10 pF is far above the small-step margin, because it includes the phase lead of the zero that lies below the 10 pF load pole. The ring of the small step is the figure that sets the design.

| own row | limit | result |
|---|---|---|
| k = Rz gm6 over the corners | within 20% of its typical 6.05 | 5.20 (ff_hot) to 6.37 (ss_cold) |
| loop-gain margin, 20 mismatch samples at ss_cold and ff_hot, both loads | at least 55 deg | worst 64.0 deg |
| small-step margin, 20 mismatch samples at ss_cold, 10 pF | at least 55 deg | worst 58.9 deg |
| forward bias of the nulling device's junctions during both steps | at most 300 mV | worst 188 mV |
| sigma of V(NB) - V(N1), 50 mismatch samples (stretch) | at most 3 mV | 2.61 mV |

PSRR+ is far above a first estimate of 32 to 35 dB, because every current source (M5, M7, M12) takes its gate from VBP, which the bias holds one VSG below VDD. A transient with 100 mV of 100 kHz ripple on VDD at tt gave the same 75.4 dB as the AC run of the first-cut sizes.

The shortest testbenches were also run once at the nine crossings of the specification's ranges (`make crossings`, outside CI). All of them meet their rows, and doc/crossings.md lists the figures.

Open items, with their reasons, are in signoff/pending, which `make test` prints after the sign-off run.

## Design notes

The bias is one constant-gm core in weak inversion with an rhigh source resistor. Its current follows T/Rs, so the input pair in weak inversion keeps gm proportional to 1/Rs, and at ss_cold the current falls only to 0.525 of typical. A second, strong-inversion branch for M6 would have held k flatter, but its current falls to 0.32 at ss_cold, and it would also break the fixed density ratio between the mirror M3/M4 and M6 that keeps the systematic offset low. The drift of k that a single weak core leaves (about 25% with M10 in weak inversion) is cancelled instead by running M10 in moderate inversion, where its gm/ID falls as its current rises.

The zero sits on the load pole of about 23 pF (k = 6.05 with Cc = 4.5 pF). One Rz cannot cancel the load pole at both 10 and 30 pF, so a doublet remains at either load. At 10 pF the zero lies below the load pole, the loop crosses near 15 MHz, and a slow closed-loop pole carries part of the step. There the ring's damping is set by the crossover, gm1 (k - 1) / CL, against the pole Rz C1 on N1 and the mirror pole, which is why k is kept low and M6 short. At 30 pF the zero lies above the load pole, and a larger k would help. The figures below show the loop gain and the small step at both loads, from the schematic at tt (`make plots`).

![Loop gain at 10 and 30 pF, tt](doc/loopgain.png)

![Small step at 10 and 30 pF, tt](doc/smallstep.png)

The first-cut sizes come from `make sizing`, which reads the gm/ID tables of the kit sweep (`make tables`) and the budgets above. The script carries the rules of the second design pass, and the sizes in design/ lie within a few percent of what it prints after tuning in simulation. doc/failures.md says why each larger change was made.

The replica node NB must equal N1 at every corner. M11 is fed at 1/3.82 of I7, and the rppd resistor XRC draws 1/3.82 of the load current, so M11 keeps the current density of M6 when the 12 uA load current changes with corner. XM14 returns the current of the M8 gate sink XM13 to NB.

## Building and testing

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, Python 3 with venv, and the `signoff` command. The Python packages are installed into build/venv from requirements.txt.

| command | what it does |
|---|---|
| `make` | installs the Python packages and simulates every testbench at tt, printing its figures |
| `make tables` | sweeps the kit's sg13_hv devices into gm/ID tables in build/gmid |
| `make sizing` | prints the first-cut sizes of the core from those tables |
| `make sensitivity` | runs the design-review cases at tt: M8 width ±15%, 50 fF on N1, halved tolerances |
| `make crossings` | runs loopgain, smallstep, settle and startup at the nine crossings of bench/crossings.toml |
| `make plots` | simulates loopgain and smallstep at tt and writes doc/loopgain.png and doc/smallstep.png, which are committed |
| `make test` | runs the pytest cases, then `signoff run` on every configuration in signoff/ |

CI (`.ci/run`) installs the system packages and calls `make test`. In a fresh clone of this revision on an 8-core machine it took 2 min 2 s, of which the sign-off run took 81 s and pytest 19 s. The gm/ID look-up is the project's own numpy interpolation in ibazero/gmid.py, and pygmid is not used.

## Sign-off

`signoff` is a tool this project needs. It runs the testbenches at every corner and mismatch sample and holds each figure to the specification's limits, which are copied unchanged into signoff/ibazero.limits.toml. Only SIGNOFF PASS is signed off. While items stand in signoff/pending the verdict is SIGNOFF OPEN, and no release is made.

## Files

| path | contents |
|---|---|
| design/ | bias.spice, core.spice and the top level ibazero.spice, hand-written SPICE |
| bench/ | the ngspice testbenches |
| ibazero/ | extractors, kit sweep, sizing, sensitivity and plot scripts |
| tests/ | pytest cases; tests/cases/make_cases.py simulates their raw-file inputs at test time |
| signoff/ | the sign-off configuration, the limits and the pending list |
| doc/ | design_review.rst, crossings.md, failures.md and the plots loopgain.png and smallstep.png, written by `make plots` |
