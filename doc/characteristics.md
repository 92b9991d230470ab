# ibazero characteristics over the corners

This file is written by `make corners` (ibazero/corners.py), which ran:

    signoff sim signoff/ibazero.toml loopgain smallstep settle psrr noise model wakeup longpd modes --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/loaded --at cload=10p,30p
    signoff sim signoff/ibazero.toml startup --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/startup --at tramp=1u,1m
    signoff sim signoff/ibazero.toml supply pdlevels --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/supply
    signoff sim bench/records.toml pdhold --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/held
    signoff sim bench/records.toml noiseshare --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/share --schematic --at cload=10p

Every transistor figure comes from the whole drawn macro, extracted flat with its wiring capacitance, except the rows marked schematic. Model figures come from the Verilog-A model with its parameters fitted at the same corner. No mismatch is applied. Run folders are under build/corners/.

| figure | load | source | tt | ss_cold | ss_hot | ff_hot | min | max | unit |
|---|---|---|---|---|---|---|---|---|---|
| open-loop DC gain | 10 pF | extracted | 86.14 | 86.11 | 85.31 | 83.72 | 83.72 | 86.14 | dB |
| unity-gain frequency | 10 pF | extracted | 14.69 | 11.41 | 11.91 | 18.87 | 11.41 | 18.87 | MHz |
| unity-gain frequency | 30 pF | extracted | 6.559 | 4.793 | 5.697 | 9.225 | 4.793 | 9.225 | MHz |
| phase margin, loop gain | 10 pF | extracted | 91.27 | 92.73 | 95.22 | 86.25 | 86.25 | 95.22 | deg |
| phase margin, loop gain | 30 pF | extracted | 73.96 | 78.83 | 73.45 | 65.31 | 65.31 | 78.83 | deg |
| phase margin, 10 mV step | 10 pF | extracted | 66.31 | 64.33 | 72.52 | 69.73 | 64.33 | 72.52 | deg |
| phase margin, 10 mV step | 30 pF | extracted | 73.69 | 76.35 | 72.05 | 66.87 | 66.87 | 76.35 | deg |
| settling to 0.1%, 0.7 V to 1.2 V | 10 pF | extracted | 287.3 | 486 | 295.9 | 155.7 | 155.7 | 486 | ns |
| settling to 0.1%, 0.7 V to 1.2 V | 30 pF | extracted | 264.8 | 473 | 249.6 | 173.1 | 173.1 | 473 | ns |
| settling to 0.1%, 1.2 V to 0.7 V | 10 pF | extracted | 252 | 431.1 | 251.2 | 117.3 | 117.3 | 431.1 | ns |
| settling to 0.1%, 1.2 V to 0.7 V | 30 pF | extracted | 269.6 | 452.3 | 269.1 | 198.7 | 198.7 | 452.3 | ns |
| slew rate, rising | 10 pF | extracted | 6.257 | 2.684 | 7.064 | 28.75 | 2.684 | 28.75 | V/us |
| slew rate, rising | 30 pF | extracted | 4.779 | 2.336 | 6.534 | 11.74 | 2.336 | 11.74 | V/us |
| slew rate, falling | 10 pF | extracted | 5.445 | 2.614 | 6.294 | 12.4 | 2.614 | 12.4 | V/us |
| slew rate, falling | 30 pF | extracted | 4.531 | 2.338 | 5.053 | 9.427 | 2.338 | 9.427 | V/us |
| overshoot, 0.5 V rising step | 10 pF | extracted | 0.04618 | 0.0399 | 0.0528 | 0.05174 | 0.0399 | 0.0528 | mV |
| overshoot, 0.5 V rising step | 30 pF | extracted | 0.1068 | 0.06772 | 0.2044 | 0.8457 | 0.06772 | 0.8457 | mV |
| overshoot, 0.5 V falling step | 10 pF | extracted | 0.05497 | 0.05012 | 0.06566 | 0.06696 | 0.05012 | 0.06696 | mV |
| overshoot, 0.5 V falling step | 30 pF | extracted | 25.73 | 13.71 | 33.24 | 57.37 | 13.71 | 57.37 | mV |
| forward bias of M8's junctions | 10 pF | extracted | 137.9 | 108.4 | 166.8 | 188.2 | 108.4 | 188.2 | mV |
| forward bias of M8's junctions | 30 pF | extracted | 117.6 | 98.59 | 143.2 | 164 | 98.59 | 164 | mV |
| PSRR+ at 100 kHz | 10 pF | extracted | 75.6 | 73.71 | 74.66 | 76.29 | 73.71 | 76.29 | dB |
| PSRR+ at 100 kHz | 30 pF | extracted | 75.6 | 73.7 | 74.66 | 76.29 | 73.7 | 76.29 | dB |
| input noise at 1 kHz (.noise estimate) | 10 pF | extracted | 70.61 | 63.35 | 86.9 | 80.14 | 63.35 | 86.9 | nV/rtHz |
| input noise, 0.1 Hz to 10 Hz (.noise estimate) | 10 pF | extracted | 6.356 | 5.629 | 7.833 | 7.464 | 5.629 | 7.833 | uV rms |
| input noise, 10 Hz to 1 MHz (.noise estimate) | 10 pF | extracted | 14.42 | 14.88 | 17.43 | 14.13 | 14.13 | 17.43 | uV rms |
| share of the bias rhigh XRS, 10 Hz to 1 MHz | 10 pF | schematic | 2.591 | 3.512 | 3.523 | 1.971 | 1.971 | 3.523 | uV rms |
| share of the rppd load, 10 Hz to 1 MHz | 10 pF | extracted | 0.0397 | 0.06886 | 0.05152 | 0.02144 | 0.02144 | 0.06886 | uV rms |
| supply current |  | extracted | 263.9 | 138.2 | 352.9 | 615 | 138.2 | 615 | uA |
| k = Rz gm6 | 10 pF | extracted | 6.051 | 6.401 | 5.341 | 5.2 | 5.2 | 6.401 |  |
| start-up after a 1 us supply ramp | 30 pF | extracted | 1.261 | 1.49 | 1.699 | 1.043 | 1.043 | 1.699 | us |
| start-up after a 1 ms supply ramp | 30 pF | extracted | 0 | 0 | 0 | 0 | 0 | 0 | us |
| wake-up to 0.1% of 1.2 V after 30 us of power-down | 10 pF | extracted | 1.705 | 1.975 | 2.42 | 1.565 | 1.565 | 2.42 | us |
| wake-up to 0.1% of 1.2 V after 30 us of power-down | 30 pF | extracted | 1.706 | 1.977 | 2.417 | 1.563 | 1.563 | 2.417 | us |
| wake-up to 0.1% of 1.2 V after a long power-down | 10 pF | extracted | 1.679 | 1.978 | 2.39 | 1.56 | 1.56 | 2.39 | us |
| wake-up to 0.1% of 1.2 V after a long power-down | 30 pF | extracted | 1.68 | 1.98 | 2.387 | 1.558 | 1.558 | 2.387 | us |
| wake-up after a supply ramp in power-down | 10 pF | extracted | 1.68 | 1.955 | 2.401 | 1.558 | 1.558 | 2.401 | us |
| wake-up after a supply ramp in power-down | 30 pF | extracted | 1.681 | 1.957 | 2.398 | 1.557 | 1.557 | 2.398 | us |
| wake-up after power-down during a falling step | 10 pF | extracted | 1.697 | 1.943 | 2.414 | 1.597 | 1.597 | 2.414 | us |
| wake-up after power-down during a falling step | 30 pF | extracted | 1.694 | 1.94 | 2.41 | 1.595 | 1.595 | 2.41 | us |
| wake-up after power-down during a rising step | 10 pF | extracted | 1.705 | 1.975 | 2.411 | 1.577 | 1.577 | 2.411 | us |
| wake-up after power-down during a rising step | 30 pF | extracted | 1.705 | 1.977 | 2.407 | 1.576 | 1.576 | 2.407 | us |
| wake-up after PD asserted again during a wake-up | 10 pF | extracted | 1.708 | 1.999 | 2.414 | 1.575 | 1.575 | 2.414 | us |
| wake-up after PD asserted again during a wake-up | 30 pF | extracted | 1.708 | 2.001 | 2.411 | 1.573 | 1.573 | 2.411 | us |
| supply current in power-down, 26 us to 30 us after entry | 10 pF | extracted | 0.1227 | 0.09725 | 5.145 | 8.759 | 0.09725 | 8.759 | nA |
| supply current in power-down, operating point | 10 pF | extracted | 0.01195 | 0.0001456 | 5.22 | 9.127 | 0.0001456 | 9.127 | nA |
| supply current in power-down, 8 us to 10 us after a supply ramp | 10 pF | extracted | 0.5444 | 0.4322 | 5.614 | 9.776 | 0.4322 | 9.776 | nA |
| forward bias of M8's junctions, power-down and wake-up | 10 pF | extracted | 12.31 | 5.668 | 24.99 | 28.88 | 5.668 | 28.88 | mV |
| forward bias of M8's junctions, power-down and wake-up | 30 pF | extracted | 7.488 | 5.617 | 16.94 | 21.55 | 5.617 | 21.55 | mV |
| forward bias of M8's junctions, wake-up after a long power-down | 10 pF | extracted | 12.31 | 5.685 | 24.96 | 28.86 | 5.685 | 28.86 | mV |
| forward bias of M8's junctions, wake-up after a long power-down | 30 pF | extracted | 13.58 | 31.37 | 16.9 | 21.56 | 13.58 | 31.37 | mV |
| forward bias of M8's junctions, mode changes | 10 pF | extracted | 161.8 | 200.6 | 167 | 188.4 | 161.8 | 200.6 | mV |
| forward bias of M8's junctions, mode changes | 30 pF | extracted | 173.7 | 213.8 | 169.4 | 164 | 164 | 213.8 | mV |
| forward bias of N1 to NZ, supply ramp with PD high | 10 pF | extracted | 161.8 | 200.6 | 158.3 | 110.1 | 110.1 | 200.6 | mV |
| forward bias of N1 to NZ, supply ramp with PD high | 30 pF | extracted | 173.7 | 213.8 | 169.4 | 119.2 | 119.2 | 213.8 | mV |
| forward bias of N1 to NZ, first wake-up and both steps | 10 pF | extracted | 138.1 | 108.6 | 167 | 188.4 | 108.6 | 188.4 | mV |
| forward bias of N1 to NZ, first wake-up and both steps | 30 pF | extracted | 137.3 | 149.6 | 143 | 164 | 137.3 | 164 | mV |
| forward bias of N1 to NZ, PD asserted again during a wake-up | 10 pF | extracted | 12.31 | 5.66 | 24.99 | 28.88 | 5.66 | 28.88 | mV |
| forward bias of N1 to NZ, PD asserted again during a wake-up | 30 pF | extracted | 7.573 | 2.625 | 16.97 | 21.78 | 2.625 | 21.78 | mV |
| lowest V(NZ), power-down and wake-up | 10 pF | extracted | -0.005098 | -0.004431 | -0.004205 | -0.005501 | -0.005501 | -0.004205 | V |
| lowest V(NZ), power-down and wake-up | 30 pF | extracted | -0.003111 | -0.002584 | -0.002569 | -0.00349 | -0.00349 | -0.002569 | V |
| peak of VOUT, entry into power-down | 10 pF | extracted | 1.237 | 1.221 | 1.243 | 1.256 | 1.221 | 1.256 | V |
| peak of VOUT, entry into power-down | 30 pF | extracted | 1.213 | 1.207 | 1.217 | 1.224 | 1.207 | 1.224 | V |
| peak of VOUT, wake-up | 10 pF | extracted | 1.207 | 1.203 | 1.215 | 1.216 | 1.203 | 1.216 | V |
| peak of VOUT, wake-up | 30 pF | extracted | 1.204 | 1.201 | 1.21 | 1.212 | 1.201 | 1.212 | V |
| peak of VOUT, mode changes | 10 pF | extracted | 1.237 | 1.221 | 1.243 | 1.256 | 1.221 | 1.256 | V |
| peak of VOUT, mode changes | 30 pF | extracted | 1.213 | 1.207 | 1.217 | 1.226 | 1.207 | 1.226 | V |
| PD level that first moves VOUT by 0.1 mV or IDD by 1% |  | extracted | 0.5572 | 0.6677 | 0.4965 | 0.4002 | 0.4002 | 0.6677 | V |
| PD level above which IDD stays under 100 nA |  | extracted | 2.759 | 2.311 | 2.55 | 3.278 | 2.311 | 3.278 | V |
| threshold of the PD inverter |  | extracted | 1.54 | 1.361 | 1.452 | 1.74 | 1.361 | 1.74 | V |
| PD input capacitance, buffer on |  | extracted | 63.47 | 62.94 | 63.64 | 64.26 | 62.94 | 64.26 | fF |
| VOUT held at 0.6 V in power-down, current drawn |  | extracted | 0.9863 | 0.01703 | 2.64 | 9.064 | 0.01703 | 9.064 | uA |
| VOUT held at 1.2 V in power-down, current drawn |  | extracted | 78.27 | 59.25 | 56.72 | 102.4 | 56.72 | 102.4 | uA |
| settling to 0.1%, 0.7 V to 1.2 V | 10 pF | model | 277.3 | 473.7 | 284.1 | 145.9 | 145.9 | 473.7 | ns |
| settling to 0.1%, 0.7 V to 1.2 V | 30 pF | model | 242.8 | 449.5 | 214.9 | 163.5 | 163.5 | 449.5 | ns |
| model against transistors, settling | 10 pF | model | 3.487 | 2.529 | 3.985 | 6.306 | 2.529 | 6.306 | % |
| model against transistors, settling | 30 pF | model | 8.304 | 4.964 | 13.91 | 5.531 | 4.964 | 13.91 | % |
| unity-gain frequency | 10 pF | model | 14.47 | 11.38 | 11.66 | 18.49 | 11.38 | 18.49 | MHz |
| unity-gain frequency | 30 pF | model | 6.504 | 4.78 | 5.643 | 9.128 | 4.78 | 9.128 | MHz |
| phase margin, loop gain | 10 pF | model | 87.65 | 89.35 | 91.69 | 82.15 | 82.15 | 91.69 | deg |
| phase margin, loop gain | 30 pF | model | 72.95 | 78.18 | 72.35 | 64.05 | 64.05 | 78.18 | deg |

## Model parameters

Fitted by the model bench from block simulations of the extracted macro at each corner.

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gm1_us | 233.5 | 168 | 228 | 354.6 |
| go1_ns | 553.1 | 352.3 | 557 | 999.7 |
| c1_ff | 209.3 | 204.3 | 208.9 | 218.3 |
| fpair_mhz | 142.4 | 116.6 | 137.2 | 174.5 |
| itail_ua | 24.79 | 12.98 | 33.13 | 57.74 |
| vsat4_mv | 442.6 | 304 | 642.4 | 801.6 |
| rz_kohm | 7.965 | 11.58 | 7.487 | 5.098 |
| i8sat_ua | 7.789 | 3.804 | 10.94 | 19.36 |
| cc_pf | 4.55 | 5.003 | 5.006 | 4.098 |
| zero_mhz | 5.261 | 3.255 | 5.225 | 9.433 |
| gm6_ms | 0.7598 | 0.5525 | 0.7133 | 1.02 |
| go2_us | 5.94 | 3.992 | 7.066 | 12.81 |
| cout_ff | 1160 | 1109 | 1180 | 1257 |
| isource_ua | 174.1 | 91.21 | 233 | 405.9 |
| isink_ua | 2260 | 2703 | 1174 | 1525 |
