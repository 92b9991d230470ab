# ibazero characteristics over the corners

This file is written by `make corners` (ibazero/corners.py), which ran:

    signoff sim signoff/ibazero.toml loopgain smallstep settle psrr noise model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4 --out build/corners/loaded --at cload=10p,30p
    signoff sim signoff/ibazero.toml startup --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4 --out build/corners/startup --at tramp=1u,1m
    signoff sim signoff/ibazero.toml supply --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 4 --out build/corners/supply

Every transistor figure comes from the drawn core, extracted with its wiring capacitance, with the bias as a schematic. Model figures come from the Verilog-A model with its parameters fitted at the same corner. No mismatch is applied. Run folders are under build/corners/.

| figure | load | source | tt | ss_cold | ss_hot | ff_hot | min | max | unit |
|---|---|---|---|---|---|---|---|---|---|
| open-loop DC gain | 10 pF | extracted | 86.14 | 86.11 | 85.31 | 83.72 | 83.72 | 86.14 | dB |
| unity-gain frequency | 10 pF | extracted | 14.7 | 11.41 | 11.91 | 18.88 | 11.41 | 18.88 | MHz |
| unity-gain frequency | 30 pF | extracted | 6.559 | 4.793 | 5.697 | 9.225 | 4.793 | 9.225 | MHz |
| phase margin, loop gain | 10 pF | extracted | 91.3 | 92.76 | 95.24 | 86.27 | 86.27 | 95.24 | deg |
| phase margin, loop gain | 30 pF | extracted | 73.98 | 78.85 | 73.46 | 65.32 | 65.32 | 78.85 | deg |
| phase margin, 10 mV step | 10 pF | extracted | 66.37 | 64.37 | 72.53 | 69.75 | 64.37 | 72.53 | deg |
| phase margin, 10 mV step | 30 pF | extracted | 73.68 | 76.35 | 72.04 | 66.87 | 66.87 | 76.35 | deg |
| settling to 0.1%, 0.7 V to 1.2 V | 10 pF | extracted | 287.4 | 486 | 296 | 155.7 | 155.7 | 486 | ns |
| settling to 0.1%, 0.7 V to 1.2 V | 30 pF | extracted | 264.9 | 473.1 | 249.7 | 173.1 | 173.1 | 473.1 | ns |
| settling to 0.1%, 1.2 V to 0.7 V | 10 pF | extracted | 252.1 | 431.3 | 251.3 | 117.2 | 117.2 | 431.3 | ns |
| settling to 0.1%, 1.2 V to 0.7 V | 30 pF | extracted | 269.7 | 452.3 | 269.1 | 198.8 | 198.8 | 452.3 | ns |
| slew rate, rising | 10 pF | extracted | 6.276 | 2.689 | 7.071 | 28.84 | 2.689 | 28.84 | V/us |
| slew rate, rising | 30 pF | extracted | 4.779 | 2.337 | 6.534 | 11.74 | 2.337 | 11.74 | V/us |
| slew rate, falling | 10 pF | extracted | 5.448 | 2.616 | 6.298 | 12.41 | 2.616 | 12.41 | V/us |
| slew rate, falling | 30 pF | extracted | 4.532 | 2.339 | 5.054 | 9.428 | 2.339 | 9.428 | V/us |
| overshoot, 0.5 V rising step | 10 pF | extracted | 0.0452 | 0.03897 | 0.05169 | 0.05072 | 0.03897 | 0.05169 | mV |
| overshoot, 0.5 V rising step | 30 pF | extracted | 0.1053 | 0.06633 | 0.2029 | 0.8448 | 0.06633 | 0.8448 | mV |
| overshoot, 0.5 V falling step | 10 pF | extracted | 0.05381 | 0.04897 | 0.0643 | 0.06569 | 0.04897 | 0.06569 | mV |
| overshoot, 0.5 V falling step | 30 pF | extracted | 25.8 | 13.75 | 33.3 | 57.45 | 13.75 | 57.45 | mV |
| forward bias of M8's junctions | 10 pF | extracted | 137.8 | 108.3 | 166.7 | 188.1 | 108.3 | 188.1 | mV |
| forward bias of M8's junctions | 30 pF | extracted | 117.6 | 98.62 | 143.2 | 164 | 98.62 | 164 | mV |
| PSRR+ at 100 kHz | 10 pF | extracted | 75.29 | 73.14 | 74.33 | 76.14 | 73.14 | 76.14 | dB |
| PSRR+ at 100 kHz | 30 pF | extracted | 75.29 | 73.13 | 74.33 | 76.14 | 73.13 | 76.14 | dB |
| input noise at 1 kHz (.noise estimate) | 10 pF | extracted | 70.61 | 63.35 | 86.9 | 80.14 | 63.35 | 86.9 | nV/rtHz |
| input noise, 0.1 Hz to 10 Hz (.noise estimate) | 10 pF | extracted | 6.356 | 5.629 | 7.833 | 7.464 | 5.629 | 7.833 | uV rms |
| input noise, 10 Hz to 1 MHz (.noise estimate) | 10 pF | extracted | 14.42 | 14.89 | 17.43 | 14.13 | 14.13 | 17.43 | uV rms |
| share of the bias rhigh XRS, 10 Hz to 1 MHz | 10 pF | extracted | 2.574 | 3.479 | 3.494 | 1.962 | 1.962 | 3.494 | uV rms |
| share of the rppd load, 10 Hz to 1 MHz | 10 pF | extracted | 0.03973 | 0.0689 | 0.05155 | 0.02146 | 0.02146 | 0.0689 | uV rms |
| supply current |  | extracted | 263.9 | 138.2 | 352.9 | 615 | 138.2 | 615 | uA |
| k = Rz gm6 | 10 pF | extracted | 6.051 | 6.401 | 5.341 | 5.2 | 5.2 | 6.401 |  |
| start-up after a 1 us supply ramp | 30 pF | extracted | 1.231 | 1.434 | 1.629 | 0.9966 | 0.9966 | 1.629 | us |
| start-up after a 1 ms supply ramp | 30 pF | extracted | 0 | 0 | 0 | 0 | 0 | 0 | us |
| settling to 0.1%, 0.7 V to 1.2 V | 10 pF | model | 277.3 | 473.7 | 284.1 | 145.9 | 145.9 | 473.7 | ns |
| settling to 0.1%, 0.7 V to 1.2 V | 30 pF | model | 242.8 | 449.4 | 214.9 | 163.5 | 163.5 | 449.4 | ns |
| model against transistors, settling | 10 pF | model | 3.502 | 2.544 | 4.005 | 6.306 | 2.544 | 6.306 | % |
| model against transistors, settling | 30 pF | model | 8.338 | 5.009 | 13.92 | 5.564 | 5.009 | 13.92 | % |
| unity-gain frequency | 10 pF | model | 14.51 | 11.41 | 11.69 | 18.54 | 11.41 | 18.54 | MHz |
| unity-gain frequency | 30 pF | model | 6.509 | 4.784 | 5.647 | 9.134 | 4.784 | 9.134 | MHz |
| phase margin, loop gain | 10 pF | model | 87.64 | 89.33 | 91.69 | 82.15 | 82.15 | 91.69 | deg |
| phase margin, loop gain | 30 pF | model | 72.97 | 78.2 | 72.37 | 64.08 | 64.08 | 78.2 | deg |

## Model parameters

Fitted by the model bench from block simulations of the extracted core at each corner.

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm1_us | 233.5 | 168 | 228 | 354.7 |
| go1_ns | 553.1 | 352.3 | 557 | 999.7 |
| c1_ff | 208.5 | 203.5 | 208.1 | 217.5 |
| fpair_mhz | 142.4 | 116.6 | 137.2 | 174.6 |
| itail_ua | 24.79 | 12.98 | 33.13 | 57.75 |
| vsat4_mv | 442.6 | 304 | 642.4 | 801.6 |
| rz_kohm | 7.965 | 11.58 | 7.487 | 5.098 |
| i8sat_ua | 7.789 | 3.804 | 10.94 | 19.36 |
| cc_pf | 4.546 | 4.999 | 5.002 | 4.094 |
| zero_mhz | 5.265 | 3.257 | 5.229 | 9.442 |
| gm6_ms | 0.7598 | 0.5525 | 0.7133 | 1.02 |
| go2_us | 5.938 | 3.989 | 7.063 | 12.81 |
| cout_ff | 1130 | 1080 | 1151 | 1227 |
| isource_ua | 174.1 | 91.21 | 233 | 406 |
| isink_ua | 2260 | 2703 | 1174 | 1525 |
