# Crossings

Before the corners count as closed, the shortest testbenches of every block run once at the crossings of the specification's ranges. You repeat the run with `make crossings`, which simulates loopgain, smallstep, settle and startup at the nine corners of bench/crossings.toml on the schematic, without mismatch. This is not part of CI. The figures below are from that run on this revision.

| corner | process | VDD | temp | passives | k | V(G) | PM loop gain 10 / 30 pF (deg) | PM small step 10 / 30 pF (deg) | UGF 30 pF | settling 10 / 30 pF | start-up, 1 us ramp |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | -40 C | wcs | 6.37 | 0.178 V | 92.4 / 78.6 | 63.7 / 76.3 | 4.77 MHz | 485 / 474 ns | 1.23 us |
| ff_hot_low | ff | 3.0 V | 125 C | bcs | 5.20 | 0.570 V | 86.1 / 65.0 | 69.6 / 66.7 | 9.09 MHz | 157 / 177 ns | 1.19 us |
| ff_cold_high | ff | 3.6 V | -40 C | bcs | 6.38 | 0.251 V | 85.0 / 71.2 | 61.5 / 73.4 | 7.78 MHz | 249 / 249 ns | 0.76 us |
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs | 6.09 | 0.232 V | 86.5 / 70.4 | 64.5 / 72.0 | 7.30 MHz | 252 / 250 ns | 1.06 us |
| ff_hot_wcs | ff | 3.6 V | 125 C | wcs | 5.60 | 0.456 V | 94.1 / 74.4 | 68.7 / 73.3 | 6.09 MHz | 291 / 252 ns | 1.21 us |
| sf_cold | sf | 3.0 V | -40 C | typ | 6.14 | 0.267 V | 89.9 / 74.2 | 64.5 / 74.5 | 5.79 MHz | 353 / 348 ns | 1.15 us |
| sf_hot | sf | 3.6 V | 125 C | typ | 5.13 | 0.562 V | 90.5 / 68.6 | 72.0 / 68.9 | 7.00 MHz | 217 / 222 ns | 1.16 us |
| fs_cold | fs | 3.0 V | -40 C | typ | 6.84 | 0.157 V | 86.9 / 76.7 | 59.8 / 76.3 | 6.19 MHz | 373 / 373 ns | 1.22 us |
| fs_hot | fs | 3.6 V | 125 C | typ | 5.46 | 0.438 V | 90.8 / 70.4 | 69.2 / 70.7 | 7.17 MHz | 225 / 188 ns | 1.18 us |

Every crossing meets the rows that these testbenches feed. The lowest small-step margin is 59.8 deg at fs_cold and 10 pF, where k is highest (6.84, 13% above typical). The lowest loop-gain margin is 65.0 deg at ff_hot_low and 30 pF, and the slowest settling is 485 ns at ss_cold_high and 10 pF. k stays within 5.13 to 6.84, inside the 20% band around its typical 6.05. The gate of the nulling device is lowest at fs_cold (0.157 V), the replica's tightest headroom. There the sink XM13 sits at 0.157 V of drain voltage against a saturation voltage of 0.217 V, so it is in weak triode (gds is a quarter of gm), and the same holds more mildly at ss_cold (0.178 V against 0.204 V). k and the margins still stay inside their rows, but this is the first place to look if the replica is changed. With a 1 ms ramp the output is already within 3 mV of the input when the ramp ends, at every crossing.
