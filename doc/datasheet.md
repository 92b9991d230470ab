# ibazero datasheet

ibazero is a unity-gain buffer for a 1.2 V bandgap reference on IHP SG13G2. It drives the LDO and ADC reference network of a power-management chip, a load of 10 to 30 pF in parallel with 100 kOhm, and settles a 0.5 V step to 0.1% within 1 us. It is a two-stage Miller amplifier on sg13_hv devices: a PMOS input pair with an NMOS mirror, an NMOS common-source second stage with a PMOS current-source load, and a constant-gm bias with its own start-up. The compensation zero comes from a PMOS in triode (M8) whose gate is set by a replica of the second stage, so that Rz follows 1/gm6 over process and temperature. The buffer has no trim, and its offset is stated untrimmed. A low-power input LP runs it at 0.31 of its current on the same compensation. Its only logic is the inverters of PD and LP.

ibazero is delivered as one hard macro of 140.4 um by 117.8 um (0.0165 mm2): the top cell ibazero with the bias, the core and the Miller capacitor Cc (cap_cmim, 55 um by 55 um) drawn inside it, its LEF abstract, its SPICE netlists and a Verilog-A model. You place the macro as a block and route to its seven Metal4 pins on the boundary. The layout section below gives the pins.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | supply of every block |
| VSS | supply | 0 V | ground and substrate |
| VIN | input | 1.2 V in use, 0.7 to 1.2 V tested | non-inverting input, the bandgap output |
| VFB | input | equal to VOUT | inverting input. Tie it to VOUT at the load as a sense connection |
| VOUT | output | equal to VIN | buffered reference |
| PD | input | 0 or VDD | power-down, active high. Drive it from a CMOS output on VDD, or tie it to VSS |
| LP | input | 0 or VDD | low-power mode, active high. Drive it from a CMOS output on VDD, or tie it to VSS. PD wins |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| supply VDD | 3.0 | 3.3 | 3.6 | V |
| temperature | -40 | 27 | 125 | C |
| load capacitance | 10 | | 30 | pF |
| load resistance, in parallel | | 100 | | kOhm |
| source impedance of VIN | | 1 | | kOhm |
| DC current drawn from VOUT beside the 100 kOhm (negative: pushed in) | -15 | 0 | 5 | uA |

## Electrical characteristics

The transistor figures come from the whole drawn macro, extracted flat by Magic with its wiring capacitance (marked extracted). Min and max are taken over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C), ss_hot (3.0 V, 125 C) and ff_hot (3.6 V, 125 C), with the resistor and capacitor corners that go with them. Typ is tt. The LP columns hold the same figures with LP high. Unless a row says otherwise, they come from `make corners` on revision ddb99ec, which writes every corner's value into doc/characteristics.md.

| parameter | conditions | min | typ | max | LP min | LP typ | LP max | unit | source |
|---|---|---|---|---|---|---|---|---|---|
| open-loop DC gain | 100 kOhm load | 83.7 | 86.1 | 86.1 | 78.8 | 80.6 | 81.6 | dB | extracted |
| unity-gain frequency | 10 pF | 11.4 | 14.6 | 18.7 | 4.31 | 5.65 | 8.30 | MHz | extracted |
| unity-gain frequency | 30 pF | 4.78 | 6.52 | 9.13 | 1.81 | 2.62 | 4.09 | MHz | extracted |
| phase margin, loop gain | 10 pF | 86.1 | 91.0 | 95.0 | 93.2 | 98.4 | 103 | deg | extracted |
| phase margin, loop gain | 30 pF | 65.2 | 73.8 | 78.7 | 70.2 | 77.0 | 81.4 | deg | extracted |
| phase margin from a 10 mV step | 10 pF | 63.7 | 65.7 | 71.5 | 65.7 | 69.6 | 76.4 | deg | extracted |
| phase margin from a 10 mV step | 30 pF | 66.9 | 73.7 | 76.4 | 69.8 | 74.6 | 76.4 | deg | extracted |
| settling to 0.1%, 0.7 V to 1.2 V | 10 pF | 158 | 290 | 489 | 387 | 762 | 1377 | ns | extracted |
| settling to 0.1%, 0.7 V to 1.2 V | 30 pF | 174 | 267 | 476 | 346 | 760 | 1526 | ns | extracted |
| settling to 0.1%, 1.2 V to 0.7 V | 10 pF | 119 | 254 | 434 | 316 | 640 | 1112 | ns | extracted |
| settling to 0.1%, 1.2 V to 0.7 V | 30 pF | 201 | 271 | 453 | 425 | 691 | 1207 | ns | extracted |
| slew rate, rising, 20% to 80% | 10 pF | 2.68 | 6.25 | 28.4 | 0.76 | 1.63 | 4.46 | V/us | extracted |
| slew rate, rising, 20% to 80% | 30 pF | 2.33 | 4.75 | 11.6 | 0.54 | 1.24 | 3.23 | V/us | extracted |
| slew rate, falling, 20% to 80% | 10 pF | 2.60 | 5.41 | 12.2 | 0.76 | 1.60 | 3.94 | V/us | extracted |
| slew rate, falling, 20% to 80% | 30 pF | 2.33 | 4.50 | 9.31 | 0.74 | 1.48 | 3.35 | V/us | extracted |
| overshoot of a 0.5 V rising step | 10 pF | 0.04 | 0.04 | 0.05 | 0.04 | 0.05 | 0.05 | mV | extracted |
| overshoot of a 0.5 V rising step | 30 pF | 0.06 | 0.10 | 0.83 | 0.06 | 0.10 | 0.34 | mV | extracted |
| overshoot of a 0.5 V falling step | 10 pF | 0.05 | 0.05 | 0.06 | 0.06 | 0.06 | 0.06 | mV | extracted |
| overshoot of a 0.5 V falling step | 30 pF | 13.8 | 25.8 | 57.3 | 10.3 | 16.4 | 34.9 | mV | extracted |
| input offset, sigma, untrimmed | tt, 50 samples |  | 0.81 |  |  | 0.93 |  | mV | extracted, sign-off run on cfd0ab0 |
| input offset, sigma, untrimmed | ss_cold, 500 samples |  | 0.71 |  |  |  |  | mV | extracted, `make mismatch`, before LP was added |
| PSRR+ at 100 kHz | 10 and 30 pF | 74.0 | 75.9 | 76.3 | 62.1 | 68.7 | 73.8 | dB | extracted |
| supply current | 1.2 V in, 10 pF | 138 | 262 | 606 | 42.9 | 80.8 | 184 | uA | extracted |
| input noise density | 1 kHz | 63.4 | 70.6 | 87.0 |  |  |  | nV/rtHz | extracted, .noise estimate |
| input noise | 0.1 Hz to 10 Hz | 5.63 | 6.36 | 7.83 |  |  |  | uV rms | extracted, .noise estimate |
| input noise | 10 Hz to 1 MHz | 14.2 | 14.4 | 17.4 |  |  |  | uV rms | extracted, .noise estimate |
| start-up, supply ramp of 1 us | 30 pF, to 3 mV | 1.38 | 1.47 | 2.20 | 1.56 | 2.15 | 3.38 | us | extracted |
| start-up, supply ramp of 1 ms or 10 ms | 30 pF, to 3 mV | 0 | 0 | 0 |  |  |  | us | extracted, 10 ms from `make startup-ramps` before LP was added |
| k = Rz gm6 | operating point | 5.21 | 6.05 | 6.40 | 5.75 | 6.23 | 6.45 |  | extracted |
| V(NB) - V(N1) | operating point | -3.26 | 1.58 | 3.43 | -1.02 | 1.44 | 2.63 | mV | extracted |
| V(G), gate of M8 | operating point | 0.179 | 0.304 | 0.569 | 0.079 | 0.171 | 0.343 | V | extracted |

The supply current is specified at typical (at most 300 uA, and at most 90 uA in LP). It rises with temperature, because the bias current follows T/Rs, and it reaches 349 uA at ss_hot and 606 uA at ff_hot, and 184 uA at ff_hot in LP. Plan the supply of the buffer for the hot corners.

The falling step at 30 pF undershoots by 26 mV at tt and 57 mV at ff_hot before it settles. The rising step at 30 pF dips by about 10 mV after the slew but does not pass its final value. If your reference network is sensitive to an undershoot on a large falling step, keep the load near 10 pF.

Noise is a .noise estimate at the operating point, with the 1 kOhm source left out. The 1 kOhm source alone would add 4.07 nV/rtHz (4.07 uV rms from 10 Hz to 1 MHz at tt). Both resistor kinds make noise in these runs: the bias resistor XRS (rhigh) adds 2.59 uV rms from 10 Hz to 1 MHz at tt (1.97 to 3.52 over the corners, a schematic record, because its device name does not survive the flat extraction), mostly near 1 MHz where the bias reaches the output through M7, and the 100 kOhm rppd load adds 0.04 uV rms. At 1 kHz most of the noise is the flicker noise of the mirror devices M3 and M4, about 53 of the 71 nV/rtHz at tt.

## Load current, load steps and output impedance

The reference network may draw a DC current from VOUT beside the 100 kOhm, or push one into it, and it may change that current in steps. The buffer settles a 25 uA step in either direction within 0.3 us, and it regulates a 25 uA DC load to within about 0.1 mV. Its compensation, though, is set for the resistive load alone. The replica that sets M8's gate copies the current that M6 carries with the 100 kOhm load only, so a DC current beside it moves N1 away from NB and k away from 6. Keep the DC load within the range given under Operating conditions, from 15 uA pushed in to 5 uA drawn. There every stability row and k hold at every corner and both loads (`signoff sim` of loopgain and smallstep at 5, 10 and 15 uA both ways, extracted macro). With 10 uA drawn k reaches 7.35 at ss_cold against 7.26, and with 15 uA drawn the small-step margin at ss_cold and 10 pF falls to 51.4 deg.

The figures below come from `signoff sim` runs of benches loopgain, smallstep, loadstep and zout on the extracted macro, at the four corners and both loads. The circuit is that of revision cfd0ab0.

| parameter | conditions | tt | worst corner | limit | unit |
|---|---|---|---|---|---|
| time to within 1.2 mV of the new level | 25 uA drawn or pushed in 5 ns, applied and released | 0.10 to 0.14 | 0.29 (ss_cold) | 1 | us |
| largest deviation | the same | 10.6 to 14.1 | 19.4 (ss_cold) | | mV |
| change of VOUT | 0 to 25 uA drawn | 0.087 | 0.111 (ss_cold) | 0.5 | mV |
| output impedance, unity gain | 10 kHz | 3.6 | 5.2 (ss_cold) | | Ohm |
| output impedance, unity gain | 100 kHz | 17.5 | 36.1 (ss_cold) | | Ohm |
| output impedance, unity gain | 1 MHz | 167 | 328 (ss_cold) | | Ohm |
| loop-gain margin | 25 uA drawn or pushed, 10 and 30 pF | 70.1 | 57.1 (ss_cold, 10 pF, drawn) | 55 | deg |
| small-step margin | 25 uA drawn or pushed, 10 and 30 pF | 55.7 | 39.7 (ss_cold, 10 pF, drawn) | 55 | deg |
| k = Rz gm6 | 25 uA drawn / pushed | 7.26 / 5.30 | 9.94 (ss_cold, drawn), 4.78 (ss_hot, pushed) | 4.84 to 7.26 | |
| unity-gain frequency | 25 uA drawn or pushed, 30 pF | 6.12 | 4.22 (ss_cold, pushed) | 4 | MHz |

The tt column gives the worst case at tt. The small-step margin and k are missed with 25 uA and are listed in signoff/pending. The output impedance includes the load, so it is the impedance that a load step sees. It rises at 20 dB per decade above about 10 kHz, where the loop gain falls, and peaks near the unity-gain frequency at a few hundred Ohm. Size a decoupling capacitor at the load against this curve if your steps are faster than about 100 ns.

![Load step](loadstep.png)

![Output impedance](zout.png)

## Low-power mode

With LP high the bias runs at 0.31 of its current, and the whole buffer with it. The compensation is the same, because Cc and M8 are not switched and the replica keeps Rz on 1/gm6 at the lower current: k is 5.75 to 6.45 in LP against 5.21 to 6.40 in normal mode. The LP columns of the table above give the figures in LP. LP and PD are independent, and PD wins. With PD high the buffer is off whatever LP is, and it wakes into the mode that LP selects.

You can change LP at any time while the buffer runs. The bias then moves to its new current over about 2 us, and VOUT stays close to VIN. The figures below come from `make corners` on revision ddb99ec, on the extracted macro:

| parameter | conditions | min | typ | max | limit | unit |
|---|---|---|---|---|---|---|
| VOUT away from 1.2 V through both LP changes | 10 pF | 5.83 | 6.06 | 9.42 | 12 | mV |
| VOUT away from 1.2 V through both LP changes | 30 pF | 5.94 | 6.15 | 9.52 | 12 | mV |
| LP rising to VOUT within 0.1% of 1.2 V | 10 and 30 pF | 1.82 | 2.20 | 2.74 | 3 | us |
| LP falling to VOUT within 0.1% of 1.2 V | 10 and 30 pF | 1.74 | 2.18 | 2.71 | 3 | us |
| forward bias of M8's junctions, LP changes | 10 and 30 pF | 11.2 | | 14.5 | 300 | mV |
| wake-up into LP, to 0.1% of 1.2 V after 30 us of power-down | 10 pF | 2.44 | 3.78 | 5.47 | 10 | us |
| wake-up into LP, to 0.1% of 1.2 V after 30 us of power-down | 30 pF | 2.63 | 3.96 | 5.95 | 10 | us |
| start-up in LP after a 1 us supply ramp | 30 pF, to 3 mV | 1.56 | 2.15 | 3.38 | 20 | us |
| supply current in a power-down entered from LP | 26 to 30 us after entry | 0.013 | 0.037 | 9.9 | 100 at tt, 1000 | nA |
| VOUT above its settled level at entry into power-down from LP | VIN 1.2 V, 10 and 30 pF | 0.049 | 0.063 to 0.183 | 0.228 | 12 | mV |
| VOUT above VIN on wake-up into LP | VIN 1.2 V, 10 and 30 pF | 0.12 | 0.27 to 0.35 | 1.25 | 12 | mV |

The worst change is at ss_hot, where N1 moves furthest between the modes (0.32 V), and the slowest at ss_cold, where the bias current is lowest. The sign-off run adds the offset, the small-step margin over mismatch and the model in LP (README, Results).

The bias adds an rhigh resistor XRA in series with its Rs in LP. The NMOS XML shorts XRA while LP is low, and its gate LPG moves slowly through the few hundred millivolts in which XML turns off, on a small current into a MOS capacitor, because an abrupt switch moved VOUT by 11 to 21 mV on the schematic. The replica's load copy loses two of its eight pieces in LP, so that V(NB) keeps to V(N1) when N1 falls by about 0.2 V. LP drives five small gates (2.95 um2, as the LEF gives it) and has no pull-up or pull-down of its own, so do not leave it open. Its input levels are given below.

![LP changes at tt](lpchange.png)

### LP input

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| low level, normal mode unaffected | | | | 0.3 | V | rows lp_input_low and lp_input_high |
| high level, LP | | VDD - 0.25 | | | V | rows lp_input_low and lp_input_high |
| LP level that first moves VOUT by 0.1 mV or IDD by 1% | PD low, DC sweep up | 0.48 | 0.60 | 0.69 | V | extracted |
| LP level above which IDD stays within 1% of its LP value | PD low, DC sweep up | 2.15 | 2.52 | 2.84 | V | extracted |
| LP level at which LPG falls through VDD / 2 | PD low, DC sweep up | 0.48 | 0.59 | 0.68 | V | extracted |
| largest move of VOUT over the sweep | PD low, DC sweep up | 0.038 | 0.040 | 0.053 | mV | extracted |
| input capacitance | normal mode, 1 MHz | 29.1 | 29.4 | 29.8 | fF | extracted |

The figures come from bench lplevels at tt, ss_cold, ss_hot and ff_hot on the extracted macro. The low level is set by the current alone, because VOUT moves by less than 0.1 mV over the whole sweep. It is the level at which the pull-downs that LP enables overcome the small charging current of LPG, and LPG falls with it. These are static levels. In a transient LPG follows LP slowly on purpose, as described above. Between the two levels the LP inverter draws crossover current, so IDD rises above its LP value by up to 35 uA (ff_hot, LP near 1.5 V), but it stays below the normal-mode current. The high level is where that crossover current falls below 1% of the LP current. Let LP pass through that range in an edge, not hold it there.

## Power-down

With PD high, the bias, every branch of the core and the start-up are off, and VOUT is released: the buffer stops driving it. Your 100 kOhm load discharges it, or another source may hold it. When PD falls, the start-up restarts the bias, two delayed holds keep the loop open while the bias ramps, and the output then rises to VIN and settles. Drive PD from a CMOS output on the VDD domain. It has no pull-up or pull-down of its own, so do not leave it open.

| state in power-down | how | reason |
|---|---|---|
| bias core, start-up | gate of the core and the start node held at VSS, the start-up pull-up XMP4 opened by a PMOS in series | no branch draws current, and XMP4 does not draw its 0.7 uA into the start switch |
| VBP, VBN | VBP pulled to VDD, VBN to VSS | every current source of the core is off |
| NB, N1 | NB pulled to VSS by a weak switch, N1 tied to NB | M6 and M11 are off, and N1 falls only after VBP has turned M7 off |
| Cc, G | NZ joined to VOUT across Cc, G joined to NZ | M8 has VSG = 0 at any VOUT, and Cc holds no charge into the wake-up |
| M10 | its drain GD opened from G and pulled to VSS | a held G cannot forward-bias M10's drain into its well on NB |
| VOUT | released | the load discharges it, or another source holds it at up to 1.3 V |
| LPG, the gate of the LP switch XML | joined to the output of the LP inverter | the wake-up starts in the mode that LP selects, and a power-down entered from LP draws no current |

### PD input

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| low level, buffer unaffected | | | | 0.3 | V | rows pd_input_low and pd_input_high |
| high level, buffer off | | VDD - 0.25 | | | V | rows pd_input_low and pd_input_high |
| PD level that first moves VOUT by 0.1 mV or IDD by 1% | DC sweep up | 0.47 | 0.58 | 0.67 | V | extracted |
| PD level above which IDD stays under 100 nA | DC sweep up | 2.31 | 2.76 | 3.28 | V | extracted |
| threshold of the PD inverter | | 1.36 | 1.54 | 1.74 | V | extracted |
| input capacitance | buffer on, 1 MHz | 91.0 | 92.0 | 93.6 | fF | extracted |

PD drives only gates, so it draws no current beyond its capacitance. The sign-off run notes that one operating point of bench pdlevels converged only by ngspice's transient fallback. Between the two levels the buffer is partly on, and it draws no more than its running supply current (from the DC sweep of bench pdlevels), so let PD pass through that range in an edge, not hold it there.

### Power-down and wake-up

Wake-up time runs from the start of PD's falling edge (10 ns, through 1 kOhm) to VOUT within 1.2 mV (0.1% of 1.2 V) of VIN, in runs without mismatch. A part settles at VIN plus its untrimmed offset, which can exceed 1.2 mV, so time a part to within 1.2 mV of its own settled level. The figures in this section come from the sign-off run of signoff/ibazero.toml on the whole macro, extracted flat, at tt, ss_cold, ss_hot and ff_hot. They are transistor-level figures. The Verilog-A model has a power-down too, but only as a smooth enable with a fixed time constant.

| parameter | conditions | min | typ | max | unit | source |
|---|---|---|---|---|---|---|
| supply current in power-down | 26 to 30 us after entry from 1.2 V, 10 and 30 pF | 0.013 | 0.037 to 0.039 | 9.8 | nA | extracted |
| supply current in power-down | operating point with PD high | 0.0002 | 0.014 | 10.2 | nA | extracted |
| supply current in power-down | after a 1 us supply ramp with PD high | 0.23 | 0.33 to 0.45 | 11.0 | nA | extracted |
| wake-up time, limit | 10 and 30 pF, VIN 0.7 to 1.2 V | | | 3 | us | rows wakeup_time, wakeup_time_long and wakeup_time_range |
| wake-up time after 30 us of power-down | VIN 0.7, 0.95 and 1.2 V, 10 and 30 pF | 1.70 | 1.79 to 1.93 | 2.66 | us | extracted |
| wake-up time after a long power-down | 1.2 V, 10 and 30 pF | 1.69 | 1.82 to 1.86 | 2.66 | us | extracted |
| wake-up time after the mode changes below | 10 and 30 pF | 1.69 | | 2.70 | us | extracted |
| VOUT above its settled level at entry | VIN 0.7 to 1.2 V, 10 and 30 pF | 0.03 | 0.04 to 0.12 | 5.3 | mV | extracted, row entry_overshoot |
| VOUT above VIN on wake-up | VIN 0.7 to 1.2 V, 10 and 30 pF | 0.27 | 0.85 to 1.69 | 7.2 | mV | extracted, row wakeup_overshoot |
| lowest V(NZ) | power-down and wake-up, 10 and 30 pF | -9.7 | | | mV | extracted |
| forward bias of M8's junctions, power-down and wake-up | 10 and 30 pF | | | 64 | mV | extracted |
| forward bias of M10's junctions, power-down and wake-up | 10 and 30 pF | | | 54 | mV | extracted |
| forward bias of M8's junctions, mode changes | 10 and 30 pF | | | 233 | mV | extracted |
| forward bias of M10's junctions, mode changes | 10 and 30 pF | | | 90 | mV | extracted |

The supply current is specified at most 100 nA at tt and 1 uA at every corner (rows power_down_current_typical and power_down_current). It is the leakage of the off devices, and it rises with temperature to 9.8 nA at ff_hot.

Both peaks are limits of the project's own, 12 mV each (1% of 1.2 V). The peaks at each VIN, worst over the corners and both loads:

| VIN | VOUT above its settled level at entry | VOUT above VIN on wake-up | wake-up time | unit |
|---|---|---|---|---|
| 0.7 V | 5.3 (ff_hot, 10 pF) | 7.2 (ff_hot, 30 pF) | 2.63 | mV, mV, us |
| 0.95 V | 0.13 | 5.7 (ff_hot, 30 pF) | 2.63 | mV, mV, us |
| 1.2 V | 0.13 | 4.9 (ff_hot, 30 pF) | 2.66 | mV, mV, us |

The wake-up is set mostly by the bias. VBP starts at VDD and falls at the bias core's current into the gates of the current sources. Until it has done so, two nodes charged to VDD by PD and discharged by 1.25 uA copies of VBN hold the loop open. The first, HOLDP, keeps the input pair off. The second, HOLDN, ends later and ties N1 to the replica node NB, so that M6 mirrors M11 and carries M7's current, while 19 uA more into NB makes M6 outweigh M7 and keeps VOUT from running above a low VIN. When HOLDP and then HOLDN fall, the loop closes with N1 in range and M8 conducting, and the output rises at the slew rate and settles. ss_cold and ss_hot are the slowest corners. The wake-up is not monotonic. Before NB passes M11's threshold, M7 lifts VOUT with M6 still off, by up to about 0.5 V at 10 pF in the curves below, and the hold then pulls VOUT back down until the loop closes. With a keeper on VOUT the same sequence moves the held level down and up by up to about 0.3 V.

The mode changes of bench modes end in the running state, each within the wake-up limit: a supply ramp of 1 us with PD high and then PD released, PD asserted 150 ns into a falling and into a rising 0.5 V step, and PD released and asserted again 0.8 us later, before the wake-up ends. M8's largest forward bias in that run, 233 mV at ss_cold and 30 pF, comes during the supply ramp with PD high. `make corners` lists each part.

![Wake-up](wakeup.png)

### Held output and hand-off

Another source may hold VOUT while PD is high, for example a keep-alive reference or a second buffer on the same net. The buffer then draws only leakage from it. Bench pdhold sweeps the held VOUT from 0 to 1.3 V with PD high, once with VIN at 1.2 V and once at 0 V, without the load:

| figure | tt | ss_cold | ss_hot | ff_hot | limit | unit |
|---|---|---|---|---|---|---|
| largest current into VOUT | 0.008 | 0.0001 | 0.93 | 2.4 | 100 at tt, 1000 at every corner | nA |
| largest forward bias of any junction of M8, M10 and the switches | 0.00004 | 0.0000004 | 0.035 | 0.043 | 300 | mV |

Hand off from a keep-alive reference as follows. Keep the reference connected while you release PD. The buffer takes the net over within the wake-up time and then carries the load alone, so you may disconnect the reference afterwards. A reference left in place draws no current only if it sits at VIN. Bench handoff holds a keeper of 1.2 V through 10 kOhm beside the 100 kOhm load throughout, enters power-down from the settled 1.2 V and releases PD after 30 us:

| figure | tt | ss_cold | ss_hot | ff_hot | limit | unit |
|---|---|---|---|---|---|---|
| VOUT held by the keeper in power-down | 1.091 | 1.099 | 1.102 | 1.082 | | V |
| lowest VOUT after release, 10 / 30 pF | 0.911 / 0.968 | 0.950 / 0.998 | 0.907 / 0.964 | 0.863 / 0.936 | | V |
| VOUT above VIN, whole run, 10 / 30 pF | 1.2 / 1.6 | 0.46 / 0.60 | 5.7 / 7.2 | 4.4 / 6.2 | 12 | mV |
| hand-off to 0.1% of 1.2 V, 10 / 30 pF | 1.86 / 1.89 | 2.29 / 2.27 | 2.62 / 2.62 | 1.69 / 1.69 | 3 | us |
| forward bias of M10's junctions, 10 / 30 pF | 121 / 121 | 214 / 216 | 185 / 187 | 105 / 106 | 300 | mV |

Note that VOUT dips below the held level during the hold, by up to 0.22 V at ff_hot and 10 pF, because M6 is made to outweigh M7 until the loop closes. The keeper sees that dip as a load step. M10's drain is forward-biased at release, when XMS9 joins it to the still-held G, and the figure above is the peak of that pulse. A schematic run at ss_cold and 30 pF keeps it above 0.1 V for less than 1 ns.

The project's rows for a seamless hand-off are not met by this sequence. From PD's falling edge VOUT should stay between the lower and the higher of the held level and VIN, each widened by 12 mV, and should never turn back by more than 12 mV, at VIN 0.7, 0.95 and 1.2 V. A released output should never fall more than 12 mV below its highest value before it reaches 0.1% of VIN. Bench handoff and bench wakeup, on the extracted macro of the circuit of cfd0ab0, every corner and both loads (`signoff sim`):

| figure | tt | worst | limit | unit |
|---|---|---|---|---|
| VOUT outside the band between the held level and VIN | 40 to 181 | 220 (ff_hot, 10 pF, VIN 1.2 V) | 12 | mV |
| largest reversal of the hand-off | 162 to 249 | 277 (ss_hot, 10 pF, VIN 0.7 V) | 12 | mV |
| hand-off to within 1.2 mV of VIN | 1.75 to 1.93 | 2.70 (ss_hot) | 3 | us |
| fall of a released output below its highest value | 93 to 247 | 247 (tt, 10 pF) | 12 | mV |

These rows are listed in signoff/pending. The design failures, section The reference in use, give the sequences that were tried.

![Hand-off](handoff.png)

## Curves

Each curve is written by `make plots` from runs at tt on the extracted macro, unless its title or its section says otherwise.

### Loop gain at 10 and 30 pF

The dashed curves here and in the small step below are the same runs with LP high.

![Loop gain](loopgain.png)

### Step response and the doublet

The zero sits on the load pole of about 23 pF. One Rz cannot cancel the load pole at both ends of the load range, so a pole-zero doublet is left in the settling at either load. At 10 pF the zero lies below the load pole and a slow closed-loop pole near the zero carries a small part of the step. At 30 pF the zero lies above the load pole. The error plots show the doublet as the slow tail that enters the 0.1% band (0.5 mV) last. The model is laid over the extracted macro.

![0.7 V to 1.2 V step with the model](model_step.png)

![Small step](smallstep.png)

### Large steps

![Large steps](steps.png)

### Offset

The histogram is the 500-sample run of `make mismatch` at ss_cold on the extracted macro, with fixed seeds. The offset has a mean of 0.01 mV and a sigma of 0.71 mV, and the worst sample is -2.62 mV (seed 377). In the same 500 samples the small-step phase margin at 10 pF has a mean of 64.6 deg and a sigma of 2.2 deg, and its worst sample is 57.4 deg (seed 431), so all 500 samples hold the 55 deg limit.

![Offset histogram](offset_histogram.png)

### Supply rejection

![PSRR+](psrr.png)

### Supply current and k over temperature

![Supply current and k over temperature](temperature.png)

### Start-up

The output is within 3 mV of VIN from the end of the supply ramp after 1 ms and 10 ms ramps at every corner, because it follows the input from VDD of 1.4 V to 1.8 V on. After a 1 us ramp it takes 1.38 to 2.20 us on the extracted macro, and 1.56 to 3.38 us in LP (`make corners`). doc/records.md lists every corner and ramp, from a run on the extracted core with the bias as a schematic, before the macro was drawn.

![Start-up](startup.png)

### Bias

These figures were recorded before the low-power mode was added to the bias, and `make bias-bench` has not been run since. The drawn bias alone, extracted and loaded as the core loads it, gave 6.22 uA per 5u/4u unit on VBP at tt, 3.26 uA at ss_cold and 14.5 uA at ff_hot (`make bias-bench`). Its current moved by 0.24% at most over VDD from 3.0 to 3.6 V and rose 2.56 times from -40 C to 125 C at tt. It started within 2.4 us of the end of a 1 us supply ramp (row bias_startup of signoff/bias.toml, at most 20 us). With the low-power devices drawn in, the sign-off run of revision cfd0ab0 gives 3.94 us (ss_hot), because the bias alone settles to 1% only once LPG has crossed XML's window.

![Bias alone](bias.png)

### Noise

![Input noise](noise.png)

## Verilog-A model

model/ibazero.va is a macromodel of the two-stage amplifier for long runs, compiled by OpenVAF (`make model` writes build/model/ibazero.osdi). Load it in ngspice with `pre_osdi build/model/ibazero.osdi` and instantiate it as `Nbuf VDD VSS VIN VFB VOUT PD LP buffer` with a `.model buffer ibazero_va (...)` line. Its ports are those of the macro, in the same order. Set every parameter of the card, the LP twins included, even with LP low, because the operating point depends on them. The characteristics over the corners, section Model parameters, give the whole fitted card at each corner.

Its parameters come from block simulations of the extracted macro at each corner, made by the model bench (`signoff sim signoff/ibazero.toml model`, which writes the fitted `.model` line into each run folder as model.card):

| parameter | meaning | how it is measured |
|---|---|---|
| vid0, vn10, vout0, iout0 | operating point | DC operating point in unity gain at 1.2 V |
| gm1 | pair transconductance | admittance runs at 100 kHz, loop opened at VFB |
| go1, c1 | conductance and capacitance of N1 | admittance runs at 100 kHz |
| fpair | excess phase of the pair and mirror, as an all-pass | phase of the VFB transadmittance at 20 MHz |
| itail | tail current, the slew limit | N1 held, 0.5 V of drive each way |
| vsat4 | N1 where the mirror leaves saturation | mirror current with N1 held at 0.1 V |
| rz, i8sat | M8 in triode, and its saturation current | admittance runs, and NZ held with N1 at 0.1 V |
| cc, c1z, cnz | Miller capacitor, M8's drain junction, NZ to ground | admittance runs at 100 kHz |
| gm6, go2, c1o, cout | second stage | admittance runs at 100 kHz, the load taken out |
| isource, isink | output current with M6 off and with N1 at the tail voltage | VOUT held at its operating point |
| idd0 | supply current besides M7 | operating point |

Every parameter above has an LP twin with the suffix _lp (gm1_lp, rz_lp and so on), fitted by the same block simulations with LP high. LP is compared with VDD / 2 by a smooth step, and an internal node follows it with the time constant tmode (1 us), so the parameters blend from one set to the other over the mode change as the bias does. PD is a smooth enable. An internal wake node falls within 10 ns when PD rises and recovers with twake (2.2 us) into the normal mode or twake_lp (4 us) into LP, and the buffer turns on when that node passes half-way. These three time constants were set against the schematic at tt and 10 pF and are not fitted per corner, so the model wakes faster than the transistors at ss_cold. OpenVAF has no transition() or timer, which is why the model uses these RC states.

The model holds the first stage's slew limit as a tanh of the tail current, the floor of N1 where the mirror leaves saturation, M6 and M8 as square-law devices (M8 leaves triode when N1 falls during a rising step), and the output stage's current limits. Its agreement with the extracted transistors over the corners (`make corners`):

| figure | load | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| settling, model / transistors (ns) | 10 pF | 277 / 287 | 474 / 486 | 284 / 296 | 146 / 156 |
| settling, model / transistors (ns) | 30 pF | 243 / 265 | 450 / 473 | 215 / 250 | 164 / 173 |
| settle_error_pct (at most 20) | 10 pF | 3.5 | 2.5 | 4.0 | 6.3 |
| settle_error_pct (at most 20) | 30 pF | 8.3 | 5.0 | 13.9 | 5.5 |
| unity-gain frequency, model / transistors (MHz) | 10 pF | 14.5 / 14.7 | 11.4 / 11.4 | 11.7 / 11.9 | 18.5 / 18.9 |
| unity-gain frequency, model / transistors (MHz) | 30 pF | 6.50 / 6.56 | 4.78 / 4.79 | 5.64 / 5.70 | 9.13 / 9.23 |
| phase margin, model / transistors (deg) | 10 pF | 87.7 / 91.3 | 89.4 / 92.7 | 91.7 / 95.2 | 82.2 / 86.3 |
| phase margin, model / transistors (deg) | 30 pF | 73.0 / 74.0 | 78.2 / 78.8 | 72.4 / 73.5 | 64.1 / 65.3 |

The model settles faster than the transistors at 30 pF. The rising step couples through the gate-drain capacitance of M7 into VBP (about 3 mV at ss_hot), and the bias takes some hundreds of nanoseconds to recover, which leaves a slow tail of about 0.1 mV in the transistors that the model does not have. The model has no noise and no mismatch.

### Model records

`make model-sweep` fits the model at every corner and then settles it over the load from 10 to 30 pF in 1 pF steps, and over rising and falling steps of 10 mV to 0.5 V at 10 and 30 pF. Every one of the 196 runs settled, and none took longer than 481 ns (ss_cold, 10 pF, 0.5 V falling). The settling time falls as the load grows. At ss_cold it is shortest near 24 pF, and at ff_hot it jumps from 110 ns at 24 pF to 134 ns at 25 pF, where the doublet's tail starts to leave the 0.1% band last. This run was made with the model fitted on the extracted core and the schematic bias, before the macro was drawn, and it has not been repeated on the macro. The fitted parameters moved by under 1.5% since (doc/characteristics.md).

![Model settling over load and step size](model_sweep.png)

| settling of the model (ns) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| 0.7 V to 1.2 V, 10 pF | 277 | 474 | 284 | 146 |
| 0.7 V to 1.2 V, 15 pF | 265 | 460 | 269 | 134 |
| 0.7 V to 1.2 V, 20 pF | 254 | 445 | 251 | 119 |
| 0.7 V to 1.2 V, 25 pF | 245 | 438 | 231 | 134 |
| 0.7 V to 1.2 V, 30 pF | 243 | 450 | 215 | 164 |
| 10 mV rising / falling, 10 pF | 254 / 253 | 415 / 414 | 267 / 265 | 133 / 132 |
| 10 mV rising / falling, 30 pF | 201 / 204 | 261 / 301 | 218 / 218 | 173 / 174 |
| 0.1 V rising / falling, 10 pF | 262 / 250 | 424 / 413 | 273 / 261 | 139 / 127 |
| 0.1 V rising / falling, 30 pF | 191 / 211 | 349 / 340 | 173 / 222 | 136 / 179 |
| 0.5 V rising / falling, 10 pF | 277 / 273 | 474 / 481 | 284 / 273 | 146 / 125 |
| 0.5 V rising / falling, 30 pF | 243 / 261 | 450 / 443 | 215 / 261 | 164 / 197 |

`make model-sweep` prints the whole table, every pF and every step size.

## Layout

The macro is 140.4 um by 117.8 um (16,536 um2). The core sits at the bottom, the bias and Cc above it. Every pin is a Metal4 rectangle on the boundary, labelled in the top cell ibazero.

| pin | direction | Metal4 rectangle (um) | gate area behind it |
|---|---|---|---|
| VDD | supply | (0, 56.90) to (1.00, 57.90) | |
| VSS | supply | (0, 17.70) to (1.00, 18.70) | |
| VIN | input | (0, 43.12) to (1.00, 43.48) | 192 um2 |
| VFB | input | (0, 42.42) to (1.00, 42.78) | 192 um2 |
| VOUT | output | (0, 27.12) to (1.00, 27.48) | |
| PD | input | (139.40, 24.12) to (140.40, 24.48) | 13.2 um2 |

The LEF abstract (build/lef/ibazero.lef, written from the GDS by layout/lef.py) holds the size, these pins with the gate area of each input for antenna repair, and an obstruction over the whole macro on Metal1 to Metal5 and TopMetal1, so your router passes over none of N1, NZ and Cc. On Metal4 the obstruction leaves out only the pins. VDD and VSS each enter on 1 um of Metal4: at 615 uA (ff_hot) that is 0.62 mA/um against 2 mA/um for Metal4 in the SG13G2 process specification (section "Maximum Current Densities", rated at 105 C).

The macro is clean in the kit's KLayout DRC deck and matches design/ibazero.spice in LVS (Magic and netgen, and the kit's KLayout deck). The extracted wiring capacitance is 39.5 fF on N1, 27.9 fF on NZ, 34.1 fF on MIR, 40.0 fF on TAIL and 68.3 fF on VOUT.

![Macro layout](macro_layout.png)
