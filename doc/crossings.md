# Crossings

Before the corners count as closed, the shortest testbenches of every block run once at the crossings of the specification's ranges. You repeat the run with `make crossings`, which simulates loopgain, smallstep, settle, startup and wakeup at the nine corners of bench/crossings.toml, without mismatch. The netlist is the whole macro (build/gds/ibazero.gds), extracted flat with its wiring capacitance. This is not part of CI. The figures below are from that run on this revision, which took 11 min 33 s on 8 cores with signoff's default job count. The wake-up bench now also runs at VIN of 0.7 and 0.95 V, and the table gives its times at 1.2 V.

| corner | process | VDD | temp | passives | k | V(G) | PM loop gain 10 / 30 pF (deg) | PM small step 10 / 30 pF (deg) | UGF 30 pF | settling 10 / 30 pF | start-up, 1 us ramp | wake-up 10 / 30 pF |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_high | ss | 3.6 V | -40 C | wcs | 6.40 | 0.180 V | 92.1 / 78.7 | 63.7 / 76.3 | 4.83 MHz | 485 / 472 ns | 1.38 us | 2.45 / 2.53 us |
| ff_hot_low | ff | 3.0 V | 125 C | bcs | 5.20 | 0.572 V | 86.2 / 65.2 | 69.4 / 66.8 | 9.15 MHz | 157 / 174 ns | 1.36 us | 2.00 / 2.00 us |
| ff_cold_high | ff | 3.6 V | -40 C | bcs | 6.38 | 0.252 V | 85.2 / 71.4 | 61.9 / 73.4 | 7.86 MHz | 249 / 247 ns | 0.88 us | 1.70 / 1.75 us |
| ss_cold_bcs | ss | 3.0 V | -40 C | bcs | 6.12 | 0.234 V | 86.4 / 70.6 | 64.3 / 72.2 | 7.39 MHz | 252 / 248 ns | 1.34 us | 1.95 / 2.02 us |
| ff_hot_wcs | ff | 3.6 V | 125 C | wcs | 5.58 | 0.457 V | 94.2 / 74.4 | 68.6 / 73.2 | 6.12 MHz | 291 / 251 ns | 1.38 us | 2.00 / 2.01 us |
| sf_cold | sf | 3.0 V | -40 C | typ | 6.14 | 0.269 V | 90.0 / 74.3 | 64.7 / 74.5 | 5.85 MHz | 353 / 345 ns | 1.31 us | 2.08 / 2.15 us |
| sf_hot | sf | 3.6 V | 125 C | typ | 5.13 | 0.563 V | 90.5 / 68.7 | 71.5 / 68.9 | 7.05 MHz | 217 / 177 ns | 1.34 us | 1.90 / 1.91 us |
| fs_cold | fs | 3.0 V | -40 C | typ | 6.87 | 0.158 V | 86.8 / 76.8 | 59.9 / 76.3 | 6.27 MHz | 373 / 372 ns | 1.39 us | 2.30 / 2.37 us |
| fs_hot | fs | 3.6 V | 125 C | typ | 5.46 | 0.440 V | 90.8 / 70.5 | 68.9 / 70.7 | 7.22 MHz | 226 / 187 ns | 1.36 us | 1.98 / 1.98 us |

Every crossing meets the rows that these testbenches feed. The lowest small-step margin is 59.9 deg at fs_cold and 10 pF, where k is highest (6.87, 14% above typical). The lowest loop-gain margin is 65.2 deg at ff_hot_low and 30 pF, and the slowest settling is 485 ns at ss_cold_high and 10 pF. k stays within 5.13 to 6.87, inside the 20% band around its typical 6.05. The slowest wake-up from power-down is 2.53 us at ss_cold_high and 30 pF, inside the 3 us of row wakeup_time, and over VIN of 0.7 to 1.2 V the output rises at most 8.4 mV above VIN on wake-up and 7.2 mV above its settled level at entry (both ff_hot_low, VIN 0.7 V), against 12 mV. With a 1 ms ramp the output is already within 3 mV of the input when the ramp ends, at every crossing.

The gate of the nulling device is lowest at fs_cold (0.158 V), the replica's tightest headroom. V(G) is the drain voltage of the sink XM13, which the benches print as vg_v at every corner. On the schematic, with device probes, XM13 runs 59 mV short of its saturation voltage at fs_cold and 25 mV short at ss_cold_high, so it is in weak triode there and passes a little less than its mirrored current. k and the margins still stay inside their rows, but this is the first place to look if the replica is changed.
