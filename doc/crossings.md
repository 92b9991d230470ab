# Crossings

Before the corners count as closed, the shortest testbenches of every block run once at the crossings of the specification's ranges. You repeat the run with `make crossings`, which simulates loopgain, smallstep, settle, startup and wakeup at the nine corners of bench/crossings.toml, without mismatch. The netlist is the whole macro (build/gds/ibazero.gds), extracted flat with its wiring capacitance. This is not part of CI. The figures below are from that run on this revision, which took 10 min 56 s on 8 cores with signoff's default job count.

| corner | process | VDD | temp | passives | k | V(G) | PM loop gain 10 / 30 pF (deg) | PM small step 10 / 30 pF (deg) | UGF 30 pF | settling 10 / 30 pF | start-up, 1 us ramp | wake-up 10 / 30 pF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | -40 C | wcs | 6.40 | 0.180 V | 92.5 / 78.8 | 64.2 / 76.3 | 4.83 MHz | 484 / 471 ns | 1.28 us | 1.52 / 1.37 us |
| ff_hot_low | ff | 3.0 V | 125 C | bcs | 5.20 | 0.572 V | 86.5 / 65.3 | 70.1 / 66.8 | 9.16 MHz | 156 / 174 ns | 1.26 us | 1.85 / 1.85 us |
| ff_cold_high | ff | 3.6 V | -40 C | bcs | 6.38 | 0.252 V | 85.6 / 71.6 | 62.4 / 73.4 | 7.87 MHz | 248 / 246 ns | 0.82 us | 1.21 / 1.21 us |
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs | 6.12 | 0.234 V | 86.7 / 70.8 | 64.8 / 72.2 | 7.39 MHz | 251 / 247 ns | 1.14 us | 1.75 / 1.75 us |
| ff_hot_wcs | ff | 3.6 V | 125 C | wcs | 5.59 | 0.457 V | 94.5 / 74.5 | 69.3 / 73.2 | 6.12 MHz | 291 / 250 ns | 1.28 us | 1.82 / 1.81 us |
| sf_cold | sf | 3.0 V | -40 C | typ | 6.14 | 0.269 V | 90.3 / 74.5 | 65.2 / 74.5 | 5.85 MHz | 352 / 344 ns | 1.22 us | 1.66 / 1.66 us |
| sf_hot | sf | 3.6 V | 125 C | typ | 5.13 | 0.564 V | 90.7 / 68.8 | 71.9 / 69.0 | 7.05 MHz | 216 / 177 ns | 1.24 us | 1.75 / 1.75 us |
| fs_cold | fs | 3.0 V | -40 C | typ | 6.87 | 0.158 V | 87.2 / 77.0 | 60.4 / 76.3 | 6.27 MHz | 372 / 371 ns | 1.29 us | 1.79 / 1.79 us |
| fs_hot | fs | 3.6 V | 125 C | typ | 5.47 | 0.440 V | 91.0 / 70.7 | 69.6 / 70.7 | 7.22 MHz | 225 / 187 ns | 1.26 us | 1.81 / 1.81 us |

Every crossing meets the rows that these testbenches feed. The lowest small-step margin is 60.4 deg at fs_cold and 10 pF, where k is highest (6.87, 14% above typical). The lowest loop-gain margin is 65.3 deg at ff_hot_low and 30 pF, and the slowest settling is 484 ns at ss_cold_high and 10 pF. k stays within 5.13 to 6.87, inside the 20% band around its typical 6.05. The slowest wake-up from power-down is 1.85 us at ff_hot_low and 10 pF, inside the 3 us of row wakeup_time. With a 1 ms ramp the output is already within 3 mV of the input when the ramp ends, at every crossing.

The gate of the nulling device is lowest at fs_cold (0.158 V), the replica's tightest headroom. V(G) is the drain voltage of the sink XM13, which the benches print as vg_v at every corner. On the schematic, with device probes, XM13 runs 59 mV short of its saturation voltage at fs_cold and 25 mV short at ss_cold_high, so it is in weak triode there and passes a little less than its mirrored current. k and the margins still stay inside their rows, but this is the first place to look if the replica is changed.
