# ibazero characteristics over the corners

This file is written by `make corners` (ibazero/corners.py), which ran:

    signoff sim signoff/ibazero.toml loopgain smallstep settle psrr noise model wakeup longpd modes handoff --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/loaded --at cload=10p,30p
    signoff sim signoff/ibazero.toml wakeup --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/levels --at cload=10p,30p --at vin=0.7,0.95
    signoff sim signoff/ibazero.toml startup --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/startup --at tramp=1u,1m
    signoff sim signoff/ibazero.toml supply pdlevels offset --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/supply
    signoff sim signoff/ibazero.toml pdhold --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/held
    signoff sim bench/records.toml noiseshare --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/share --schematic --at cload=10p
    signoff sim signoff/ibazero.toml loopgain smallstep settle_lp psrr wakeup --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/lp_loaded --at cload=10p,30p --at lp=1
    signoff sim signoff/ibazero.toml startup --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/lp_startup --at tramp=1u --at lp=1
    signoff sim signoff/ibazero.toml supply offset --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/lp_supply --at lp=1
    signoff sim signoff/ibazero.toml lpchange --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/lpchange --at cload=10p,30p

Every transistor figure comes from the whole drawn macro, extracted flat with its wiring capacitance, except the rows marked schematic. Model figures come from the Verilog-A model with its parameters fitted at the same corner. No mismatch is applied. Run folders are under build/corners/.

The LP columns hold the same figure with LP high: its value at tt and the least and greatest over the corners. In LP the large steps come from bench settle_lp, which holds each input level for 6 us, the wake-up wakes into LP, and the start-up follows a 1 us supply ramp. The rows of the LP changes come from bench lpchange, where LP rises at 5 us and falls at 25 us with VIN at 1.2 V.

| figure | load | source | tt | ss_cold | ss_hot | ff_hot | min | max | LP tt | LP min | LP max | unit |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| open-loop DC gain | 10 pF | extracted | 86.12 | 86.09 | 85.3 | 83.75 | 83.75 | 86.12 | 80.61 | 78.82 | 81.6 | dB |
| unity-gain frequency | 10 pF | extracted | 14.63 | 11.38 | 11.82 | 18.7 | 11.38 | 18.7 | 5.653 | 4.314 | 8.297 | MHz |
| unity-gain frequency | 30 pF | extracted | 6.523 | 4.777 | 5.652 | 9.134 | 4.777 | 9.134 | 2.617 | 1.807 | 4.093 | MHz |
| phase margin, loop gain | 10 pF | extracted | 90.99 | 92.38 | 95.04 | 86.07 | 86.07 | 95.04 | 98.41 | 93.2 | 103 | deg |
| phase margin, loop gain | 30 pF | extracted | 73.83 | 78.69 | 73.36 | 65.22 | 65.22 | 78.69 | 77.04 | 70.2 | 81.43 | deg |
| phase margin, 10 mV step | 10 pF | extracted | 65.66 | 63.69 | 71.49 | 68.97 | 63.69 | 71.49 | 69.62 | 65.68 | 76.35 | deg |
| phase margin, 10 mV step | 30 pF | extracted | 73.69 | 76.35 | 72.06 | 66.87 | 66.87 | 76.35 | 74.61 | 69.82 | 76.35 | deg |
| settling to 0.1%, 0.7 V to 1.2 V | 10 pF | extracted | 289.7 | 488.9 | 299.3 | 157.7 | 157.7 | 488.9 | 761.5 | 387.2 | 1377 | ns |
| settling to 0.1%, 0.7 V to 1.2 V | 30 pF | extracted | 267.1 | 476 | 252.4 | 174.4 | 174.4 | 476 | 760.4 | 345.7 | 1526 | ns |
| settling to 0.1%, 1.2 V to 0.7 V | 10 pF | extracted | 254.4 | 434.1 | 254.5 | 119.2 | 119.2 | 434.1 | 639.6 | 315.6 | 1112 | ns |
| settling to 0.1%, 1.2 V to 0.7 V | 30 pF | extracted | 270.7 | 452.8 | 270.9 | 200.8 | 200.8 | 452.8 | 690.8 | 424.6 | 1207 | ns |
| slew rate, rising | 10 pF | extracted | 6.25 | 2.678 | 7.013 | 28.35 | 2.678 | 28.35 | 1.628 | 0.7553 | 4.461 | V/us |
| slew rate, rising | 30 pF | extracted | 4.745 | 2.327 | 6.461 | 11.56 | 2.327 | 11.56 | 1.24 | 0.5406 | 3.232 | V/us |
| slew rate, falling | 10 pF | extracted | 5.405 | 2.601 | 6.227 | 12.23 | 2.601 | 12.23 | 1.598 | 0.7611 | 3.939 | V/us |
| slew rate, falling | 30 pF | extracted | 4.498 | 2.327 | 5.001 | 9.311 | 2.327 | 9.311 | 1.479 | 0.7406 | 3.348 | V/us |
| overshoot, 0.5 V rising step | 10 pF | extracted | 0.04276 | 0.03852 | 0.04881 | 0.04615 | 0.03852 | 0.04881 | 0.04646 | 0.03583 | 0.04998 | mV |
| overshoot, 0.5 V rising step | 30 pF | extracted | 0.09667 | 0.06276 | 0.19 | 0.8272 | 0.06276 | 0.8272 | 0.1012 | 0.06004 | 0.3444 | mV |
| overshoot, 0.5 V falling step | 10 pF | extracted | 0.05005 | 0.04726 | 0.0595 | 0.05846 | 0.04726 | 0.0595 | 0.06079 | 0.06041 | 0.06133 | mV |
| overshoot, 0.5 V falling step | 30 pF | extracted | 25.8 | 13.76 | 33.22 | 57.29 | 13.76 | 57.29 | 16.38 | 10.31 | 34.85 | mV |
| forward bias of M8's junctions | 10 pF | extracted | 137.5 | 108.2 | 166.1 | 187.1 | 108.2 | 187.1 | 97.31 | 92.03 | 122.3 | mV |
| forward bias of M8's junctions | 30 pF | extracted | 117.8 | 99.11 | 142.9 | 163.3 | 99.11 | 163.3 | 94.11 | 89.72 | 113.7 | mV |
| PSRR+ at 100 kHz | 10 pF | extracted | 75.94 | 74.03 | 74.71 | 76.33 | 74.03 | 76.33 | 68.72 | 62.14 | 73.84 | dB |
| PSRR+ at 100 kHz | 30 pF | extracted | 75.94 | 74.03 | 74.71 | 76.33 | 74.03 | 76.33 | 68.71 | 62.12 | 73.84 | dB |
| input noise at 1 kHz (.noise estimate) | 10 pF | extracted | 70.64 | 63.37 | 86.95 | 80.13 | 63.37 | 86.95 |  |  |  | nV/rtHz |
| input noise, 0.1 Hz to 10 Hz (.noise estimate) | 10 pF | extracted | 6.355 | 5.63 | 7.832 | 7.457 | 5.63 | 7.832 |  |  |  | uV rms |
| input noise, 10 Hz to 1 MHz (.noise estimate) | 10 pF | extracted | 14.4 | 14.81 | 17.41 | 14.16 | 14.16 | 17.41 |  |  |  | uV rms |
| share of the bias rhigh XRS, 10 Hz to 1 MHz | 10 pF | schematic | 2.456 | 3.312 | 3.336 | 1.879 | 1.879 | 3.336 |  |  |  | uV rms |
| share of the rppd load, 10 Hz to 1 MHz | 10 pF | extracted | 0.04018 | 0.06942 | 0.05238 | 0.02189 | 0.02189 | 0.06942 |  |  |  | uV rms |
| supply current |  | extracted | 262 | 137.6 | 348.9 | 605.8 | 137.6 | 605.8 | 80.82 | 42.91 | 183.7 | uA |
| input offset, no mismatch |  | extracted | 0.00581 | -0.01391 | 0.0314 | 0.04708 | -0.01391 | 0.04708 | -0.03436 | -0.06721 | 0.005658 | mV |
| start-up after a 1 us supply ramp | 30 pF | extracted | 1.473 | 1.681 | 2.201 | 1.384 | 1.384 | 2.201 | 2.151 | 1.56 | 3.381 | us |
| start-up after a 1 ms supply ramp | 30 pF | extracted | 0 | 0 | 0 | 0 | 0 | 0 |  |  |  | us |
| wake-up to 0.1% of 1.2 V after 30 us of power-down | 10 pF | extracted | 1.903 | 2.651 | 2.695 | 1.732 | 1.732 | 2.695 | 3.775 | 2.443 | 5.473 | us |
| wake-up to 0.1% of 1.2 V after 30 us of power-down | 30 pF | extracted | 1.946 | 2.728 | 2.694 | 1.732 | 1.732 | 2.728 | 3.959 | 2.628 | 5.949 | us |
| wake-up to 0.1% of 1.2 V after a long power-down | 10 pF | extracted | 1.868 | 2.651 | 2.659 | 1.726 | 1.726 | 2.659 |  |  |  | us |
| wake-up to 0.1% of 1.2 V after a long power-down | 30 pF | extracted | 1.911 | 2.727 | 2.658 | 1.726 | 1.726 | 2.727 |  |  |  | us |
| wake-up after a supply ramp in power-down | 10 pF | extracted | 1.865 | 2.612 | 2.669 | 1.724 | 1.724 | 2.669 |  |  |  | us |
| wake-up after a supply ramp in power-down | 30 pF | extracted | 1.908 | 2.689 | 2.669 | 1.724 | 1.724 | 2.689 |  |  |  | us |
| wake-up after power-down during a falling step | 10 pF | extracted | 1.774 | 2.406 | 2.686 | 1.765 | 1.765 | 2.686 |  |  |  | us |
| wake-up after power-down during a falling step | 30 pF | extracted | 1.951 | 2.45 | 2.684 | 1.764 | 1.764 | 2.684 |  |  |  | us |
| wake-up after power-down during a rising step | 10 pF | extracted | 1.903 | 2.651 | 2.686 | 1.746 | 1.746 | 2.686 |  |  |  | us |
| wake-up after power-down during a rising step | 30 pF | extracted | 1.943 | 2.719 | 2.684 | 1.746 | 1.746 | 2.719 |  |  |  | us |
| wake-up after PD asserted again during a wake-up | 10 pF | extracted | 1.907 | 2.695 | 2.687 | 1.743 | 1.743 | 2.695 |  |  |  | us |
| wake-up after PD asserted again during a wake-up | 30 pF | extracted | 1.949 | 2.772 | 2.686 | 1.743 | 1.743 | 2.772 |  |  |  | us |
| supply current in power-down, 26 us to 30 us after entry | 10 pF | extracted | 0.04277 | 0.01447 | 5.862 | 9.887 | 0.01447 | 9.887 | 0.03736 | 0.01349 | 9.912 | nA |
| supply current in power-down, operating point | 10 pF | extracted | 0.01411 | 0.0001835 | 5.915 | 10.24 | 0.0001835 | 10.24 |  |  |  | nA |
| supply current in power-down, 8 us to 10 us after a supply ramp | 10 pF | extracted | 0.3745 | 0.2759 | 6.364 | 10.96 | 0.2759 | 10.96 |  |  |  | nA |
| forward bias of M8's junctions, power-down and wake-up | 10 pF | extracted | 41.12 | 36.55 | 51.89 | 43.29 | 36.55 | 51.89 | 27.67 | 21.51 | 31.05 | mV |
| forward bias of M8's junctions, power-down and wake-up | 30 pF | extracted | 57.09 | 46.72 | 63.5 | 61.26 | 46.72 | 63.5 | 36.93 | 26.95 | 41.74 | mV |
| forward bias of M8's junctions, wake-up after a long power-down | 10 pF | extracted | 41.96 | 36.54 | 51.86 | 43.74 | 36.54 | 51.86 |  |  |  | mV |
| forward bias of M8's junctions, wake-up after a long power-down | 30 pF | extracted | 57.34 | 46.74 | 63.98 | 61.42 | 46.74 | 63.98 |  |  |  | mV |
| forward bias of M8's junctions, mode changes | 10 pF | extracted | 183.7 | 218.2 | 177.7 | 187.2 | 177.7 | 218.2 |  |  |  | mV |
| forward bias of M8's junctions, mode changes | 30 pF | extracted | 197.2 | 232.7 | 189 | 163.4 | 163.4 | 232.7 |  |  |  | mV |
| forward bias of N1 to NZ, supply ramp with PD high | 10 pF | extracted | 183.7 | 218.2 | 177.7 | 131.2 | 131.2 | 218.2 |  |  |  | mV |
| forward bias of N1 to NZ, supply ramp with PD high | 30 pF | extracted | 197.2 | 232.7 | 189 | 140.4 | 140.4 | 232.7 |  |  |  | mV |
| forward bias of N1 to NZ, first wake-up and both steps | 10 pF | extracted | 137.7 | 212 | 166.3 | 187.2 | 137.7 | 212 |  |  |  | mV |
| forward bias of N1 to NZ, first wake-up and both steps | 30 pF | extracted | 118.4 | 203 | 142.8 | 163.4 | 118.4 | 203 |  |  |  | mV |
| forward bias of N1 to NZ, PD asserted again during a wake-up | 10 pF | extracted | 41.08 | 37.99 | 51.9 | 103.2 | 37.99 | 103.2 |  |  |  | mV |
| forward bias of N1 to NZ, PD asserted again during a wake-up | 30 pF | extracted | 121.1 | 46.9 | 63.31 | 151.9 | 46.9 | 151.9 |  |  |  | mV |
| lowest V(NZ), power-down and wake-up | 10 pF | extracted | -0.008041 | -0.006378 | -0.006982 | -0.00952 | -0.00952 | -0.006378 | -0.007689 | -0.009444 | -0.006071 | V |
| lowest V(NZ), power-down and wake-up | 30 pF | extracted | -0.005978 | -0.004525 | -0.005006 | -0.00714 | -0.00714 | -0.004525 | -0.005745 | -0.007058 | -0.004339 | V |
| peak of VOUT, entry into power-down | 10 pF | extracted | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | V |
| peak of VOUT, entry into power-down | 30 pF | extracted | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | 1.2 | V |
| peak of VOUT, wake-up | 10 pF | extracted | 1.201 | 1.2 | 1.203 | 1.203 | 1.2 | 1.203 | 1.2 | 1.2 | 1.201 | V |
| peak of VOUT, wake-up | 30 pF | extracted | 1.201 | 1.2 | 1.204 | 1.205 | 1.2 | 1.205 | 1.2 | 1.2 | 1.201 | V |
| peak of VOUT, mode changes | 10 pF | extracted | 1.201 | 1.2 | 1.203 | 1.203 | 1.2 | 1.203 |  |  |  | V |
| peak of VOUT, mode changes | 30 pF | extracted | 1.201 | 1.2 | 1.204 | 1.205 | 1.2 | 1.205 |  |  |  | V |
| PD level that first moves VOUT by 0.1 mV or IDD by 1% |  | extracted | 0.5825 | 0.6706 | 0.5544 | 0.4693 | 0.4693 | 0.6706 |  |  |  | V |
| PD level above which IDD stays under 100 nA |  | extracted | 2.76 | 2.312 | 2.55 | 3.279 | 2.312 | 3.279 |  |  |  | V |
| threshold of the PD inverter |  | extracted | 1.54 | 1.361 | 1.452 | 1.74 | 1.361 | 1.74 |  |  |  | V |
| PD input capacitance, buffer on |  | extracted | 92.47 | 91.44 | 93.14 | 94.08 | 91.44 | 94.08 |  |  |  | fF |
| largest current into VOUT held at 0 V to 1.3 V in power-down |  | extracted | 0.008038 | 8.475e-05 | 0.9253 | 2.405 | 8.475e-05 | 2.405 |  |  |  | nA |
| lowest V(NZ), held-output sweeps |  | extracted | 6.085e-16 | 3.046e-19 | 1.522e-10 | 9.97e-10 | 3.046e-19 | 9.97e-10 |  |  |  | V |
| forward bias of M8's junctions, held-output sweeps |  | extracted | 4.352e-05 | 3.682e-07 | 0.03497 | 0.0426 | 3.682e-07 | 0.0426 |  |  |  | mV |
| forward bias of M10's junctions, held-output sweeps |  | extracted | -4.329e-05 | -3.682e-07 | -0.03168 | -0.03899 | -0.03899 | -3.682e-07 |  |  |  | mV |
| forward bias of any probed junction, held-output sweeps |  | extracted | 4.352e-05 | 3.682e-07 | 0.03497 | 0.0426 | 3.682e-07 | 0.0426 |  |  |  | mV |
| VOUT above its settled level at entry, VIN 0.7 V | 10 pF | extracted | 0.1085 | 0.1266 | 0.1116 | 7.806 | 0.1085 | 7.806 |  |  |  | mV |
| VOUT above its settled level at entry, VIN 0.7 V | 30 pF | extracted | 0.0385 | 0.0449 | 0.0398 | 1.341 | 0.0385 | 1.341 |  |  |  | mV |
| VOUT above its settled level at entry, VIN 0.95 V | 10 pF | extracted | 0.1064 | 0.1252 | 0.1073 | 1.101 | 0.1064 | 1.101 |  |  |  | mV |
| VOUT above its settled level at entry, VIN 0.95 V | 30 pF | extracted | 0.0378 | 0.0443 | 0.0382 | 0.0332 | 0.0332 | 0.0443 |  |  |  | mV |
| VOUT above its settled level at entry, VIN 1.2 V | 10 pF | extracted | 0.105 | 0.124 | 0.106 | 0.09 | 0.09 | 0.124 | 0.183 | 0.141 | 0.228 | mV |
| VOUT above its settled level at entry, VIN 1.2 V | 30 pF | extracted | 0.037 | 0.044 | 0.038 | 0.032 | 0.032 | 0.044 | 0.063 | 0.049 | 0.079 | mV |
| VOUT above VIN on wake-up, VIN 0.7 V | 10 pF | extracted | 1.198 | 0.4663 | 4.928 | 4.476 | 0.4663 | 4.928 |  |  |  | mV |
| VOUT above VIN on wake-up, VIN 0.7 V | 30 pF | extracted | 1.653 | 0.6004 | 5.841 | 6.988 | 0.6004 | 6.988 |  |  |  | mV |
| VOUT above VIN on wake-up, VIN 0.95 V | 10 pF | extracted | 0.9895 | 0.3485 | 3.957 | 3.904 | 0.3485 | 3.957 |  |  |  | mV |
| VOUT above VIN on wake-up, VIN 0.95 V | 30 pF | extracted | 1.276 | 0.4238 | 4.657 | 5.501 | 0.4238 | 5.501 |  |  |  | mV |
| VOUT above VIN on wake-up, VIN 1.2 V | 10 pF | extracted | 0.832 | 0.263 | 3.345 | 3.475 | 0.263 | 3.475 | 0.27 | 0.119 | 0.804 | mV |
| VOUT above VIN on wake-up, VIN 1.2 V | 30 pF | extracted | 1.01 | 0.309 | 3.823 | 4.804 | 0.309 | 4.804 | 0.352 | 0.157 | 1.246 | mV |
| wake-up to within 1.2 mV of VIN, VIN 0.7 V | 10 pF | extracted | 1.775 | 2.406 | 2.695 | 1.751 | 1.751 | 2.695 |  |  |  | us |
| wake-up to within 1.2 mV of VIN, VIN 0.7 V | 30 pF | extracted | 1.952 | 2.457 | 2.692 | 1.75 | 1.75 | 2.692 |  |  |  | us |
| wake-up to within 1.2 mV of VIN, VIN 0.95 V | 10 pF | extracted | 1.841 | 2.53 | 2.691 | 1.735 | 1.735 | 2.691 |  |  |  | us |
| wake-up to within 1.2 mV of VIN, VIN 0.95 V | 30 pF | extracted | 1.978 | 2.595 | 2.689 | 1.735 | 1.735 | 2.689 |  |  |  | us |
| forward bias of M10's junctions, power-down and wake-up | 10 pF | extracted | 48.37 | 56.87 | 53.23 | 54.31 | 48.37 | 56.87 | 48.27 | 48.27 | 55.18 | mV |
| forward bias of M10's junctions, power-down and wake-up | 30 pF | extracted | 48.31 | 56.34 | 52.85 | 54.23 | 48.31 | 56.34 | 48.21 | 48.21 | 54.36 | mV |
| VOUT held by the keeper in power-down | 10 pF | extracted | 1.091 | 1.099 | 1.102 | 1.082 | 1.082 | 1.102 |  |  |  | V |
| lowest VOUT after release, hand-off | 10 pF | extracted | 0.9104 | 0.9496 | 0.9063 | 0.8626 | 0.8626 | 0.9496 |  |  |  | V |
| lowest VOUT after release, hand-off | 30 pF | extracted | 0.9659 | 0.9976 | 0.9644 | 0.9356 | 0.9356 | 0.9976 |  |  |  | V |
| VOUT above VIN, hand-off | 10 pF | extracted | 1.2 | 0.445 | 5.412 | 4.214 | 0.445 | 5.412 |  |  |  | mV |
| VOUT above VIN, hand-off | 30 pF | extracted | 1.569 | 0.589 | 6.834 | 5.948 | 0.589 | 6.834 |  |  |  | mV |
| hand-off to 0.1% of 1.2 V | 10 pF | extracted | 1.746 | 2.36 | 2.684 | 1.724 | 1.724 | 2.684 |  |  |  | us |
| hand-off to 0.1% of 1.2 V | 30 pF | extracted | 1.935 | 2.332 | 2.681 | 1.723 | 1.723 | 2.681 |  |  |  | us |
| forward bias of M8's junctions, hand-off | 10 pF | extracted | 33.25 | 24.66 | 55.67 | 52.47 | 24.66 | 55.67 |  |  |  | mV |
| forward bias of M8's junctions, hand-off | 30 pF | extracted | 28.07 | 21.07 | 48.71 | 44.46 | 21.07 | 48.71 |  |  |  | mV |
| forward bias of M10's junctions, hand-off | 10 pF | extracted | 121.3 | 228.7 | 192.9 | 104.8 | 104.8 | 228.7 |  |  |  | mV |
| forward bias of M10's junctions, hand-off | 30 pF | extracted | 121.3 | 228.8 | 191.5 | 105 | 105 | 228.8 |  |  |  | mV |
| largest deviation of VOUT from 1.2 V, both LP changes | 10 pF | extracted | 6.064 | 5.831 | 9.423 | 7.236 | 5.831 | 9.423 |  |  |  | mV |
| largest deviation of VOUT from 1.2 V, both LP changes | 30 pF | extracted | 6.147 | 5.942 | 9.524 | 7.302 | 5.942 | 9.524 |  |  |  | mV |
| largest deviation of VOUT from 1.2 V, LP rising and in LP | 10 pF | extracted | 5.792 | 5.48 | 9.423 | 6.702 | 5.48 | 9.423 |  |  |  | mV |
| largest deviation of VOUT from 1.2 V, LP rising and in LP | 30 pF | extracted | 5.837 | 5.537 | 9.524 | 6.735 | 5.537 | 9.524 |  |  |  | mV |
| largest deviation of VOUT from 1.2 V, LP falling and after | 10 pF | extracted | 6.064 | 5.831 | 8.658 | 7.236 | 5.831 | 8.658 |  |  |  | mV |
| largest deviation of VOUT from 1.2 V, LP falling and after | 30 pF | extracted | 6.147 | 5.942 | 8.77 | 7.302 | 5.942 | 8.77 |  |  |  | mV |
| LP rising to VOUT within 1.2 mV of 1.2 V | 10 pF | extracted | 2.199 | 2.738 | 2.415 | 1.82 | 1.82 | 2.738 |  |  |  | us |
| LP rising to VOUT within 1.2 mV of 1.2 V | 30 pF | extracted | 2.196 | 2.732 | 2.41 | 1.818 | 1.818 | 2.732 |  |  |  | us |
| LP falling to VOUT within 1.2 mV of 1.2 V | 10 pF | extracted | 2.179 | 2.705 | 2.559 | 1.741 | 1.741 | 2.705 |  |  |  | us |
| LP falling to VOUT within 1.2 mV of 1.2 V | 30 pF | extracted | 2.178 | 2.702 | 2.558 | 1.74 | 1.74 | 2.702 |  |  |  | us |
| forward bias of M8's junctions, LP changes | 10 pF | extracted | 11.24 | 12.07 | 14.28 | 12.64 | 11.24 | 14.28 |  |  |  | mV |
| forward bias of M8's junctions, LP changes | 30 pF | extracted | 11.39 | 12.31 | 14.46 | 12.75 | 11.39 | 14.46 |  |  |  | mV |
| forward bias of M10's junctions, LP changes | 10 pF | extracted | -641.4 | -736.9 | -602.3 | -526.3 | -736.9 | -526.3 |  |  |  | mV |
| forward bias of M10's junctions, LP changes | 30 pF | extracted | -641.4 | -736.9 | -602.3 | -526.3 | -736.9 | -526.3 |  |  |  | mV |
| settling to 0.1%, 0.7 V to 1.2 V | 10 pF | model | 278.9 | 475.5 | 286.6 | 147.5 | 147.5 | 475.5 |  |  |  | ns |
| settling to 0.1%, 0.7 V to 1.2 V | 30 pF | model | 244.9 | 451.9 | 217.2 | 165.4 | 165.4 | 451.9 |  |  |  | ns |
| model against transistors, settling | 10 pF | model | 3.712 | 2.73 | 4.238 | 6.52 | 2.73 | 6.52 |  |  |  | % |
| model against transistors, settling | 30 pF | model | 8.3 | 5.048 | 13.96 | 5.182 | 5.048 | 13.96 |  |  |  | % |
| unity-gain frequency | 10 pF | model | 14.42 | 11.36 | 11.59 | 18.34 | 11.36 | 18.34 |  |  |  | MHz |
| unity-gain frequency | 30 pF | model | 6.469 | 4.765 | 5.599 | 9.039 | 4.765 | 9.039 |  |  |  | MHz |
| phase margin, loop gain | 10 pF | model | 87.39 | 89.02 | 91.55 | 82 | 82 | 91.55 |  |  |  | deg |
| phase margin, loop gain | 30 pF | model | 72.85 | 78.07 | 72.3 | 63.99 | 63.99 | 78.07 |  |  |  | deg |

## Operating point

From the loop-gain bench at 10 pF, at every corner, in normal mode and with LP high.

| figure | mode | tt | ss_cold | ss_hot | ff_hot | unit |
|---|---|---|---|---|---|---|
| k = Rz gm6 | normal | 6.054 | 6.402 | 5.345 | 5.206 |  |
| k = Rz gm6 | LP | 6.234 | 6.452 | 5.842 | 5.748 |  |
| V(NB) - V(N1) | normal | 1.576 | 3.432 | -1.707 | -3.263 | mV |
| V(NB) - V(N1) | LP | 1.444 | 2.633 | -1.017 | -0.6765 | mV |
| V(G), gate of M8 | normal | 0.3044 | 0.1792 | 0.447 | 0.5687 | V |
| V(G), gate of M8 | LP | 0.1714 | 0.07903 | 0.2619 | 0.3434 | V |

## Model parameters

The model bench fitted these cards from block simulations of the extracted macro at each corner, and wrote each one into its run folder as model.card. The table holds every parameter of the card, the LP twins included, in the unit that ends its name.

This section was rewritten by `python -m ibazero.corners --parameters`, which ran:

    signoff sim signoff/ibazero.toml model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 6 --out build/corners/model --at cload=10p

| parameter | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vid0_mv | -0.00581019 | 0.0139109 | -0.0314038 | -0.0470797 |
| vn10_v | 1.03739 | 0.981205 | 1.17735 | 1.2466 |
| vout0_v | 1.20001 | 1.19999 | 1.20003 | 1.20005 |
| iout0_ua | 11.9987 | 11.0136 | 10.6905 | 13.0647 |
| idd0_ua | 89.1252 | 46.7967 | 118.527 | 205.94 |
| gm1_us | 232.24 | 167.406 | 226.073 | 350.976 |
| go1_ns | 550.28 | 351.275 | 552.243 | 988.269 |
| c1_ff | 215.866 | 210.884 | 215.311 | 224.727 |
| itail_ua | 24.61 | 12.9246 | 32.7562 | 56.8835 |
| vsat4_mv | 441.22 | 303.548 | 638.918 | 795.512 |
| fpair_mhz | 141.539 | 116.052 | 136.179 | 172.974 |
| rz_kohm | 8.00296 | 11.6212 | 7.54092 | 5.14382 |
| i8sat_ua | 7.73104 | 3.78613 | 10.8189 | 19.0712 |
| cc_pf | 4.54998 | 5.00257 | 5.00559 | 4.09776 |
| c1z_ff | 2.61308 | 2.66728 | 3.22741 | 2.71496 |
| cnz_ff | 35.2209 | 34.8545 | 34.9837 | 35.6495 |
| gm6_ms | 0.756412 | 0.550916 | 0.708824 | 1.01203 |
| go2_us | 5.91917 | 3.9917 | 6.99933 | 12.5691 |
| c1o_ff | 6.11235 | 6.0195 | 6.01753 | 6.60619 |
| cout_ff | 1150.63 | 1097.68 | 1169.64 | 1247.9 |
| isource_ua | 172.881 | 90.8284 | 230.411 | 399.877 |
| isink_ua | 2260.67 | 2703.37 | 1175.79 | 1529.61 |
| vid0_lp_mv | 0.0343606 | 0.0672077 | 0.00625506 | -0.00565758 |
| vn10_lp_v | 0.815965 | 0.813998 | 0.872479 | 0.879749 |
| vout0_lp_v | 1.19997 | 1.19993 | 1.19999 | 1.20001 |
| iout0_lp_ua | 11.9983 | 11.0131 | 10.6901 | 13.0642 |
| idd0_lp_ua | 27.6631 | 14.6698 | 36.5618 | 62.765 |
| gm1_lp_us | 90.1721 | 63.1242 | 87.618 | 143.481 |
| go1_lp_ns | 232.738 | 147.819 | 227.329 | 411.826 |
| c1_lp_ff | 204.147 | 198.1 | 203.683 | 212.357 |
| itail_lp_ua | 7.56791 | 4.0168 | 10.0605 | 17.2253 |
| vsat4_lp_mv | 275.414 | 205.092 | 374.425 | 452.047 |
| fpair_lp_mhz | 89.7227 | 77.8161 | 88.7386 | 107.954 |
| rz_lp_kohm | 18.4756 | 30.0391 | 17.0868 | 11.3486 |
| i8sat_lp_ua | 2.28686 | 1.00785 | 3.24993 | 5.59289 |
| cc_lp_pf | 4.54998 | 5.00257 | 5.00559 | 4.09775 |
| c1z_lp_ff | 2.68043 | 2.74417 | 3.25019 | 2.77578 |
| cnz_lp_ff | 34.6333 | 34.1445 | 34.5272 | 35.188 |
| gm6_lp_ms | 0.337417 | 0.214782 | 0.341903 | 0.50652 |
| go2_lp_us | 2.41282 | 1.56957 | 2.62165 | 3.99523 |
| c1o_lp_ff | 6.03611 | 5.97299 | 5.82774 | 6.04245 |
| cout_lp_ff | 1032.57 | 963.955 | 1023.22 | 1123.28 |
| isource_lp_ua | 53.1533 | 28.2437 | 70.6724 | 120.961 |
| isink_lp_ua | 2278.29 | 2671.19 | 1254.48 | 1697.28 |
