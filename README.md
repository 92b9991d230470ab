# ibazero

ibazero is a unity-gain reference buffer, delivered as one hard macro on IHP SG13G2 for a power-management chip. It takes the 1.2 V bandgap voltage and drives the chip's LDO and ADC reference network, a load of 10 to 30 pF in parallel with 100 kOhm. It is a two-stage Miller amplifier on sg13_hv transistors. Its compensation zero comes from a PMOS in triode whose gate is set by a replica, so that the zero resistance Rz follows 1/gm of the second stage over process and temperature. The buffer has no trim, and its offset is stated untrimmed. A power-down input PD turns it off, and a low-power input LP runs it at 0.31 of its current with every loop stable on the same compensation. The inverters of PD and LP are the only logic in the buffer.

The macro is 140.4 um by 117.8 um (0.0165 mm2). You receive it as the GDS of its top cell ibazero, written by `make layout` from the scripts in layout/, its LEF abstract build/lef/ibazero.lef, the SPICE netlists in design/, a Verilog stub of its ports design/ibazero.v, and the Verilog-A model model/ibazero.va, which has the PD and LP pins of the macro. The datasheet, with every figure over the corners, is doc/datasheet.md.

```
 ┌ ibazero macro ─────────────────────────────────────────────────────────────────┐
 │ VDD ──┬──────────────────────────────────────────────────────────┐             │
 │  ┌────┴─────────────┐ VBP, VBN  ┌─────────────────────────────────┴──────────┐  │
 │  │ bias             ├──────────►│ core                                       │  │
 │  │ constant gm      │           │  M5 tail        M7 PMOS load               │  │
 │  │ rhigh Rs + XRA   │   VIN ───►│  M1/M2 PMOS pair ──N1──► M6 NMOS CS ──┬────┼──┼─► VOUT
 │  │ start-up         │   VFB ───►│  M3/M4 NMOS mirror  │                 │    │  │
 │  │ PD, LP inverters │           │              M8 PMOS triode (Rz)      │    │  │
 │  └────┬───────▲─────┘           │  replica M10 to M14, XRC ─► M8 gate   │    │  │
 │       │  PD ──┴── LP ──────────►│  power-down and LP switches           │    │  │
 │       │                         └─────────────────────┼─────────────────┼────┘  │
 │       │                                               NZ ──── Cc ───────┘       │
 │ VSS ──┴─────────────────────────────────────────────────────────────────────    │
 └────────────────────────────────────────────────────────────────────────────────┘
```

## Results

Every figure below comes from the whole drawn macro (bias, core and Cc), extracted flat by Magic with its wiring capacitance, in `signoff run signoff/ibazero.toml` on revision cfd0ab0 as `.ci/run` runs it in a fresh clone (the run recorded under Building and testing), over the corners tt, ss_cold, ss_hot and ff_hot. The project's own rows further down come from the same run. The sign-off run prints the worst value of each row, so the tt figures that are not a row's worst come from `make corners` on revision ddb99ec, whose circuits and layout are those of cfd0ab0. No cell is simulated from its schematic there. The model row compares the Verilog-A model, fitted at each corner from block simulations of the extracted macro, with the extracted transistors.

| row | limit | tt | worst corner | source |
|---|---|---|---|---|
| open-loop DC gain | at least 66 dB | 86.1 dB | 83.8 dB (ff_hot) | extracted macro |
| unity-gain frequency at 30 pF | at least 4 MHz | 6.52 MHz | 4.78 MHz (ss_cold) | extracted macro |
| phase margin, loop gain, 10 / 30 pF | at least 55 deg | 91.0 / 73.8 deg | 65.2 deg (ff_hot, 30 pF) | extracted macro |
| phase margin, small step, 10 / 30 pF | at least 55 deg | 65.7 / 73.7 deg | 63.7 deg (ss_cold, 10 pF) | extracted macro |
| settling to 0.1%, 0.7 V to 1.2 V, 10 / 30 pF | at most 1000 ns | 290 / 267 ns | 489 ns (ss_cold, 10 pF) | extracted macro |
| input offset sigma, 50 samples | at most 2 mV | 0.81 mV | | extracted macro |
| PSRR+ at 100 kHz | at least 28 dB | 75.9 dB | 74.0 dB (ss_cold, 30 pF) | extracted macro |
| supply current | at most 300 uA at tt | 262 uA | | extracted macro |
| tracking error from power-up | at most 3 mV | 0.036 mV | 0.117 mV (ff_hot) | extracted macro |
| start-up after a 1 us or 1 ms ramp | at most 20 us | 1.47 us | 2.20 us (ss_hot) | extracted macro |
| model against transistors, 0.1% settling, 10 / 30 pF | at most 20% | 3.7 / 8.3% | 14.0% (ss_hot, 30 pF) | model against extracted macro |
| stretch: offset sigma | at most 1 mV | 0.81 mV | | extracted macro |
| stretch: phase margin, every corner | at least 60 deg | 73.8 deg | 65.2 deg (ff_hot, 30 pF) | extracted macro |

The project adds rows of its own, listed in the table below. The loop-gain margin at 10 pF is far above the small-step margin, because it includes the phase lead of the zero that lies below the 10 pF load pole. The ring of the small step is the figure that sets the design.

| own row | limit | result, extracted macro |
|---|---|---|
| k = Rz gm6 over the corners | within 20% of its typical 6.05 | 5.21 (ff_hot) to 6.40 (ss_cold) |
| loop-gain margin, 20 mismatch samples at ss_cold and ff_hot, both loads | at least 55 deg | worst 64.0 deg |
| small-step margin, 20 mismatch samples at ss_cold, 10 pF | at least 55 deg | worst 60.2 deg |
| forward bias of the nulling device's junctions during both steps | at most 300 mV | worst 187 mV |
| sigma of V(NB) - V(N1), 50 mismatch samples (stretch) | at most 3 mV | 2.71 mV |
| input noise from 10 Hz to 1 MHz, .noise estimate, 10 / 30 pF | at most 25 uV rms | 14.4 uV at tt, worst 17.4 uV (ss_hot) |
| wake-up to VOUT within 1.2 mV (0.1% of 1.2 V) of VIN, in runs without mismatch, after 30 us of power-down (VIN 0.7, 0.95 and 1.2 V), and after a long power-down, 10 / 30 pF | at most 3 us | worst 2.73 us (ss_cold, 30 pF) |
| wake-up after each mode change: supply ramp with PD high, PD during a falling and a rising step, PD again during a wake-up | at most 3 us | worst 2.77 us (ss_cold, 30 pF) |
| supply current in power-down | at most 100 nA at tt, 1 uA at every corner | 0.043 / 0.045 nA at tt, worst 9.9 nA (ff_hot) |
| forward bias of M8's junctions through power-down, wake-up and the mode changes | at most 300 mV | worst 233 mV (mode changes, ss_cold, 30 pF) |
| forward bias of M10's junctions through power-down, wake-up and the mode changes | at most 300 mV | worst 84 mV (mode changes, ss_cold, 10 pF) |
| VOUT above its settled level at PD's rising edge, VIN 0.7, 0.95 and 1.2 V, 10 / 30 pF | at most 12 mV | 0.04 to 0.11 mV at tt, worst 7.8 mV (ff_hot, 10 pF, VIN 0.7 V) |
| VOUT above VIN on wake-up, VIN 0.7, 0.95 and 1.2 V, 10 / 30 pF | at most 12 mV | 0.83 to 1.7 mV at tt, worst 7.0 mV (ff_hot, 30 pF, VIN 0.7 V) |
| current into VOUT held from 0 to 1.3 V with PD high, VIN 1.2 V and 0 V | at most 100 nA at tt, 1 uA at every corner | 0.008 nA at tt, worst 2.4 nA (ff_hot) |
| forward bias of any junction in that sweep | at most 300 mV | worst 0.04 mV |
| hand-off from a keeper of 1.2 V through 10 kOhm, 10 / 30 pF: time to 0.1% and peak above VIN | at most 3 us, at most 12 mV | worst 2.68 us and 6.8 mV (ss_hot) |
| forward bias of M8's and M10's junctions through the hand-off | at most 300 mV | worst 56 mV and 229 mV |
| PD level that first moves the buffer, and the margin of its off level below VDD | at least 0.3 V, at least 0.25 V | 0.47 V and 0.32 V (ff_hot) |

The rows of the reference in use come from the CI run of revision 4f67477 recorded under Building and testing, on the extracted macro, whose circuits and layout are still those of cfd0ab0. Five of them are missed and stand in signoff/pending. The design failures, section The reference in use, record why, and the attempts at a replica that follows the load and at a new wake-up sequence.

| own row, every corner and both loads | limit | result, extracted macro |
|---|---|---|
| loop-gain margin with 25 uA drawn from VOUT and pushed into it | at least 55 deg | worst 57.1 deg (ss_cold, 10 pF, drawn) |
| small-step margin, the same loads | at least 55 deg | missed: 39.7 deg (ss_cold, 10 pF, drawn) |
| k = Rz gm6, the same loads | within 20% of 6.05 | missed: 4.78 (ss_hot, pushed) to 9.94 (ss_cold, drawn) |
| unity-gain frequency at 30 pF, the same loads | at least 4 MHz | worst 4.22 MHz (ss_cold, pushed) |
| load step of 25 uA in 5 ns, drawn and pushed, applied and released: time to within 1.2 mV | at most 1 us | worst 0.294 us (ss_cold, 10 pF), largest deviation 19.4 mV |
| DC load regulation, 0 to 25 uA drawn | at most 0.5 mV | worst 0.111 mV (ss_cold) |
| hand-off from a keeper, VIN 0.7, 0.95 and 1.2 V: VOUT outside the band between the held level and VIN | at most 12 mV | missed: 220 mV (ff_hot, 10 pF, VIN 1.2 V) |
| the same: largest reversal | at most 12 mV | missed: 277 mV (ss_hot, 10 pF, VIN 0.7 V) |
| the same: time to within 1.2 mV of VIN | at most 3 us | worst 2.70 us (ss_hot, 10 pF, VIN 0.7 V) |
| wake-up of a released output, VIN 0.7, 0.95 and 1.2 V: fall below its highest value before it reaches 0.1% of VIN | at most 12 mV | missed: 247 mV (tt, 10 pF, VIN 1.2 V) |

The low-power mode has rows of its own, with LP high unless the row says otherwise:

| LP row | limit | tt | worst corner |
|---|---|---|---|
| supply current | at most 90 uA at tt | 80.8 uA | |
| unity-gain frequency at 30 pF | at least 1 MHz | 2.62 MHz | 1.81 MHz (ss_cold) |
| phase margin, loop gain, 10 / 30 pF | at least 55 deg | 98.4 / 77.0 deg | 70.2 deg (ff_hot, 30 pF) |
| phase margin, small step, 10 / 30 pF | at least 55 deg | 69.6 / 74.6 deg | 65.7 deg (ss_cold, 10 pF) |
| small-step margin, 20 mismatch samples at ss_cold, 10 pF | at least 55 deg | | 61.1 deg |
| settling to 0.1%, 0.7 V to 1.2 V, 10 / 30 pF | at most 4 us | 0.76 / 0.76 us | 1.53 us (ss_cold, 30 pF) |
| k = Rz gm6 | within 20% of 6.05 | 6.23 | 5.75 (ff_hot) to 6.45 (ss_cold) |
| input offset sigma, 50 samples | at most 2 mV | 0.93 mV | |
| PSRR+ at 100 kHz | at least 28 dB | 68.7 dB | 62.1 dB (ss_cold, 30 pF) |
| LP to normal and back at 1.2 V, LP low and high in turn: largest excursion of VOUT | at most 12 mV | 6.1 mV | 9.5 mV (ss_hot, 30 pF) |
| the same, time to 0.1% after LP rises / falls | at most 3 us | 2.20 / 2.18 us | 2.74 / 2.71 us (ss_cold) |
| forward bias of M8's junctions through those changes | at most 300 mV | | 14 mV |
| wake-up into LP after 30 us of power-down, 10 / 30 pF | at most 10 us | 3.78 / 3.96 us | 5.95 us (ss_cold, 30 pF) |
| start-up in LP after a 1 us supply ramp | at most 20 us | 2.15 us | 3.38 us (ss_cold) |
| supply current in a power-down entered from LP | at most 100 nA at tt, 1 uA at every corner | 0.037 / 0.040 nA | 9.9 nA (ff_hot) |
| VOUT above its settled level at entry, and above VIN on wake-up, VIN 1.2 V | at most 12 mV | | 0.23 mV and 1.2 mV |
| forward bias of M8's junctions through entry, power-down and wake-up | at most 300 mV | | 42 mV |
| current into VOUT held from 0 to 1.3 V with PD and LP high | at most 1 uA | | 2.4 nA (ff_hot) |
| model against transistors, 0.1% settling, 10 / 30 pF | at most 20% | | 8.9% (ss_hot, 30 pF) |
| LP level that first moves the buffer, and the margin of its LP level below VDD, PD low | at least 0.3 V, at least 0.25 V | 0.60 V and 0.78 V | 0.48 V and 0.76 V (ff_hot) |

The rows of the LP input levels were added after that run. Their figures come from `signoff sim signoff/ibazero.toml lplevels` at the four corners on the extracted macro, whose circuits and layout are those of cfd0ab0.

The noise row is the project's own. 25 uV rms is about a tenth of an LSB of a 12-bit converter on the 1.2 V reference. Its figure is a .noise estimate at the operating point, without the 1 kOhm source, and the share of the bias resistor XRS is a schematic record (`make corners`), because device names do not survive the flat extraction.

Each drawn cell is also judged on its own, in a configuration of kind analog with zero errors in the kit's KLayout DRC deck and an LVS match in Magic and netgen:

| configuration | cell | row on the extracted cell | result |
|---|---|---|---|
| signoff/core.toml | core | DC gain at least 66 dB | 83.8 dB (ff_hot) |
| signoff/bias.toml | bias | start-up after a 1 us supply ramp, at most 20 us | 3.94 us (ss_hot) |
| signoff/macro.toml | ibazero, with its LEF | settling to 0.1%, 10 / 30 pF, at most 1000 ns | 489 ns (ss_cold, 10 pF) |

`make lvs` runs the kit's KLayout LVS deck on the core, the bias and the macro, and `make rules` measures LU.b and the wide-metal spacing rules on all three with the project's own script. Both run in CI.

## Layout

![Macro layout](doc/macro_layout.png)

The core sits at the bottom, and the bias and Cc above it, with a routing channel between them. Every port of the macro is a Metal4 pin on its boundary. VFB and VOUT are separate pins, so you tie VFB to VOUT at the load as a sense connection.

| pin | direction | Metal4 rectangle (um) | function |
|---|---|---|---|
| VDD | supply | (0, 56.90) to (1.00, 57.90) | 3.0 to 3.6 V |
| VSS | supply | (0, 17.70) to (1.00, 18.70) | ground and substrate |
| VIN | input | (0, 43.12) to (1.00, 43.48) | reference voltage, 1.2 V in use |
| VFB | input | (0, 42.42) to (1.00, 42.78) | inverting input |
| VOUT | output | (0, 27.12) to (1.00, 27.48) | buffered reference |
| PD | input | (139.40, 24.12) to (140.40, 24.48) | power-down, active high, on the VDD domain |
| LP | input | (139.40, 21.32) to (140.40, 21.68) | low-power mode, active high, on the VDD domain |

The LEF gives the size, these pins, an obstruction over the whole macro on Metal1 to Metal5 and TopMetal1 (on Metal4 everywhere but the pins), and the gate area behind each input for antenna repair: 192 um2 on VIN and on VFB, 13.2 um2 on PD and 2.95 um2 on LP.

| block | drawn by | size | contents |
|---|---|---|---|
| core | layout/core.py | 140.4 x 59.5 um | input pair, mirror, second stage, nulling device and replica, the power-down switches, the wake-up holds and their delays, the LP switch XMSL of the load copy |
| bias | layout/bias.py | 71.4 x 52.3 um | the K = 8 pair as a 3 x 3 common-centroid array with XMN1 in the centre and a ring of dummies, the mirrors XMP1 to XMP3 with end dummies, XMN3 beside XMN4, Rs as one straight rhigh piece, the start-up, the PD inverter and its switches, and on the right a column with the LP resistor XRA (one straight rhigh piece), its switch XML, the LPG drive and capacitor, and the LP inverter |
| Cc | layout/top.py | 56.2 x 56.2 um | one cap_cmim of 55 um by 55 um, top plate on NZ, bottom plate (Metal5) on VOUT |

Each script takes every device size from its schematic in design/, so the schematic and the drawing cannot drift apart. VDD and VSS enter on 1 um of Metal4, which at the hot corner's 615 uA carries 0.62 mA/um, against 2 mA/um for Metal4 in the SG13G2 process specification (section "Maximum Current Densities", rated at 105 C). The extracted wiring capacitance of the nodes that matter most is:

| node | extracted macro | core alone |
|---|---|---|
| N1 | 39.8 fF | 39.5 fF |
| NZ | 28.7 fF (budget 30 fF) | 13.5 fF |
| MIR | 34.1 fF | 34.1 fF |
| TAIL | 40.1 fF | 39.9 fF |
| VOUT | 68.3 fF | |
| LPG | 32.6 fF | |

NZ gains 15.2 fF at the top level, mostly to VSS from the edge of Cc's top plate and its Metal5 riser, 3.6 fF to VOUT in parallel with Cc, and 1.9 fF to the LP track of the core. The figures of N1, NZ, TAIL, VOUT and LPG are from the extraction of revision ddb99ec, and MIR's and the core-alone column are from before the low-power mode was drawn. The worst LU.b distance in the macro is 19.25 um, in the bias array.

## Design notes

The bias is one constant-gm core in weak inversion with an rhigh source resistor. Its current follows T/Rs, so the input pair in weak inversion keeps gm proportional to 1/Rs, and at ss_cold the current falls only to 0.525 of typical. A second, strong-inversion branch for M6 would have held k flatter, but its current falls to 0.32 at ss_cold, and it would also break the fixed density ratio between the mirror M3/M4 and M6 that keeps the systematic offset low. The drift of k that a single weak core leaves (about 25% with M10 in weak inversion) is cancelled instead by running M10 in moderate inversion, where its gm/ID falls as its current rises.

The zero sits on the load pole of about 23 pF (k = 6.05 with Cc = 4.5 pF). One Rz cannot cancel the load pole at both 10 and 30 pF, so a doublet remains at either load. At 10 pF the zero lies below the load pole, the loop crosses near 15 MHz, and a slow closed-loop pole carries part of the step. There the ring's damping is set by the crossover, gm1 (k - 1) / CL, against the pole Rz C1 on N1 and the mirror pole, which is why k is kept low and M6 short. At 30 pF the zero lies above the load pole, and a larger k would help. The figures below show the loop gain and the small step at both loads, from the extracted macro at tt (`make plots`).

![Loop gain at 10 and 30 pF, tt](doc/loopgain.png)

![Small step at 10 and 30 pF, tt](doc/smallstep.png)

The first-cut sizes come from `make sizing`, which reads the gm/ID tables of the kit sweep (`make tables`) and the budgets above. The script carries the rules of the second design pass, and the sizes in design/ lie within a few percent of what it prints after tuning in simulation. doc/failures.md says why each larger change was made.

The replica node NB must equal N1 at every corner. M11 is one finger of M6 and is fed at a quarter of I7 by XM12, seven of the 28 units of M7. The rppd copy XRC draws a quarter of the load current, so M11 keeps the current density of M6 when the 12 uA load current changes with corner. XM14, one unit, returns the current of the M8 gate sink XM13 to NB.

PD high turns the buffer off with one inverter and single sg13_hv switches. In the bias, the gate of the constant-gm core, the start node and VBN go to VSS, VBP goes to VDD, and a PMOS in series opens the start-up pull-up XMP4, which would otherwise draw about 0.7 uA. In the core, NZ is joined to VOUT across Cc and G to NZ, so M8 has VSG = 0 at any VOUT, and another source may hold VOUT while the buffer is off. XMS9 opens M10's drain from G, so that a held G cannot forward-bias it into M10's well on NB. NB and N1 fall through weak switches, so that VBP turns M7 off first. When PD falls, the start-up kicks the bias again, and two nodes charged to VDD in power-down, HOLDP and HOLDN, each discharged by a 1.25 uA copy of VBN, hold the loop open while the bias ramps. HOLDP keeps the input pair off. HOLDN, which ends later, ties N1 to NB and adds 19 uA to NB, so that M6 outweighs M7 and the output cannot run past a low VIN before the loop closes. The datasheet's power-down section gives the states, levels, wake-up times and the hand-off from a keep-alive reference.

LP high runs the whole buffer at 0.31 of its current. The bias adds XRA, 25.7 kOhm of rhigh, in series with Rs, so every branch scales together and k holds, M13 included. XML shorts XRA while LP is low. Its on-resistance costs the normal mode 79 Ohm at tt, 0.7% of Rs, and it rises with temperature by about 0.4%/K while rhigh falls by about 0.2%/K, so the share grows from 0.4% at ss_cold to 1.4% at ff_hot and lowers the normal-mode current by as much (operating points on the schematic). In LP V(NB) is about 0.2 V lower, and the load copy XRC, which draws V(NB) / R, would then draw a quarter less and lift NB by 10 to 15 mV. XMSL shorts two of its eight pieces in LP. V(G) falls to 0.08 V at ss_cold in LP, where XM13 is in triode, but V(NB) - V(N1) stays within 5 mV and k within 20% of 6.05 at every corner.

The mode change moves N1 by 0.17 V (ss_cold) to 0.32 V (ss_hot), and the first stage must recharge Cc for it, with an output error of Cc dV(N1)/dt / gm1. The gate of XML, LPG, therefore moves slowly through the 0.3 V in which XML turns off. Going into LP, XMLF1 pulls LPG quickly to the top of that window and a small copy of VBN (XMLD3) into the MOS capacitor XMLC takes it through, down to the level of the wide diode XMLD1. Going back, a small copy of VBP (XMLU) charges it through the window and on to VDD. The change of bias takes about 2 us. In power-down, and while the start node of the bias is high at power-up, LPG is joined to LPB, the inverse of LP, so the wake-up and the start-up run in the chosen mode from the start. The datasheet's low-power section gives the figures in both modes.

The benches print the operating point at every corner: k, V(NB) - V(N1) and V(G). They read Rz and gm6 from node voltages alone, with 10 Hz test currents into NZ, N1 and VOUT that are zero in every other analysis, because the flat extraction has no device names to probe. V(G) is also the drain voltage of XM13. On the schematic, with device probes, XM13 runs 25 mV short of its saturation voltage at ss_cold (V(G) 0.180 V) and 59 mV short at fs_cold (0.158 V), and 25 to 128 mV above it at tt, ss_hot and ff_hot. It is in weak triode at the two cold corners with a fast PMOS, and k still holds its row at every corner and crossing.

## Drawing the cells

Each cell is drawn by its own script in layout/, which places the kit's PCells (made by KLayout from layout/pcells.py, each script in a folder of its own) and draws every wire at explicit coordinates with gdstk. `make layout` draws the core, the bias and the top cell into build/gds/ and writes the LEF into build/lef/, none of which is committed. The top cell reads the pins of the core and the bias from their GDS labels, so it follows when a cell moves. `make layout-plot` writes the pictures of the core and the macro.

Every node that a testbench or the model bench probes (N1, NB, G, GD and TAIL of the core, GATE of the bias, PDB of both, NZ and VBP) is a port of its cell and a net of the top level, labelled on Metal4 in the cell's layout. The flat extraction therefore keeps their names, and every bench reads them as xdut.n1, xdut.gate and so on, on the schematic and on the extracted macro alike. tests/test_probe_names.py fails on a name through two instances in bench/ or ibazero/.

![Core layout](doc/core_layout.png)

The core is 140.4 um by 59.5 um. The rows are, from the top:

| row | devices | notes |
|---|---|---|
| current sources | XMD5, M7 (28 units), XMD6 | 5 um by 4 um units, in the VDD well |
| current sources | XMD7, M5 (4 units), M12 (7 units), M14 (1 unit), XM15 (3 units), XMD8 | one poly bar and one VBP track for all five |
| input pair | XMD1, M1A, M2A, M2B, M1B, XMD2 | ABBA row, both sides share one centroid, every unit in the same orientation |
| mirror, second stage, nulling device | M6 and M11, XMD3, M3A, M4A, M4B, M3B, XMD4, M8, M10, M13, MS8, MS2, MS9, MS3 | M8 in its own well on NZ, M10 in its own well on NB, the switches of NB, G, GD and Cc at the right end |
| N1 and NZ switches | MS1, MS14, MS12, MS11 | above M4A and M4B, their drains on the Metal3 drops of N1 |
| tail switch | MS7 | under the left end of the TAIL strap |
| hold delays | MS10, MS6, XMC1, XMC2, XMN11, XMN13 | bottom right, beside the load copy. XMP7 and XMP9 sit in the pair's well, XM15 ends the row of M5 |
| load copy | XRC1 to XRC8 | eight straight rppd pieces of 83.5 um in series |

Metal1 stays inside the devices, Metal2 straps the sources, drains and gates of each row, Metal3 runs vertically between rows and Metal4 carries the nets across. Substrate tie strips run above and below the NMOS row, and well tie strips along both edges of the VDD well. The worst LU.b distance is 15.5 um, at the corner of the hold capacitors.

The 10 pF ring loses about 6 deg of small-step margin per 100 fF on N1, so N1 had a budget of about 50 fF of wiring beyond the 15 fF that the schematic estimated. N1 is kept short by placing M2A and M2B in the middle of the pair row, M4A and M4B in the middle of the mirror, and M6 and M8 on either side of the mirror, joined by one Metal4 track. The extracted wiring capacitance of the nodes that matter most is:

| node | extracted wiring capacitance | schematic estimate |
|---|---|---|
| N1 | 38.4 fF (13.9 fF to VSS, 7.0 fF to TAIL, 6.9 fF to VIN) | 15 fF |
| NZ | 10.4 fF | 10 fF |
| MIR | 33.5 fF | 10 fF |
| TAIL | 38.2 fF | 15 fF |
| PD | 8.0 fF | 10 fF, at the top level |

These are the figures of the core drawn alone, taken before the macro was drawn. The macro's own figures are under Layout above. The small-step margin at ss_cold and 10 pF was 64.3 deg on the extracted macro before the power-down switches of the held output were drawn, as on the extracted core with the bias as a schematic, and is 63.7 deg now. The worst of its 20 mismatch samples is 59.3 deg on the macro, against 61.7 deg on the core alone. The seeds are the same, but the dummies drawn into the bias are devices of the netlist, so each seed now draws different values.

## Building and testing

You need ngspice 45, OpenVAF, KLayout, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, `$PYTHON_EXE` with the klayout module for the kit's LVS deck, Python 3 with venv, and the `signoff` command. The Python packages are installed into build/venv from requirements.txt.

| command | what it does |
|---|---|
| `make` | installs the Python packages, draws the layout and simulates every testbench at tt, in normal mode and in LP where a row asks for it, printing its figures and the rows that miss at tt (17 min 48 s on 8 cores in a fresh clone of revision 6afeea4). A missed row does not stop it, since the rows in signoff/pending miss today, but a sign-off command that cannot run does |
| `make tables` | sweeps the kit's sg13_hv devices into gm/ID tables in build/gmid |
| `make sizing` | prints the first-cut sizes of the core from those tables |
| `make sensitivity` | runs the design-review cases at tt on the schematic: M8 width ±15%, 50 fF on N1, halved tolerances |
| `make crossings` | runs loopgain, smallstep, settle, startup and wakeup at the nine crossings of bench/crossings.toml |
| `make plots` | simulates the testbenches and the model bench and writes the datasheet's curves in doc/, which are committed |
| `make layout` | makes the PCells and draws the core, the bias and the top cell into build/gds/, and writes build/lef/ibazero.lef |
| `make lvs` | runs the kit's KLayout LVS deck on the core, the bias and the macro against their schematics |
| `make rules` | measures LU.b and the wide-metal spacing rules on the core, the bias and the macro |
| `make layout-plot` | writes doc/core_layout.png and doc/macro_layout.png |
| `make model` | compiles model/ibazero.va with OpenVAF into build/model/ibazero.osdi |
| `make corners` | runs every testbench and the model at the four corners, and the LP benches with LP high, and writes doc/characteristics.md (25 min on 8 cores on revision ddb99ec, before it stopped repeating the LP runs that the rows already make). `build/venv/bin/python -m ibazero.corners --parameters` runs the model bench alone at the four corners and rewrites only the section Model parameters, in about 1.5 min |
| `make model-sweep` | fits the model at every corner and sweeps its settling over load and step size, writing doc/model_sweep.png |
| `make fault-model` | runs the model bench on a copy with tests/faults/tail_half_width.patch applied |
| `make mismatch` | runs 500 mismatch samples of the offset and the 10 pF small step at ss_cold (`JOBS=7` for seven at once) |
| `make startup-ramps` | runs the start-up after 1 us, 1 ms and 10 ms supply ramps at every corner |
| `make bias-bench` | runs the extracted bias alone at every corner and writes doc/bias.png |
| `make test` | runs the pytest cases, KLayout LVS and the rule check, then `signoff run` on every configuration in signoff/ |

CI (`.ci/run`) installs the system packages and calls `make test`. In a fresh clone of revision 4f67477 on an 8-core machine, with an empty HOME, it took 32 min 39 s: 300 pytest cases in 36 s, the kit's KLayout LVS and the own rule check on the core, the bias and the macro, then the four configurations. The 76 rows of signoff/ibazero.toml on the extracted macro took 1629 s and its five faults 74 s. signoff/bias.toml, signoff/core.toml and signoff/macro.toml gave SIGNOFF PASS. signoff/ibazero.toml gave SIGNOFF OPEN, because its five missed rows of the reference in use are on the pending list, and every other row passed. The rows took 1029 s on the last landing. Eleven rows are new (the DC load, the load step, the regulation, the hand-off band and reversal, the wake-up's fall back and the LP input levels), and the hand-off now runs at three VIN levels. The start-up bench at the 1 ms ramp now steps at 1/2000 of the ramp instead of 10 ns, which took its run from about 700 s to about 20 s, and the settling, follower, offset and supply benches take longer steps where the output is settled, with every figure within its resolution of the earlier settings at tt and ss_cold. This is above the aim of about 30 minutes, and the wake-up rows without a VIN level still repeat the 1.2 V runs. A later fresh clone of revision f606d52, whose circuits and layout are still those of cfd0ab0, passed CI in 25 min 56 s, with the rows of signoff/ibazero.toml in 1344 s, the same verdicts and the same five missed rows at the same worst figures. It ran beside a fresh-clone `make` of the same revision, which took 18 min 25 s. The gm/ID look-up is the project's own numpy interpolation in ibazero/gmid.py, and pygmid is not used.

## Sign-off

`signoff` is a tool this project needs. It runs the testbenches at every corner and mismatch sample and holds each figure to the specification's limits, which are copied unchanged into signoff/ibazero.limits.toml, signoff/core.limits.toml, signoff/bias.limits.toml and signoff/macro.limits.toml. Only SIGNOFF PASS is signed off. A missed row listed in signoff/pending turns the verdict into SIGNOFF OPEN. The pending list also names the parts of the specification that are not built yet, and no release is made while it holds one. On this revision it holds no row of the specification. It lists five of the project's own rows that the circuit misses today: the small-step margin and k with 25 uA of DC load beyond the 100 kOhm, the fall back of a released output during the wake-up, and the band excursion and reversal of the hand-off from a keeper. It also lists two goals of the plan that are missed while their limits are met, the macro's area and the supply current in LP, as items of the project's own.

| configuration | kind | what it judges |
|---|---|---|
| signoff/ibazero.toml | models | every row of the specification and the project's own rows, on the whole macro extracted flat |
| signoff/core.toml | analog | DRC, LVS and the DC gain of the core alone |
| signoff/bias.toml | analog | DRC, LVS and the start-up of the bias alone |
| signoff/macro.toml | analog | DRC, LVS, the LEF and the settling of the whole macro |

Each configuration plants its faults in a copy of the project and checks that a passing item then fails:

| fault | patch | caught by |
|---|---|---|
| the replica diode M11 drawn with two fingers of M6 | tests/faults/replica_two_fingers.patch | row rz_tracking in ibazero.toml (k falls to 2.7 to 3.4) |
| the tail M5 entered with two units instead of four | tests/faults/tail_half_width.patch | row ugf in ibazero.toml (2.80 MHz at ss_cold and 30 pF) |
| the start-up pull-up XMP4 wired to VDD past its power-down switch XMP5, in the schematic and the drawing of the bias | tests/faults/pullup_switch_bypassed.patch | row power_down_current_typical in ibazero.toml (740 nA at tt, extracted macro) |
| the Metal3 drop of MIR without its Via2 at the mirror | tests/faults/mirror_via_missing.patch | LVS in core.toml |
| Cc drawn with its plates swapped, the bottom plate on NZ | tests/faults/cc_plates_swapped.patch | LVS in macro.toml |
| the G switch XMS2 to VSS instead of NZ, in the schematic and the drawing of the core | tests/faults/g_switch_to_vss.patch | row held_output_current in ibazero.toml (145 to 251 uA, extracted macro) |
| the load-copy switch XMSL with its gate on PD instead of LP, in the schematic and the drawing of the core | tests/faults/copy_switch_on_pd.patch | row lp_rz_tracking in ibazero.toml (k rises to 7.74 at ss_cold, extracted macro) |

The half-width tail also moves the model. `make fault-model` applies its patch to a copy and runs the model bench there at 30 pF: itail falls from 24.8 to 12.4 uA and gm1 from 233 to 136 uS at tt, and the model's unity-gain frequency at ss_cold from 4.78 to 2.81 MHz, against 2.80 MHz for the transistors.

## Files

| path | contents |
|---|---|
| design/ | bias.spice, core.spice and the top level ibazero.spice, hand-written SPICE, and ibazero.v, a Verilog stub of the macro's ports for your netlist, whose port list tests/test_stub.py checks against ibazero.spice |
| bench/ | the ngspice testbenches |
| ibazero/ | extractors, the model's bench and sweeps, kit sweep, sizing, sensitivity and plot scripts |
| model/ | ibazero.va, the Verilog-A model |
| tests/ | pytest cases; tests/cases/make_cases.py simulates their raw-file inputs and tests/cases/make_layouts.py writes the rule check's layouts at test time; tests/faults/ holds the planted faults |
| layout/ | the layout scripts of the core, the bias and the top cell, the PCell request, the LEF writer, KLayout LVS, the own rule check and the layout plot |
| signoff/ | the sign-off configurations ibazero.toml (kind models), core.toml, bias.toml and macro.toml (kind analog), the limits copies and the pending list |
| doc/ | datasheet.md, characteristics.md (written by `make corners`), records.md (the runs too long for CI), design_review.rst, crossings.md, failures.md, and the plots written by `make plots`, `make model-sweep` and `make layout-plot` |
