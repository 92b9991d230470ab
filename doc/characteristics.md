# ibazero characteristics over the corners

This file is written by `make corners` (ibazero/corners.py), which ran:

    signoff sim signoff/ibazero.toml loopgain smallstep settle psrr noise model wakeup longpd modes handoff --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/loaded --at cload=10p,30p
    signoff sim signoff/ibazero.toml wakeup --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/levels --at cload=10p,30p --at vin=0.7,0.95
    signoff sim signoff/ibazero.toml startup --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/startup --at tramp=1u,1m
    signoff sim signoff/ibazero.toml supply pdlevels --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/supply
    signoff sim signoff/ibazero.toml pdhold --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/held
    signoff sim bench/records.toml noiseshare --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/share --schematic --at cload=10p

Every transistor figure comes from the whole drawn macro, extracted flat with its wiring capacitance, except the rows marked schematic. Model figures come from the Verilog-A model with its parameters fitted at the same corner. No mismatch is applied. Run folders are under build/corners/.

| figure | load | source | tt | ss_cold | ss_hot | ff_hot | min | max | unit |
|---|---|---|---|---|---|---|---|---|---|
| open-loop DC gain | 10 pF | extracted | 86.14 | 86.11 | 85.31 | 83.72 | 83.72 | 86.14 | dB |
| unity-gain frequency | 10 pF | extracted | 14.7 | 11.42 | 11.91 | 18.86 | 11.42 | 18.86 | MHz |
| unity-gain frequency | 30 pF | extracted | 6.555 | 4.791 | 5.693 | 9.216 | 4.791 | 9.216 | MHz |
| phase margin, loop gain | 10 pF | extracted | 90.98 | 92.4 | 95 | 86.01 | 86.01 | 95 | deg |
| phase margin, loop gain | 30 pF | extracted | 73.82 | 78.68 | 73.32 | 65.16 | 65.16 | 78.68 | deg |
| phase margin, 10 mV step | 10 pF | extracted | 65.71 | 63.73 | 71.62 | 69.07 | 63.73 | 71.62 | deg |
| phase margin, 10 mV step | 30 pF | extracted | 73.67 | 76.35 | 72.02 | 66.81 | 66.81 | 76.35 | deg |
| settling to 0.1%, 0.7 V to 1.2 V | 10 pF | extracted | 287.9 | 487 | 296.6 | 156 | 156 | 487 | ns |
| settling to 0.1%, 0.7 V to 1.2 V | 30 pF | extracted | 265.4 | 474 | 250 | 172.9 | 172.9 | 474 | ns |
| settling to 0.1%, 1.2 V to 0.7 V | 10 pF | extracted | 252.8 | 432.4 | 252.1 | 117.6 | 117.6 | 432.4 | ns |
| settling to 0.1%, 1.2 V to 0.7 V | 30 pF | extracted | 269.2 | 451.4 | 268.6 | 199.1 | 199.1 | 451.4 | ns |
| slew rate, rising | 10 pF | extracted | 6.304 | 2.69 | 7.083 | 28.91 | 2.69 | 28.91 | V/us |
| slew rate, rising | 30 pF | extracted | 4.781 | 2.338 | 6.538 | 11.74 | 2.338 | 11.74 | V/us |
| slew rate, falling | 10 pF | extracted | 5.444 | 2.613 | 6.294 | 12.4 | 2.613 | 12.4 | V/us |
| slew rate, falling | 30 pF | extracted | 4.528 | 2.336 | 5.05 | 9.422 | 2.336 | 9.422 | V/us |
| overshoot, 0.5 V rising step | 10 pF | extracted | 0.04323 | 0.03877 | 0.0494 | 0.04684 | 0.03877 | 0.0494 | mV |
| overshoot, 0.5 V rising step | 30 pF | extracted | 0.09826 | 0.06348 | 0.194 | 0.8426 | 0.06348 | 0.8426 | mV |
| overshoot, 0.5 V falling step | 10 pF | extracted | 0.05068 | 0.04768 | 0.06037 | 0.05959 | 0.04768 | 0.06037 | mV |
| overshoot, 0.5 V falling step | 30 pF | extracted | 25.87 | 13.78 | 33.4 | 57.62 | 13.78 | 57.62 | mV |
| forward bias of M8's junctions | 10 pF | extracted | 137.8 | 108.4 | 166.7 | 188.1 | 108.4 | 188.1 | mV |
| forward bias of M8's junctions | 30 pF | extracted | 118 | 99.24 | 143.5 | 164.2 | 99.24 | 164.2 | mV |
| PSRR+ at 100 kHz | 10 pF | extracted | 75.97 | 74.04 | 74.97 | 76.58 | 74.04 | 76.58 | dB |
| PSRR+ at 100 kHz | 30 pF | extracted | 75.97 | 74.04 | 74.96 | 76.58 | 74.04 | 76.58 | dB |
| input noise at 1 kHz (.noise estimate) | 10 pF | extracted | 70.61 | 63.35 | 86.9 | 80.14 | 63.35 | 86.9 | nV/rtHz |
| input noise, 0.1 Hz to 10 Hz (.noise estimate) | 10 pF | extracted | 6.356 | 5.629 | 7.833 | 7.464 | 5.629 | 7.833 | uV rms |
| input noise, 10 Hz to 1 MHz (.noise estimate) | 10 pF | extracted | 14.37 | 14.8 | 17.36 | 14.11 | 14.11 | 17.36 | uV rms |
| share of the bias rhigh XRS, 10 Hz to 1 MHz | 10 pF | schematic | 2.469 | 3.331 | 3.354 | 1.889 | 1.889 | 3.354 | uV rms |
| share of the rppd load, 10 Hz to 1 MHz | 10 pF | extracted | 0.03978 | 0.06899 | 0.05162 | 0.02149 | 0.02149 | 0.06899 | uV rms |
| supply current |  | extracted | 263.9 | 138.2 | 352.9 | 615 | 138.2 | 615 | uA |
| k = Rz gm6 | 10 pF | extracted | 6.05 | 6.4 | 5.338 | 5.196 | 5.196 | 6.4 |  |
| start-up after a 1 us supply ramp | 30 pF | extracted | 1.364 | 1.594 | 1.829 | 1.127 | 1.127 | 1.829 | us |
| start-up after a 1 ms supply ramp | 30 pF | extracted | 0 | 0 | 0 | 0 | 0 | 0 | us |
| wake-up to 0.1% of 1.2 V after 30 us of power-down | 10 pF | extracted | 1.853 | 2.582 | 2.629 | 1.696 | 1.696 | 2.629 | us |
| wake-up to 0.1% of 1.2 V after 30 us of power-down | 30 pF | extracted | 1.897 | 2.661 | 2.628 | 1.696 | 1.696 | 2.661 | us |
| wake-up to 0.1% of 1.2 V after a long power-down | 10 pF | extracted | 1.82 | 2.582 | 2.594 | 1.69 | 1.69 | 2.594 | us |
| wake-up to 0.1% of 1.2 V after a long power-down | 30 pF | extracted | 1.863 | 2.66 | 2.594 | 1.69 | 1.69 | 2.66 | us |
| wake-up after a supply ramp in power-down | 10 pF | extracted | 1.817 | 2.546 | 2.604 | 1.688 | 1.688 | 2.604 | us |
| wake-up after a supply ramp in power-down | 30 pF | extracted | 1.86 | 2.625 | 2.603 | 1.688 | 1.688 | 2.625 | us |
| wake-up after power-down during a falling step | 10 pF | extracted | 1.875 | 2.337 | 2.622 | 1.729 | 1.729 | 2.622 | us |
| wake-up after power-down during a falling step | 30 pF | extracted | 1.907 | 2.383 | 2.619 | 1.728 | 1.728 | 2.619 | us |
| wake-up after power-down during a rising step | 10 pF | extracted | 1.853 | 2.582 | 2.621 | 1.71 | 1.71 | 2.621 | us |
| wake-up after power-down during a rising step | 30 pF | extracted | 1.894 | 2.651 | 2.619 | 1.709 | 1.709 | 2.651 | us |
| wake-up after PD asserted again during a wake-up | 10 pF | extracted | 1.857 | 2.621 | 2.622 | 1.706 | 1.706 | 2.622 | us |
| wake-up after PD asserted again during a wake-up | 30 pF | extracted | 1.899 | 2.699 | 2.622 | 1.706 | 1.706 | 2.699 | us |
| supply current in power-down, 26 us to 30 us after entry | 10 pF | extracted | 0.03691 | 0.01306 | 5.829 | 9.805 | 0.01306 | 9.805 | nA |
| supply current in power-down, operating point | 10 pF | extracted | 0.01392 | 0.000163 | 5.904 | 10.17 | 0.000163 | 10.17 | nA |
| supply current in power-down, 8 us to 10 us after a supply ramp | 10 pF | extracted | 0.3258 | 0.2338 | 6.285 | 10.84 | 0.2338 | 10.84 | nA |
| forward bias of M8's junctions, power-down and wake-up | 10 pF | extracted | 41.72 | 36.88 | 52.3 | 43.83 | 36.88 | 52.3 | mV |
| forward bias of M8's junctions, power-down and wake-up | 30 pF | extracted | 56.8 | 47.37 | 63.12 | 60.31 | 47.37 | 63.12 | mV |
| forward bias of M8's junctions, wake-up after a long power-down | 10 pF | extracted | 42.1 | 36.89 | 52.3 | 43.92 | 36.89 | 52.3 | mV |
| forward bias of M8's junctions, wake-up after a long power-down | 30 pF | extracted | 57.15 | 47.28 | 63.58 | 60.24 | 47.28 | 63.58 | mV |
| forward bias of M8's junctions, mode changes | 10 pF | extracted | 184.2 | 218.8 | 178.1 | 188.2 | 178.1 | 218.8 | mV |
| forward bias of M8's junctions, mode changes | 30 pF | extracted | 197.8 | 233.3 | 189.4 | 164.3 | 164.3 | 233.3 | mV |
| forward bias of N1 to NZ, supply ramp with PD high | 10 pF | extracted | 184.2 | 218.8 | 178.1 | 131.5 | 131.5 | 218.8 | mV |
| forward bias of N1 to NZ, supply ramp with PD high | 30 pF | extracted | 197.8 | 233.3 | 189.4 | 140.7 | 140.7 | 233.3 | mV |
| forward bias of N1 to NZ, first wake-up and both steps | 10 pF | extracted | 138 | 209.8 | 166.9 | 188.2 | 138 | 209.8 | mV |
| forward bias of N1 to NZ, first wake-up and both steps | 30 pF | extracted | 118.2 | 203 | 143.5 | 164.3 | 118.2 | 203 | mV |
| forward bias of N1 to NZ, PD asserted again during a wake-up | 10 pF | extracted | 41.75 | 42.04 | 52.28 | 110.7 | 41.75 | 110.7 | mV |
| forward bias of N1 to NZ, PD asserted again during a wake-up | 30 pF | extracted | 97.37 | 47.49 | 62.98 | 156.4 | 47.49 | 156.4 | mV |
| lowest V(NZ), power-down and wake-up | 10 pF | extracted | -0.008312 | -0.006669 | -0.007197 | -0.009725 | -0.009725 | -0.006669 | V |
| lowest V(NZ), power-down and wake-up | 30 pF | extracted | -0.006163 | -0.004729 | -0.005213 | -0.007349 | -0.007349 | -0.004729 | V |
| peak of VOUT, entry into power-down | 10 pF | extracted | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | V |
| peak of VOUT, entry into power-down | 30 pF | extracted | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | V |
| peak of VOUT, wake-up | 10 pF | extracted | 1.201 | 1.2 | 1.203 | 1.204 | 1.2 | 1.204 | V |
| peak of VOUT, wake-up | 30 pF | extracted | 1.201 | 1.2 | 1.204 | 1.205 | 1.2 | 1.205 | V |
| peak of VOUT, mode changes | 10 pF | extracted | 1.201 | 1.2 | 1.203 | 1.204 | 1.2 | 1.204 | V |
| peak of VOUT, mode changes | 30 pF | extracted | 1.201 | 1.2 | 1.204 | 1.205 | 1.2 | 1.205 | V |
| PD level that first moves VOUT by 0.1 mV or IDD by 1% |  | extracted | 0.5827 | 0.6707 | 0.5549 | 0.47 | 0.47 | 0.6707 | V |
| PD level above which IDD stays under 100 nA |  | extracted | 2.759 | 2.311 | 2.55 | 3.279 | 2.311 | 3.279 | V |
| threshold of the PD inverter |  | extracted | 1.54 | 1.361 | 1.452 | 1.74 | 1.361 | 1.74 | V |
| PD input capacitance, buffer on |  | extracted | 91.98 | 90.95 | 92.65 | 93.58 | 90.95 | 93.58 | fF |
| largest current into VOUT held at 0 V to 1.3 V in power-down |  | extracted | 0.008038 | 8.475e-05 | 0.9253 | 2.405 | 8.475e-05 | 2.405 | nA |
| lowest V(NZ), held-output sweeps |  | extracted | 6.083e-16 | -5.974e-19 | 1.522e-10 | 9.97e-10 | -5.974e-19 | 9.97e-10 | V |
| forward bias of M8's junctions, held-output sweeps |  | extracted | 4.352e-05 | 3.682e-07 | 0.03497 | 0.0426 | 3.682e-07 | 0.0426 | mV |
| forward bias of M10's junctions, held-output sweeps |  | extracted | -4.329e-05 | -3.682e-07 | -0.03168 | -0.03899 | -0.03899 | -3.682e-07 | mV |
| forward bias of any probed junction, held-output sweeps |  | extracted | 4.352e-05 | 3.682e-07 | 0.03497 | 0.0426 | 3.682e-07 | 0.0426 | mV |
| VOUT above its settled level at entry, VIN 0.7 V | 10 pF | extracted | 0.1166 | 0.1365 | 0.1197 | 5.334 | 0.1166 | 5.334 | mV |
| VOUT above its settled level at entry, VIN 0.7 V | 30 pF | extracted | 0.0414 | 0.0485 | 0.0427 | 0.4498 | 0.0414 | 0.4498 | mV |
| VOUT above its settled level at entry, VIN 0.95 V | 10 pF | extracted | 0.1144 | 0.1348 | 0.1154 | 0.0993 | 0.0993 | 0.1348 | mV |
| VOUT above its settled level at entry, VIN 0.95 V | 30 pF | extracted | 0.0406 | 0.0479 | 0.0411 | 0.0356 | 0.0356 | 0.0479 | mV |
| VOUT above its settled level at entry, VIN 1.2 V | 10 pF | extracted | 0.113 | 0.134 | 0.113 | 0.096 | 0.096 | 0.134 | mV |
| VOUT above its settled level at entry, VIN 1.2 V | 30 pF | extracted | 0.04 | 0.048 | 0.04 | 0.034 | 0.034 | 0.048 | mV |
| VOUT above VIN on wake-up, VIN 0.7 V | 10 pF | extracted | 1.227 | 0.4769 | 5.128 | 4.628 | 0.4769 | 5.128 | mV |
| VOUT above VIN on wake-up, VIN 0.7 V | 30 pF | extracted | 1.688 | 0.6107 | 6.047 | 7.204 | 0.6107 | 7.204 | mV |
| VOUT above VIN on wake-up, VIN 0.95 V | 10 pF | extracted | 1.012 | 0.3548 | 4.093 | 4.035 | 0.3548 | 4.093 | mV |
| VOUT above VIN on wake-up, VIN 0.95 V | 30 pF | extracted | 1.303 | 0.4298 | 4.796 | 5.676 | 0.4298 | 5.676 | mV |
| VOUT above VIN on wake-up, VIN 1.2 V | 10 pF | extracted | 0.849 | 0.267 | 3.45 | 3.584 | 0.267 | 3.584 | mV |
| VOUT above VIN on wake-up, VIN 1.2 V | 30 pF | extracted | 1.028 | 0.312 | 3.93 | 4.929 | 0.312 | 4.929 | mV |
| wake-up to 0.1% of VIN, VIN 0.7 V | 10 pF | extracted | 1.875 | 2.337 | 2.63 | 1.715 | 1.715 | 2.63 | us |
| wake-up to 0.1% of VIN, VIN 0.7 V | 30 pF | extracted | 1.908 | 2.391 | 2.627 | 1.714 | 1.714 | 2.627 | us |
| wake-up to 0.1% of VIN, VIN 0.95 V | 10 pF | extracted | 1.791 | 2.461 | 2.626 | 1.699 | 1.699 | 2.626 | us |
| wake-up to 0.1% of VIN, VIN 0.95 V | 30 pF | extracted | 1.934 | 2.528 | 2.624 | 1.698 | 1.698 | 2.624 | us |
| forward bias of M10's junctions, power-down and wake-up | 10 pF | extracted | 48.17 | 44.73 | 52.75 | 54.06 | 44.73 | 54.06 | mV |
| forward bias of M10's junctions, power-down and wake-up | 30 pF | extracted | 48.13 | 44.02 | 52.59 | 54.03 | 44.02 | 54.03 | mV |
| VOUT held by the keeper in power-down | 10 pF | extracted | 1.091 | 1.099 | 1.102 | 1.082 | 1.082 | 1.102 | V |
| lowest VOUT after release, hand-off | 10 pF | extracted | 0.9106 | 0.9496 | 0.9065 | 0.8631 | 0.8631 | 0.9496 | V |
| lowest VOUT after release, hand-off | 30 pF | extracted | 0.9684 | 0.9975 | 0.9645 | 0.9359 | 0.9359 | 0.9975 | V |
| VOUT above VIN, hand-off | 10 pF | extracted | 1.23 | 0.455 | 5.654 | 4.367 | 0.455 | 5.654 | mV |
| VOUT above VIN, hand-off | 30 pF | extracted | 1.611 | 0.603 | 7.155 | 6.175 | 0.603 | 7.155 | mV |
| hand-off to 0.1% of 1.2 V | 10 pF | extracted | 1.863 | 2.293 | 2.618 | 1.687 | 1.687 | 2.618 | us |
| hand-off to 0.1% of 1.2 V | 30 pF | extracted | 1.892 | 2.265 | 2.615 | 1.687 | 1.687 | 2.615 | us |
| forward bias of M8's junctions, hand-off | 10 pF | extracted | 33.89 | 25.24 | 56.44 | 53.29 | 25.24 | 56.44 | mV |
| forward bias of M8's junctions, hand-off | 30 pF | extracted | 28.49 | 21.42 | 49.34 | 45.19 | 21.42 | 49.34 | mV |
| forward bias of M10's junctions, hand-off | 10 pF | extracted | 121.4 | 214.1 | 185.2 | 105.3 | 105.3 | 214.1 | mV |
| forward bias of M10's junctions, hand-off | 30 pF | extracted | 121.4 | 215.7 | 186.7 | 106.2 | 106.2 | 215.7 | mV |
| settling to 0.1%, 0.7 V to 1.2 V | 10 pF | model | 277.3 | 473.8 | 284.1 | 145.8 | 145.8 | 473.8 | ns |
| settling to 0.1%, 0.7 V to 1.2 V | 30 pF | model | 243.3 | 450.1 | 215 | 163.8 | 163.8 | 450.1 | ns |
| model against transistors, settling | 10 pF | model | 3.692 | 2.707 | 4.227 | 6.533 | 2.707 | 6.533 | % |
| model against transistors, settling | 30 pF | model | 8.314 | 5.043 | 13.99 | 5.277 | 5.043 | 13.99 | % |
| unity-gain frequency | 10 pF | model | 14.49 | 11.39 | 11.67 | 18.49 | 11.39 | 18.49 | MHz |
| unity-gain frequency | 30 pF | model | 6.501 | 4.779 | 5.639 | 9.119 | 4.779 | 9.119 | MHz |
| phase margin, loop gain | 10 pF | model | 87.38 | 89.03 | 91.49 | 81.93 | 81.93 | 91.49 | deg |
| phase margin, loop gain | 30 pF | model | 72.83 | 78.05 | 72.24 | 63.92 | 63.92 | 78.05 | deg |

## Model parameters

Fitted by the model bench from block simulations of the extracted macro at each corner.

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm1_us | 233.5 | 168 | 228 | 354.6 |
| go1_ns | 553.1 | 352.3 | 557 | 999.7 |
| c1_ff | 215.6 | 210.6 | 215.1 | 224.6 |
| fpair_mhz | 142.1 | 116.3 | 136.9 | 174.2 |
| itail_ua | 24.79 | 12.98 | 33.13 | 57.74 |
| vsat4_mv | 442.6 | 304 | 642.4 | 801.6 |
| rz_kohm | 7.963 | 11.58 | 7.484 | 5.094 |
| i8sat_ua | 7.791 | 3.805 | 10.95 | 19.38 |
| cc_pf | 4.55 | 5.003 | 5.006 | 4.098 |
| zero_mhz | 5.263 | 3.255 | 5.228 | 9.441 |
| gm6_ms | 0.7598 | 0.5525 | 0.7133 | 1.02 |
| go2_us | 5.95 | 4.003 | 7.076 | 12.82 |
| cout_ff | 1152 | 1099 | 1172 | 1251 |
| isource_ua | 174.1 | 91.21 | 233 | 405.9 |
| isink_ua | 2260 | 2703 | 1174 | 1525 |
