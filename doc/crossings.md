# Crossings

Before the corners count as closed, the shortest testbenches of every block run once at the crossings of the specification's ranges. You repeat the run with `make crossings`, which simulates loopgain, settle and startup at the nine corners of bench/crossings.toml on the schematic, without mismatch. This is not part of CI. The figures below are from that run on this revision.

| corner | process | VDD | temp | passives | k | V(G) | PM 10 / 30 pF | UGF 30 pF | settling 10 / 30 pF | start-up 1 us |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | -40 C | wcs | 8.31 | 0.214 V | 67.2 / 72.0 deg | 6.23 MHz | 421 / 467 ns | 1.14 us |
| ff_hot_low | ff | 3.0 V | 125 C | bcs | 6.70 | 0.651 V | 68.3 / 60.6 deg | 11.18 MHz | 146 / 135 ns | 1.08 us |
| ff_cold_high | ff | 3.6 V | -40 C | bcs | 8.11 | 0.293 V | 62.1 / 64.4 deg | 9.65 MHz | 217 / 255 ns | 0.71 us |
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs | 7.72 | 0.277 V | 65.5 / 64.5 deg | 9.01 MHz | 220 / 257 ns | 0.99 us |
| ff_hot_wcs | ff | 3.6 V | 125 C | wcs | 7.36 | 0.520 V | 71.9 / 69.6 deg | 7.88 MHz | 266 / 255 ns | 1.05 us |
| sf_cold | sf | 3.0 V | -40 C | typ | 7.92 | 0.305 V | 66.8 / 68.2 deg | 7.36 MHz | 307 / 351 ns | 1.06 us |
| sf_hot | sf | 3.6 V | 125 C | typ | 6.68 | 0.635 V | 72.3 / 64.8 deg | 8.79 MHz | 200 / 188 ns | 1.03 us |
| fs_cold | fs | 3.0 V | -40 C | typ | 8.68 | 0.193 V | 62.3 / 68.8 deg | 7.82 MHz | 322 / 366 ns | 1.13 us |
| fs_hot | fs | 3.6 V | 125 C | typ | 7.10 | 0.512 V | 70.8 / 65.9 deg | 9.05 MHz | 208 / 196 ns | 1.03 us |

Every crossing meets the rows that these benches feed. The slowest settling is 467 ns at ss_cold_high and 30 pF, and the lowest phase margin is 60.6 deg at ff_hot_low and 30 pF. k stays within 6.68 to 8.68, inside the 20% band around its typical 7.85. The gate of the nulling device is lowest at fs_cold (0.193 V), the replica's tightest headroom. With a 1 ms ramp the output is already within 3 mV of the input when the ramp ends, at every crossing.
