# ibazero characteristics over the corners

This file is written by `make corners` (ibazero/corners.py), which ran:

    signoff sim signoff/ibazero.toml loopgain smallstep settle psrr noise model wakeup longpd modes --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out build/corners/loaded --at cload=10p,30p
    signoff sim signoff/ibazero.toml startup --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out build/corners/startup --at tramp=1u,1m
    signoff sim signoff/ibazero.toml supply pdlevels --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out build/corners/supply
    signoff sim bench/records.toml pdhold --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 2 --out build/corners/held

Every transistor figure comes from the drawn core, extracted with its wiring capacitance, with the bias as a schematic. Model figures come from the Verilog-A model with its parameters fitted at the same corner. No mismatch is applied. Run folders are under build/corners/.

| figure | load | source | tt | ss_cold | ss_hot | ff_hot | min | max | unit |
|---|---|---|---|---|---|---|---|---|---|
| open-loop DC gain | 10 pF | extracted | 86.14 | 86.11 | 85.31 | 83.72 | 83.72 | 86.14 | dB |
| unity-gain frequency | 10 pF | extracted | 14.69 | 11.41 | 11.91 | 18.87 | 11.41 | 18.87 | MHz |
| unity-gain frequency | 30 pF | extracted | 6.558 | 4.793 | 5.696 | 9.223 | 4.793 | 9.223 | MHz |
| phase margin, loop gain | 10 pF | extracted | 91.25 | 92.71 | 95.2 | 86.23 | 86.23 | 95.2 | deg |
| phase margin, loop gain | 30 pF | extracted | 73.96 | 78.83 | 73.45 | 65.31 | 65.31 | 78.83 | deg |
| phase margin, 10 mV step | 10 pF | extracted | 66.34 | 64.33 | 72.5 | 69.73 | 64.33 | 72.5 | deg |
| phase margin, 10 mV step | 30 pF | extracted | 73.68 | 76.35 | 72.04 | 66.87 | 66.87 | 76.35 | deg |
| settling to 0.1%, 0.7 V to 1.2 V | 10 pF | extracted | 287.4 | 486 | 296 | 155.8 | 155.8 | 486 | ns |
| settling to 0.1%, 0.7 V to 1.2 V | 30 pF | extracted | 265 | 473.2 | 249.7 | 173.2 | 173.2 | 473.2 | ns |
| settling to 0.1%, 1.2 V to 0.7 V | 10 pF | extracted | 252 | 431.2 | 251.2 | 117.1 | 117.1 | 431.2 | ns |
| settling to 0.1%, 1.2 V to 0.7 V | 30 pF | extracted | 269.7 | 452.4 | 269.1 | 198.8 | 198.8 | 452.4 | ns |
| slew rate, rising | 10 pF | extracted | 6.283 | 2.689 | 7.073 | 28.87 | 2.689 | 28.87 | V/us |
| slew rate, rising | 30 pF | extracted | 4.778 | 2.336 | 6.534 | 11.73 | 2.336 | 11.73 | V/us |
| slew rate, falling | 10 pF | extracted | 5.448 | 2.616 | 6.297 | 12.4 | 2.616 | 12.4 | V/us |
| slew rate, falling | 30 pF | extracted | 4.532 | 2.339 | 5.053 | 9.427 | 2.339 | 9.427 | V/us |
| overshoot, 0.5 V rising step | 10 pF | extracted | 0.04562 | 0.03938 | 0.05217 | 0.05115 | 0.03938 | 0.05217 | mV |
| overshoot, 0.5 V rising step | 30 pF | extracted | 0.106 | 0.06695 | 0.2038 | 0.8458 | 0.06695 | 0.8458 | mV |
| overshoot, 0.5 V falling step | 10 pF | extracted | 0.05433 | 0.04949 | 0.0649 | 0.06625 | 0.04949 | 0.06625 | mV |
| overshoot, 0.5 V falling step | 30 pF | extracted | 25.82 | 13.76 | 33.33 | 57.48 | 13.76 | 57.48 | mV |
| forward bias of M8's junctions | 10 pF | extracted | 137.7 | 108.3 | 166.7 | 188.1 | 108.3 | 188.1 | mV |
| forward bias of M8's junctions | 30 pF | extracted | 117.6 | 98.75 | 143.2 | 163.9 | 98.75 | 163.9 | mV |
| PSRR+ at 100 kHz | 10 pF | extracted | 75.29 | 73.13 | 74.33 | 76.14 | 73.13 | 76.14 | dB |
| PSRR+ at 100 kHz | 30 pF | extracted | 75.28 | 73.13 | 74.33 | 76.14 | 73.13 | 76.14 | dB |
| input noise at 1 kHz (.noise estimate) | 10 pF | extracted | 70.61 | 63.35 | 86.9 | 80.14 | 63.35 | 86.9 | nV/rtHz |
| input noise, 0.1 Hz to 10 Hz (.noise estimate) | 10 pF | extracted | 6.356 | 5.629 | 7.833 | 7.464 | 5.629 | 7.833 | uV rms |
| input noise, 10 Hz to 1 MHz (.noise estimate) | 10 pF | extracted | 14.42 | 14.89 | 17.43 | 14.13 | 14.13 | 17.43 | uV rms |
| share of the bias rhigh XRS, 10 Hz to 1 MHz | 10 pF | extracted | 2.575 | 3.48 | 3.495 | 1.962 | 1.962 | 3.495 | uV rms |
| share of the rppd load, 10 Hz to 1 MHz | 10 pF | extracted | 0.03975 | 0.06893 | 0.05158 | 0.02147 | 0.02147 | 0.06893 | uV rms |
| supply current |  | extracted | 263.9 | 138.2 | 352.9 | 615 | 138.2 | 615 | uA |
| k = Rz gm6 | 10 pF | extracted | 6.051 | 6.401 | 5.341 | 5.2 | 5.2 | 6.401 |  |
| start-up after a 1 us supply ramp | 30 pF | extracted | 1.232 | 1.435 | 1.632 | 1 | 1 | 1.632 | us |
| start-up after a 1 ms supply ramp | 30 pF | extracted | 0 | 0 | 0 | 0 | 0 | 0 | us |
| wake-up to 0.1% of 1.2 V after 30 us of power-down | 10 pF | extracted | 1.698 | 1.98 | 2.378 | 1.528 | 1.528 | 2.378 | us |
| wake-up to 0.1% of 1.2 V after 30 us of power-down | 30 pF | extracted | 1.698 | 1.981 | 2.375 | 1.527 | 1.527 | 2.375 | us |
| wake-up to 0.1% of 1.2 V after a long power-down | 10 pF | extracted | 1.654 | 1.968 | 2.329 | 1.525 | 1.525 | 2.329 | us |
| wake-up to 0.1% of 1.2 V after a long power-down | 30 pF | extracted | 1.654 | 1.969 | 2.326 | 1.523 | 1.523 | 2.326 | us |
| wake-up after a supply ramp in power-down | 10 pF | extracted | 1.657 | 1.938 | 2.335 | 1.524 | 1.524 | 2.335 | us |
| wake-up after a supply ramp in power-down | 30 pF | extracted | 1.657 | 1.94 | 2.332 | 1.522 | 1.522 | 2.332 | us |
| wake-up after power-down during a falling step | 10 pF | extracted | 1.69 | 1.948 | 2.38 | 1.557 | 1.557 | 2.38 | us |
| wake-up after power-down during a falling step | 30 pF | extracted | 1.687 | 1.945 | 2.376 | 1.556 | 1.556 | 2.376 | us |
| wake-up after power-down during a rising step | 10 pF | extracted | 1.698 | 1.98 | 2.377 | 1.538 | 1.538 | 2.377 | us |
| wake-up after power-down during a rising step | 30 pF | extracted | 1.698 | 1.981 | 2.373 | 1.536 | 1.536 | 2.373 | us |
| wake-up after PD asserted again during a wake-up | 10 pF | extracted | 1.701 | 1.998 | 2.363 | 1.537 | 1.537 | 2.363 | us |
| wake-up after PD asserted again during a wake-up | 30 pF | extracted | 1.701 | 1.999 | 2.359 | 1.535 | 1.535 | 2.359 | us |
| supply current in power-down, 26 us to 30 us after entry | 10 pF | extracted | 0.1156 | 0.09313 | 5.114 | 8.939 | 0.09313 | 8.939 | nA |
| supply current in power-down, operating point | 10 pF | extracted | 0.01346 | 0.0001478 | 5.222 | 9.314 | 0.0001478 | 9.314 | nA |
| supply current in power-down, 8 us to 10 us after a supply ramp | 10 pF | extracted | 0.4877 | 0.403 | 5.549 | 9.839 | 0.403 | 9.839 | nA |
| forward bias of M8's junctions, power-down and wake-up | 10 pF | extracted | 12.48 | 5.717 | 25.15 | 29.23 | 5.717 | 29.23 | mV |
| forward bias of M8's junctions, power-down and wake-up | 30 pF | extracted | 7.556 | 5.153 | 16.96 | 21.64 | 5.153 | 21.64 | mV |
| forward bias of M8's junctions, wake-up after a long power-down | 10 pF | extracted | 12.5 | 5.74 | 25.14 | 29.22 | 5.74 | 29.22 | mV |
| forward bias of M8's junctions, wake-up after a long power-down | 30 pF | extracted | 13.18 | 31.18 | 16.95 | 21.63 | 13.18 | 31.18 | mV |
| forward bias of M8's junctions, mode changes | 10 pF | extracted | 162.5 | 201.2 | 166.9 | 188.3 | 162.5 | 201.2 | mV |
| forward bias of M8's junctions, mode changes | 30 pF | extracted | 174.1 | 214.1 | 169.4 | 163.9 | 163.9 | 214.1 | mV |
| forward bias of N1 to NZ, supply ramp with PD high | 10 pF | extracted | 162.5 | 201.2 | 158.4 | 110.1 | 110.1 | 201.2 | mV |
| forward bias of N1 to NZ, supply ramp with PD high | 30 pF | extracted | 174.1 | 214.1 | 169.4 | 119.1 | 119.1 | 214.1 | mV |
| forward bias of N1 to NZ, first wake-up and both steps | 10 pF | extracted | 138 | 108.5 | 166.9 | 188.3 | 108.5 | 188.3 | mV |
| forward bias of N1 to NZ, first wake-up and both steps | 30 pF | extracted | 137.4 | 150 | 143.4 | 163.9 | 137.4 | 163.9 | mV |
| forward bias of N1 to NZ, PD asserted again during a wake-up | 10 pF | extracted | 12.47 | 5.711 | 25.15 | 29.23 | 5.711 | 29.23 | mV |
| forward bias of N1 to NZ, PD asserted again during a wake-up | 30 pF | extracted | 7.64 | 2.634 | 16.99 | 21.86 | 2.634 | 21.86 | mV |
| lowest V(NZ), power-down and wake-up | 10 pF | extracted | -0.004073 | -0.003548 | -0.003373 | -0.004382 | -0.004382 | -0.003373 | V |
| lowest V(NZ), power-down and wake-up | 30 pF | extracted | -0.00247 | -0.002028 | -0.001997 | -0.002761 | -0.002761 | -0.001997 | V |
| peak of VOUT, entry into power-down | 10 pF | extracted | 1.235 | 1.22 | 1.24 | 1.252 | 1.22 | 1.252 | V |
| peak of VOUT, entry into power-down | 30 pF | extracted | 1.213 | 1.207 | 1.216 | 1.223 | 1.207 | 1.223 | V |
| peak of VOUT, wake-up | 10 pF | extracted | 1.207 | 1.203 | 1.215 | 1.216 | 1.203 | 1.216 | V |
| peak of VOUT, wake-up | 30 pF | extracted | 1.204 | 1.201 | 1.21 | 1.212 | 1.201 | 1.212 | V |
| peak of VOUT, mode changes | 10 pF | extracted | 1.235 | 1.22 | 1.24 | 1.252 | 1.22 | 1.252 | V |
| peak of VOUT, mode changes | 30 pF | extracted | 1.213 | 1.207 | 1.216 | 1.224 | 1.207 | 1.224 | V |
| PD level that first moves VOUT by 0.1 mV or IDD by 1% |  | extracted | 0.5572 | 0.6677 | 0.4965 | 0.4002 | 0.4002 | 0.6677 | V |
| PD level above which IDD stays under 100 nA |  | extracted | 2.76 | 2.311 | 2.55 | 3.278 | 2.311 | 3.278 | V |
| threshold of the PD inverter |  | extracted | 1.54 | 1.361 | 1.452 | 1.74 | 1.361 | 1.74 | V |
| PD input capacitance, buffer on |  | extracted | 35.5 | 34.9 | 35.57 | 36.37 | 34.9 | 36.37 | fF |
| VOUT held at 0.6 V in power-down, current drawn |  | extracted | 0.9863 | 0.01703 | 2.64 | 9.064 | 0.01703 | 9.064 | uA |
| VOUT held at 1.2 V in power-down, current drawn |  | extracted | 78.27 | 59.25 | 56.72 | 102.4 | 56.72 | 102.4 | uA |
| settling to 0.1%, 0.7 V to 1.2 V | 10 pF | model | 277.3 | 473.7 | 284.1 | 145.9 | 145.9 | 473.7 | ns |
| settling to 0.1%, 0.7 V to 1.2 V | 30 pF | model | 242.9 | 449.6 | 215 | 163.6 | 163.6 | 449.6 | ns |
| model against transistors, settling | 10 pF | model | 3.497 | 2.537 | 4.001 | 6.313 | 2.537 | 6.313 | % |
| model against transistors, settling | 30 pF | model | 8.313 | 4.985 | 13.92 | 5.565 | 4.985 | 13.92 | % |
| unity-gain frequency | 10 pF | model | 14.5 | 11.39 | 11.68 | 18.52 | 11.39 | 18.52 | MHz |
| unity-gain frequency | 30 pF | model | 6.506 | 4.782 | 5.644 | 9.13 | 4.782 | 9.13 | MHz |
| phase margin, loop gain | 10 pF | model | 87.59 | 89.29 | 91.64 | 82.11 | 82.11 | 91.64 | deg |
| phase margin, loop gain | 30 pF | model | 72.95 | 78.18 | 72.35 | 64.05 | 64.05 | 78.18 | deg |

## Model parameters

Fitted by the model bench from block simulations of the extracted core at each corner.

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm1_us | 233.5 | 168 | 228 | 354.6 |
| go1_ns | 553.1 | 352.3 | 557 | 999.7 |
| c1_ff | 209.3 | 204.3 | 208.9 | 218.2 |
| fpair_mhz | 142.4 | 116.6 | 137.2 | 174.5 |
| itail_ua | 24.79 | 12.98 | 33.13 | 57.74 |
| vsat4_mv | 442.6 | 304 | 642.4 | 801.6 |
| rz_kohm | 7.965 | 11.58 | 7.487 | 5.098 |
| i8sat_ua | 7.789 | 3.804 | 10.94 | 19.36 |
| cc_pf | 4.546 | 4.999 | 5.002 | 4.094 |
| zero_mhz | 5.265 | 3.257 | 5.229 | 9.441 |
| gm6_ms | 0.7598 | 0.5525 | 0.7133 | 1.02 |
| go2_us | 5.939 | 3.99 | 7.064 | 12.81 |
| cout_ff | 1144 | 1093 | 1165 | 1241 |
| isource_ua | 174.1 | 91.21 | 233 | 405.9 |
| isink_ua | 2260 | 2703 | 1174 | 1525 |
