# ibazero recorded runs

These runs take too long for CI, so their results are recorded here. You repeat each one from the project root with its make target, which runs `signoff sim` and then `python -m ibazero.records` on the values.csv that signoff wrote. Every target uses bench/records.toml. It includes signoff/ibazero.toml and adds the bias testbench and a few stretch rows, which limit nothing and only put figures into values.csv.

The mismatch run below is on the whole drawn macro (build/gds/ibazero.gds), extracted flat by Magic with wiring capacitance. The start-up run was made on the drawn core with the bias and Cc as schematics, before the macro was drawn, and has not been repeated on the macro. signoff writes "configured" or "schematic" in the netlist column of values.csv, so records.py reads the netlist from the cells.spice of each run instead, and prints it beside each figure. The bias target uses bench/bias_records.toml, which includes signoff/bias.toml and runs the drawn bias alone. Every run here was made before the core gained the switches of the held output and the wake-up holds, and before the low-power mode was added to the bias and the core, and none has been repeated since. The low-power mode adds XML's on-resistance to Rs in normal mode (0.4% to 1.4% of it) and one switch on the load copy. Those switches add only junction and wiring capacitance to N1, NZ, G and TAIL while the buffer runs. The sign-off run on the extracted macro repeats the 50-sample offset and the mismatch margins on every revision.

## Failed runs

signoff writes the values of a row to values.csv only when every run of that row gave one. One failed sample (an ngspice error, a time-out, or a figure that the extractor cannot read) therefore leaves out every sample of its row, and only signoff's own output names the run that failed. records.py counts each expected sample, corner or ramp that has no line in values.csv as failed. It prints FAILED and exits with 1. The targets ignore the exit code of `signoff sim` so that this summary always runs, and a missed limit is printed by records.py without stopping the target.

The run times below were taken on an 8-core machine, with the job count that each section names.

## Mismatch at ss_cold

`make mismatch` runs the offset bench and the small-step bench at 10 pF at ss_cold (ss, 3.0 V, -40 C, wcs passives), 500 samples each, on the extracted macro. signoff draws sample n with `.option seed=n` and the kit's mismatch model sections (mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch). Samples 1 to 50 are therefore the draws of the sign-off's offset rows, and samples 1 to 20 those of its phase-margin rows. The sign-off's offset rows write only the sigma to values.csv, so bench/records.toml adds the stretch row offset_samples, which writes the offset of every sample.

| figure (extracted macro, ss_cold) | samples | mean | sigma | worst (seed) | against the rows |
|---|---|---|---|---|---|
| input offset, offset.vos_mv | 500 of 500 | 0.014 mV | 0.709 mV | -2.62 mV (377) | sigma meets the row (at most 2 mV) and the stretch row (at most 1 mV) |
| small-step phase margin at 10 pF, smallstep.pm_deg | 500 of 500 | 64.6 deg | 2.24 deg | 57.4 deg (431) | 500 of 500 samples (100%) at or above 55 deg |

One of the 500 samples lies beyond 2 mV and 73 beyond 1 mV. Without mismatch the small-step margin is 64.3 deg, and 10 of the 500 samples are below 60 deg. The sigma of V(NB) - V(N1) in the same runs is 2.51 mV (replica_offset_spread, stretch, at most 3 mV).

The worst margin, 57.4 deg at seed 431 with 11.0% overshoot, comes with k = 7.47, the highest k of the 500. It is the only sample above 7.26, the upper bound of the rz_tracking row, which is judged without mismatch. Over all samples k lies between 5.59 and 7.47 (sigma 0.29).

The draws differ from those of the run on the extracted core before the macro was drawn (worst offset 2.32 mV at seed 31, worst margin 56.1 deg at seed 419), because the dummies drawn into the bias are devices of the netlist, and each seed now draws a different set of values.

![Offset histogram, extracted macro, ss_cold, 500 samples](offset_histogram.png)

The target took 39 min with `JOBS=7` (`make mismatch JOBS=7`), while a fresh-clone `make` shared the machine for part of it. No run failed, and all 1000 runs gave their figures.

## Start-up after slow ramps

`make startup-ramps` runs the startup bench at tt, ss_cold, ss_hot and ff_hot with supply ramps of 1 us, 1 ms and 10 ms (`--at tramp=1u,1m,10m`), without mismatch, on the extracted core. The figure is the time from the end of the ramp until V(VOUT) is within 3 mV of the 1.2 V input, or 0 if it is already there when the ramp ends. These runs were made while the deck stepped at 10 ns, so a 10 ms ramp gave about a million points.

| time from the ramp's end (extracted core) | 1 us ramp | 1 ms ramp | 10 ms ramp |
|---|---|---|---|
| tt | 1.23 us | 0 | 0 |
| ss_cold | 1.44 us | 0 | 0 |
| ss_hot | 1.63 us | 0 | 0 |
| ff_hot | 1.00 us | 0 | 0 |

Every run meets the start-up row (at most 20 us). With the 1 ms and 10 ms ramps the output is within 3 mV of the input well before the ramp ends. Read from the raw files, it enters that band for the last time when VDD reaches 1.49 V to 1.77 V on the 1 ms ramp and 1.38 V to 1.73 V on the 10 ms ramp (lowest at ff_hot, highest at ss_cold).

One 10 ms run took about 16 minutes, one 1 ms run about 100 s and one 1 us run 5 s to 7 s (timed on the core before its power-down switches were drawn, 948 s to 965 s for each 10 ms run). On the revision of that run the target took about 37 min, while other simulations shared the machine. A 10 ms run used about half of signoff's 30-minute limit for one run, and a run stopped at that limit would have left out all twelve values of the row. No run failed, and all 12 runs gave their figures.

The deck now steps at 25 ns, or at 1/2000 of the ramp where that is longer, and stops 25 us after the ramp. On the extracted macro a 1 ms run then takes about 20 s instead of 11 to 12 min, and still reads 0, with its last entry into the band 10 ns later at tt. The start-up after a 1 us ramp moves by less than 3 ns at tt and ss_cold, in both modes. On a 10 ms ramp the step grows to 5 us, so that run is no longer near signoff's limit. The target has not been repeated since.

## Bias cell alone

`make bias-bench` runs bench/bias.spice at tt, ss_cold, ss_hot and ff_hot. The drawn bias cell is simulated from its extraction, alone, and loaded as the core loads it. One 5u/4u sg13_hv_pmos unit on VBP is the current monitor, its drain held at 1.2 V by a source. The other 39 units of M5, M7, M12 and M14 are lumped into one 195u/4u device whose drain an E source holds at VDD/2. VBN drives one 5u/4u sg13_hv_nmos with its drain at 0.5 V, as M13. The deck prints the monitor current at the corner, its spread over a DC sweep of VDD from 3.0 V to 3.6 V (maximum minus minimum, against the current at the corner), its value at both ends of a DC temperature sweep from -40 C to 125 C at the corner's VDD and process, and its start-up. The start-up is the time from the end of a 1 us supply ramp with `uic` until the monitor current last enters 1% of its operating-point value. The deck prints the start-up as failed if the current is not within 1% at the end of the 101 us run. The raw files of both sweeps and of the ramp stay in build/records/bias/spec/bias/CORNER/.

| figure (extracted bias) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| unit current, ibias_ua | 6.22 uA | 3.26 uA | 8.32 uA | 14.5 uA |
| spread over VDD 3.0 to 3.6 V, ibias_vdd_pct | 0.22% | 0.23% | 0.22% | 0.24% |
| unit current at -40 C, ibias_cold_ua | 4.13 uA | 3.26 uA | 3.26 uA | 5.64 uA |
| unit current at 125 C, ibias_hot_ua | 10.6 uA | 8.32 uA | 8.32 uA | 14.5 uA |
| start-up after a 1 us ramp, bias_start_us | 2.01 us | 2.32 us | 2.34 us | 1.65 us |

The currents agree with the schematic to three digits. The start-up is 1% to 2% longer than on the schematic (1.98, 2.27, 2.28 and 1.61 us), where the bias had estimated wire loads instead of its drawn ones.

The current rises with temperature, by a factor of 2.56 from -40 C to 125 C at tt. Over the four corners it spans 3.26 uA to 14.5 uA, a ratio of 4.45, and ss_cold gives 0.52 of the typical current. ss_cold and ss_hot differ only in temperature, so their two sweeps are the same. The temperature sweep was checked once at tt against operating points run at -40 C and 125 C, which gave the same currents to five digits.

![Bias cell alone, extracted](bias.png)

While VDD is below 1.2 V early in the ramp, the monitor's drain junction conducts from its 1.2 V source, and the monitor current starts at -360 uA (ss_cold) to -450 uA (ff_hot). The start-up panel of the plot is clipped to the running currents. This happens before the ramp ends and does not enter the start-up time.

The target took 32 s with `-j 3`. No run failed, and all four corners gave every figure.
