# Design failures

Each entry is a failure met while designing ibazero, with its cause and the fix that is now in the design, or the reason it has none. Figures come from schematic simulations at the corner named.

## Bias

### Bias current moved with the supply
The first core had the weak-inversion pair at L = 1 um with no cascode, and its current moved 4.6% between 3.0 V and 3.6 V (8.8% at L = 0.6 um). The cause is drain-induced barrier lowering: XMN1 sits at 0.57 V of drain voltage and XMN2 at about 2 V. The fix is the self-biased cascode XMN3 and XMN4, which holds both pair drains at one gate-source voltage. The supply sensitivity is now 0.2% over the same range.

### Start-up pull-up drew too much
The start-up pull-up XMP4 first had its gate at VSS. At L = 50 um it drew 0.92 uA at tt and 1.45 uA at ff, -40 C and 3.6 V, over the 1 uA start-up budget. Its gate now comes from the cascode node, so it turns almost off once the core runs (0.08 to 0.45 uA over the corners).

### A missing start-up device is invisible at the operating point
With the kick device XMN7 removed, the core still started from leakage at tt (11.6 us after a 1 us ramp) but stayed off at ss_cold (0.19 nA). The operating point at ss_cold still found the running state at 2.62 uA. Start-up is therefore judged from a ramped transient (the startup testbench), never from an operating point.

## Core

### Replica node sat 45 mV below N1
The first replica fed NB from XM12 alone, while the current of XM13 flows through XM10 out of NB. NB sat 45 mV below N1, and k moved by about 50% (about 1% per mV, with M10 in moderate inversion). XM14 now returns that current to NB, which brought the gap to 3.5 mV at tt in the first pass.

### Output could not reach 0.7 V at ff_hot
With the pair's wells on their common source, the tail sat at 1.28 V at VIN = 0.7 V and ff_hot, so M2 entered triode while N1 needed 1.24 V to carry the 377 uA of M6. The output stopped at 0.735 V. The pair's wells are now tied to VDD, and body effect lifts the tail by about 0.4 V.

### Unity-gain frequency too low at 30 pF
With Cc = 4 pF the unity-gain frequency at 30 pF was 6.6 MHz at tt, because the 30 pF load pole (about 4 MHz) sits below the zero. Cc went to 3.5 pF, which gave 8.3 MHz. The second pass below raised it again to 4.5 pF for the 10 pF ring.

### Phase margin at ff_hot and 30 pF
With the zero on the 20 pF load pole (k = 6.9) the margin at ff_hot and 30 pF was 58.4 deg, because k falls 15% there. Moving the zero to about 24 pF (k = 7.85, XM8 narrowed from 16 um to 14 um) gave 60.5 deg. The second pass below settled on k = 6.05 with a larger Cc, which gives 65.0 deg there.

## Measurement

### Small LP figures read as unmeasured
The first extracted run of the LP power-down rows reported rows lp_power_down_current and lp_wakeup_overshoot as not measured. With 0.031 nA against 1000 nA and 0.053 mV against 12 mV at ss_cold, signoff took the figures for numbers printed in another unit. They are printed in nA and mV, and the wakeup bench now declares them as printed (`as_printed`), as it already did for entry_bump_mv.

### Small-step reading stopped on a sub-microvolt drift
The first small-step extractor fitted the slow tail to within 1e-5 of the step and failed at ss_cold and ss_hot, where the simulated output still drifts by about 0.5 uV (5e-5 of the 10 mV step) a microsecond after the step. That drift is below the extractor's resolution of 1e-4, so the tail fit now accepts residuals up to the resolution.

### The separated tail fit missed the doublet
The first small-step extractor fitted the slow tail only where the ring had died, 260 to 610 ns after the step. There it found a flat tail, so it read the 10 pF steps as no overshoot (the bound) or stopped with an error at ss_cold. The extractor now fits a second-order ring and one slow exponential together from twice the half-rise time on, which reads tails that overlap the ring.

### The joint fit split a monotonic step at random
At ss_cold and 30 pF the response creeps 0.04% past its final value and never rings. The joint fit split it into a tail from above and a fast part of -78% of the step, and stopped. Where the fit gives a fast part under 10% and the response never falls back by more than 0.1% of the step, the extractor now prints the bound.

## Core, second pass

### Underdamped ring at 10 pF
With k = 7.85 and Cc = 3.5 pF the loop gain showed 68 deg at 10 pF, but once the extractor fitted ring and tail together the small step rang with zeta 0.44 (46.6 deg at tt, 44.8 deg at ss_cold). The loop-gain margin at 10 pF includes the phase lead of the zero, which lies well below the 10 pF load pole. The ring is set by the crossover near 20 MHz against the pole Rz C1 on N1 (about 57 MHz, mostly the gate of M6) and the mirror pole (about 59 MHz). The crossover at 10 pF is gm1 (k - 1) / CL, so Cc does not move it. The fix lowers the crossover and raises Rz C1: M6 at L = 1.5 um instead of 2 um (45% less gate capacitance), k from 7.85 to 6.05, and Cc from 3.5 to 4.5 pF to keep the 30 pF margin. The small-step margin at 10 pF is now 65.7 deg at tt and 63.9 deg at ss_cold. The cost is the unity-gain frequency at 30 pF, 6.5 MHz at tt and 4.73 MHz at ss_cold against the 4 MHz limit.

### Replica ratio after the M6 change
With M6 and M11 at L = 1.5 um the M6 to M11 width ratio became 3.82, while XM12 still gave 1/3.89 of I7. NB sat 1.7 mV below N1 at tt and 10 mV below at ff_hot, and k fell 17% there. XM12 is now 36.6 um wide and XRC 650 um long. M10 went from 14 um to 7 um wide (gm/ID 14 to 11), deeper into moderate inversion, which cut the drop of k at ff_hot to 14%.

## Drawn core

### First DRC run of the core
The first layout broke nine rule groups in the kit's KLayout deck. The well ties sat 0.60 um inside the n-well (NW.e1 asks 0.62 um), and the tie units of a strip stood 0.30 um apart, so their pSD came 0.24 um apart (pSD.b asks 0.31 um). Lone via landings were 0.29 by 0.21 um, below the 0.144 um2 of M2.d, M3.d and M4.d, and a VBP track stopped short of one of its risers. Gate pads at the end of a gate bar lacked the Via1 endcap, the M1 shorting the dummies left 0.11 um gaps, two Via2 of one net stood 0.16 um apart, and a short Metal3 riser left a notch between its landings. The fixes were 0.8 um of well around every tie, 0.4 um gaps between tie units, 0.41 um square landings, gate bars that run past their pads, a full-width M1 bar on each dummy, and risers as wide as their landings where they are shorter than 1 um. A Via3 of the VDD link that overlapped a tie stack was moved onto the tie.

### MIR was cut in the first LVS run
The Metal3 drop from the pair's MIR strap was placed at the last drain stripe of M1A, which lies outside the mirror's MIR strap, so its lower Via2 landed on nothing. LVS reported MIR as two nets. The drop now sits on the drain stripe of M3A, which both straps cover.

### Operating-point probes failed on the extracted core
The benches printed k from @n.xdut.xcore.xm6 and xm8. The extracted core has its devices renumbered finger by finger, so every run stopped on a missing device. The benches now read Rz and gm6 from node voltages alone, with 10 Hz test currents into NZ, N1 and VOUT, which are zero in every other analysis. On the schematic the new figures agree with the device probes to four digits (k 6.0463 against 6.0464 at tt). The bias currents of M5 and M7 are no longer printed.

### Device ratios that could not be drawn in units
The schematic had M12 at 36.6 um and M11 at 6.8 um (the M6 to M11 ratio 3.82), M14 and M13 at 4 um, and M3 and M4 as single devices. Neither ratio is a whole number of fingers, so the layout could not keep them. The current sources on VBP are now fingers of one 5 um by 4 um unit (M5 4, M7 28, M12 7, M14 1), M11 is one finger of M6 (ratio 4), M13 matches M14 at 5 um, M10 went to 8.8 um to keep k at 6.05, the mirror is two units a side with end dummies, and XRC is eight pieces of 83.5 um. On the schematic at the four corners every row moved by less than 2%, except the small-step margin of the worst of 20 mismatch samples at ss_cold and 10 pF, which fell from 58.9 to 57.1 deg. M11 is 9.75 um2, a little under the plan's 10 um2.

## Verilog-A model

Figures in this section come from the model bench (`signoff sim signoff/ibazero.toml model`) against the extracted core.

### Small-signal figures lost in printed digits
The first model bench printed the node voltages of its admittance runs with ngspice's echo, which keeps six digits. The capacitances come from imaginary parts five decades below the real ones at 10 kHz, so c1z came out at -19 fF at ss_hot and -44 fF at ff_hot. The runs now write binary raw files, and the test frequency is 100 kHz. The fit gives the same elements from 1 kHz to 1 MHz.

### Model overshot the 30 pF step
The first model limited M6 and the pair with tanh and had a linear Rz. At ff_hot and 30 pF it settled in 210 ns against 173 ns for the extracted transistors (21% apart) and overshot by 50 mV. In the transistors M8 leaves triode once N1 falls during the rising step (7.8 uA of saturation current at tt against the 25 uA tail), so N1 drops to 0.25 V, M6 turns off and Cc is held back. The model now treats M8 as a square-law PMOS with its saturation current fitted from a block run and M6 as a square-law device. The error at that corner fell to 4%.

### A mirror pole cut the unity-gain frequency
A single pole fitted to the phase of the VFB transadmittance at 20 MHz (31.5 MHz at tt) brought the model's phase margin to within 2 deg but cut its unity-gain frequency at 10 pF by 9%. The transadmittance keeps 96% of its magnitude at 20 MHz while it turns by 32 deg, which is the signature of excess phase, not of a pole. The model now puts a first-order all-pass on the input (143 MHz at tt). The unity-gain frequency agrees within 2% and the phase margin within 4 deg.

### A tanh mirror floor loaded N1
The first floor of the mirror multiplied its current by tanh(V(N1)/vsat). At ff_hot, with vsat at 0.42 V and N1 at 1.25 V, its slope at the operating point added 0.7 uS to the 1 uS of go1. The floor now follows the triode share of a square-law channel, which is flat above vsat.

## Power-down

### Output held up in power-down draws current
With PD high and VOUT held at 1.2 V by another source, the buffer drew 78 uA at tt and 102 uA at ff_hot (bench pdhold, extracted core). The switch across Cc puts NZ at VOUT, and M8, with its gate held at 0 V, conducts from NZ into the N1 switch. Two variants were simulated on copies of the schematic, with the wake-up bench cut to 2 us of power-down:
- G held at VDD by a PMOS switch stops M8, but it forward-biases the drain junction of M10 in its well on NB. The supply current in power-down rose to 78 uA at tt.
- NZ held at VSS instead of at VOUT stops the current too, but it leaves Cc charged to the output voltage. At ss_cold and 30 pF the wake-up then forward-biased M8's drain junction by 245 mV, and VOUT peaked at 1.30 V. With the switch across Cc, the same run gave 4 mV and 1.21 V.

The fix keeps the switch across Cc. In power-down XMS2 now joins G to NZ instead of VSS, and XMS3 still joins NZ to VOUT, so M8 has VSG = 0 at any held VOUT. XMS9, in series with M10's drain and on only while running, keeps a held G off M10's well on NB, and M10 takes its gate from G so that XMS9's drop does not move k. The held-output sweep (bench pdhold, 0 to 1.3 V, VIN at 1.2 V and at 0 V) draws at most 2.4 nA (ff_hot, extracted macro), and no junction is forward-biased by more than 0.1 mV.

### Holding N1 on NB let VOUT run past a low VIN
The first wake-up sequence held N1 on NB through a delayed copy of PD and left the pair on. With VIN at 0.7 V the output overshot by 30 to 45 mV at every corner (schematic, 10 pF). Two things added up. Until NB passed M11's threshold, M7 drove VOUT with M6 off, and the pair, driven hard by VIN above VOUT, sank its tail current from N1 through the hold switch and took M12's current away from NB. Once held, M6 still carried less than M7, because its VDS at a low VOUT is smaller than M11's, so VOUT ran towards the replica's balance near 1.04 V. A weaker hold made it worse (up to 77 mV). The pair is now turned off for the hold by XMS7, which takes the tail current to VSS, and XM15 adds 19 uA to NB, so that M6 outweighs M7 at any VOUT until the loop closes.

### The released N1 floated with the pair still off
With both holds on one delayed node, XMS1 let N1 go near 1.9 V on that node while the pair came on only near 0.6 V. In between, N1 floated with the loop open, and with a keeper holding VOUT the output drifted 15 mV above VIN (hand-off, ss_hot, 10 pF, schematic). Releasing the pair first and N1 at the same moment as the pair gave 11 to 15 mV. N1's hold now has its own node, HOLDN, with a larger capacitor, so the pair is on before N1 is let go. The hand-off peak fell to 8 mV.

### NZ at VSS in power-down kicked a held output at wake-up
A sequence that pulled NZ and G to VSS in power-down also stopped the held-output current, but with a keeper on VOUT, Cc was charged to the held level. When NZ rose with N1 at wake-up, Cc lifted VOUT by 80 to 260 mV and forward-biased M8's drain junction by up to 700 mV (schematic). NZ stays on VOUT in power-down, as the earlier variant had found.

### A held G forward-biased M10's drain at wake-up
With G on NZ in power-down, G still held VOUT's level when PD fell, and XMS9 closed before anything pulled G down. M10's drain then sat up to 0.91 V above its well on NB (hand-off, schematic). XMS10 (8u/0.6u) pulls M10's drain to VSS in power-down and, while PD falls, discharges G through XMS9 before it opens. The worst forward bias is now about 0.2 V (extracted macro), above 0.1 V for less than 1 ns in a schematic run at ss_cold.

### N1 outran NZ in the hold
Held on NB, N1 rose faster than M8, still nearly off, could charge Cc from NZ. M8's drain junction was forward-biased by 370 to 590 mV in the wake-up, long power-down and mode-change runs (schematic). XMS11 and XMS12 hold NZ on N1 while the pair is off, and open in power-down, where NZ is on VOUT. A link on HOLDN instead of HOLDP cost 10 mV more overshoot at ff_hot and 30 pF.

### A strong N1 switch brought back the entry bump
Pulling NB, or N1, to VSS through a strong switch when PD rises let N1 fall before VBP had turned M7 off, and VOUT rose by 40 to 130 mV at ff_hot and 10 pF. NB is pulled down by a 0.5u/2u switch and N1 is tied to NB by a 0.5u/4u switch, so both follow M11 as VBP rises. The second switch is needed only while VDD ramps with PD high, when HOLDN is still too low to turn XMS1 on. Without it N1 floated up to 0.27 V with NZ at VSS, and M8's drain was forward-biased by 256 mV (bench modes, ss_cold, 30 pF).

## Low-power mode

### The load copy lifted NB in LP
With XRA alone switching the bias, k in LP rose to 7.17 at tt and 8.35 at ss_cold (limit 7.26), with V(NB) - V(N1) at 12.7 and 18.4 mV. The load copy XRC draws V(NB) / R, and V(NB) falls by about 0.2 V in LP, so it drew 25% less than a quarter of the load current and M11 ran 9% (tt) to 24% (ss_cold) above a quarter of M6. XMSL now shorts two of the eight XRC pieces in LP, which brings V(NB) - V(N1) to 0.4 to 5.0 mV and k to 5.88 to 6.67.

### An abrupt LP switch moved VOUT by 21 mV
With XML driven by an inverter, VOUT moved by 10.6 to 16.9 mV going into LP and 14.4 to 20.8 mV coming out of it (ss_cold to ff_hot, 30 pF), against 12 mV. N1 moves by 0.17 V (ss_cold) to 0.32 V (ss_hot) between the modes, and the first stage must recharge Cc for it while the bias settles in a few hundred nanoseconds. The fix is the slow gate drive of XML described below.

### A slow rail-to-rail ramp on XML's gate did not help
A linear ramp of LPG from VDD to 0 V over 10 us still moved VOUT by 9.8 mV at tt and took 9.7 us to settle into LP, because XML turns off within about 0.3 V of its gate voltage and the ramp spends most of its time outside that window. The drive now jumps to the top of the window (XMLF1) and crosses it on a small current (XMLD3 into XMLC), and in LP it rests at the bottom of the window (XMLD1), so the way back starts at once.

### A diode pull-down crossed the window in 0.1 us
Pulling LPG down through the wide diode XMLD1 alone gave an exponential approach whose fast part lies inside the window, so the bias still changed abruptly. XMLD3 now limits that current.

### A quarter of the current left too little margin on the mode change
With the bias at 0.21 of its normal current (XRA of 46 um), the mode change reached 9 to 12 mV at ss_hot for a settling time near 3 us, and making the change slower only traded one limit for the other. The error goes as Cc times the move of N1 over the LP gm1 and the time of the change. XRA of 36 um runs the bias at 0.31, which gives a smaller move of N1 and a larger gm1 in LP, and brings the worst case to 9.8 mV and 2.67 us (ss_hot and ss_cold, 30 pF). The supply current in LP is then 80.8 uA at tt, over the plan's goal of 75 uA and within its limit of 90 uA.

### LPP floated in LP
The first power-down pull-up of LPG was two PMOS in series, one gated by PDB and one by LP. With PD low and LP high both were off, and the node between them floated. ngspice found no operating point in LP, and its gmin and source stepping failed at tt before a transient operating point took over. XMLP1 now joins LPG to the output of an LP inverter (XMLI1, XMLI2), so every node is driven in every state.

### Start-up with LP low became slower
At power-up LPG starts at 0 V, so the bias starts in LP and the LP-level current of XMLU must first charge LPG through XML's window. The start-up after a 1 us ramp at ss_cold went from 1.8 us to 7.0 us (limit 20 us). XMLS now joins LPG to the output of the LP inverter while the start node of the bias is high, which brings it back to 1.6 us. The start node sits within 11 mV of VSS once the core runs, so XMLS is off in both modes. With PD high during the ramp, XMLP1 already held LPG at VDD, and the wake-up was unchanged.

## Drawn macro

### The extracted bias lost its operating point at ss_cold
The first sign-off run of the drawn bias alone failed row bias_startup at ss_cold. ngspice did not converge on the operating point of the extracted bias within its default 100 Newton steps, fell back to a transient operating point and landed on a wrong state (a unit current of -85.6 uA instead of 3.26 uA). The 1% band of the start-up was then centred on the wrong current, and the bench printed no time. The schematic converged, and so did the extraction with its dummy fingers removed. signoff/bias.toml now allows 500 Newton steps (`itl1=500`), which finds 3.26 uA and changes no result that converged before.

### The kit's LVS saw no Rs under the thick-gate oxide
The first drawing of the bias covered the rhigh resistor XRS with the ThickGateOx box of the transistors. Magic and netgen matched it, but the kit's KLayout LVS extracts no poly resistor under that layer and reported XRS missing. The oxide box is now cut back around XRS, and the top cell puts no oxide over XRS or over the core's rppd XRC.

### A missing PCell went unnoticed
layout/pcells.py stopped with SystemExit when the kit had no PCell of a requested name, and KLayout's script runner turned that into exit code 0 with no message. The core's script caught it only because it checks that its output file exists. pcells.py now writes the error and leaves with exit code 1.

### Two fault builds at once broke on the kit's temporary files
The first whole sign-off run of the macro failed its faults check: the copy with the half-width tail stopped in `make layout`, with KLayout reporting that via_stack_code_pre.py was missing from the temporary folder. signoff builds its faults side by side, and the kit's PCell library writes preprocessed modules under fixed names in the temporary folder and deletes them after loading, so one KLayout run removed the files of another. Each PCell run now sets TMPDIR to a folder of its own under build/gds/, and the three faults of signoff/ibazero.toml build and are caught.

### The LVS copy of the schematic read a comment as a device
design/bias.spice ends its device lines with `;` comments, and the converter of layout/lvs.py removed only `$` comments. `make lvs` on the bias and the macro stopped with an unknown model. The converter now removes both, and it inlines the `.include` lines of design/ibazero.spice.

### The first LP fault left a gate floating
The first drawing of tests/faults/copy_switch_on_pd.patch took XMSL's gate up to the height of the core's PD track, where that track does not reach, so the gate floated in the fault's extraction. ngspice found no operating point, every run of row lp_rz_tracking gave no value, and the faults check of the sign-off failed. The patch now also draws a short PD track to the gate, the fault's LVS matches, and the row fails as it should, with k at 7.74 at ss_cold.

### NZ picked up the PD riser
The first routing of the top cell ran the PD and VBN risers beside the NZ riser under Cc, which put 1.6 fF from NZ to PD. A PD edge then couples into the zero node. Both risers were moved about 4.6 um away, which leaves 0.7 fF. NZ has 24.8 fF of wiring in all, against its budget of 30 fF.

### PDB's and VBP's wiring let VOUT rise at entry
Row entry_overshoot gives 7.8 mV on the extracted macro and 0.04 mV on the schematic (bench wakeup, ff_hot, 10 pF, VIN 0.7 V). PD's rising edge turns off both output devices. M7 turns off as XMP6, driven by the PD inverter through PDB, pulls VBP to VDD, and M6 turns off as N1 falls. Until both are off, VOUT follows the difference of their currents, about 400 uA each. On the schematic M7 leads, so VOUT first dips by 24 mV, and the rise that follows while N1 falls ahead of VBP ends 17 mV below the settled level. On the extracted macro the wiring of PDB (45 fF, 18 fF of it to VDD) and of VBP (191 fF, 146 fF of it to VDD) slows that path. PDB crosses 1.8 V 1.0 ns after PD instead of 0.4 ns, and the current of M7 falls through 200 uA 0.85 ns later than on the schematic, while that of M6 does so only 0.2 ns later (zero-volt sources in both branches). The dip is then 9 mV, and the rise ends 7.8 mV above the settled level. The capacitors act as load, not as coupling. With every capacitor of PDB moved to VSS the figure is still 7.4 mV.

The figures below are from the deck of that run, simulated by ngspice on copies of its extracted netlist or of the schematic with wiring capacitors removed or added. The last column is the highest VOUT from 12 to 60 ns after the edge, above the settled level, which shows the margin where the row reads almost zero.

| netlist (bench wakeup, ff_hot, 10 pF, VIN 0.7 V) | entry_overshoot | peak after the dip |
|---|---|---|
| extracted | 7.8 mV | 7.8 mV |
| extracted, no wiring capacitance | 0.02 mV | -1.1 mV |
| extracted, without the 45 fF of PDB | 0.10 mV | -3.6 mV |
| extracted, without the 191 fF of VBP | 0.10 mV | -0.1 mV |
| extracted, the capacitors of PDB and VBP halved | 0.10 mV | -0.5 mV |
| extracted, without PDB to VDD (17.7 fF) | 3.6 mV | 3.6 mV |
| extracted, without VBP to VDD (146 fF) | 3.8 mV | 3.8 mV |
| extracted, only the wiring of PDB and VBP | 16.5 mV | 16.5 mV |
| schematic | 0.04 mV | -17.2 mV |
| schematic, 45 fF from PDB to VSS and 191 fF from VBP to VDD | 0.04 mV | -0.8 mV |
| schematic, with the 54 extracted capacitors of PDB and VBP | 1.7 mV | 1.7 mV |

The rest of the difference comes from the devices of the extraction and from the other wiring. With no wiring capacitance the extracted peak after the dip is still 16 mV above the schematic's, and 7 mV of that goes when the extracted drain and source areas are replaced by the model's defaults, which the schematic uses. The other wiring partly works the other way. That of N1 slows the turn-off of M6, and without it the row reads 11.8 mV. The row's figure is thus the small remainder of two swings of about 20 mV, which is why a fraction of a nanosecond moves it by several millivolts.

No fix is applied, as the row holds with 4.2 mV to spare. If the margin is needed, M7 must turn off sooner. With the inverter's pull-down XMI2 at 3u/0.6u instead of 1u/0.6u, the same case on an edited copy of the extracted netlist gives 0.10 mV, with the peak after the dip 10.7 mV below the settled level. This lowers the inverter's threshold, so bench pdlevels must be rerun with it. A wider XMP6 (6u) instead gives 2.0 mV, with its peak 7.5 ns after the edge while VBP rises.
## The reference in use

### The replica copied only the designed load current
The replica feeds M11 with a quarter of M7's current less a quarter of the designed load current (XM12 and XRC), so any DC current drawn from VOUT beside the 100 kOhm moves N1 away from NB, and k with it. On the schematic at ss_cold with 10 pF, 25 uA drawn took k from 6.40 to 9.94 and the small-step margin from 64.1 to 39.9 deg, with the loop-gain margin at 57.8 deg. 25 uA pushed in took k to 5.09 (runs of loopgain and smallstep with `iload`, revision 812c707). The rows of the DC load are listed as missed in signoff/pending until a replica that follows the load is drawn.

### First attempt at a replica that follows M6's current
This attempt was simulated on the schematic only and is not in the design. A copy of M6 (gate on N1) fed M11 through a PMOS mirror in place of XM12 and XRC, and half of M10's current came from the same copy. The figures are from `signoff sim --schematic` at the four corners.
- A half finger of M6 at L = 1.5 um as the copy ran 5.4% above an eighth of M6 at ss_cold and 0.1% above it at ff_hot, a narrow-width effect that moved V(NB) - V(N1) by 10 mV over the corners. The copy XM6C and M11 were then made of the same 3.25 um finger at L = 3 um (M11 two of them), which held V(NB) - V(N1) at 3.5 to 5.6 mV at every corner.
- A replica that follows N1 at speed interacts with the ring. With the copy mirror at L = 4 um the small-step margin at ss_cold and 10 pF was 61.4 deg, and 69.8 deg with NB held by 1 nF in the same run. The mirror at L = 2 um, with a quarter of the gate capacitance on its diode node, gave 67.5 deg. A low-pass filter of 300 kOhm and 1 pF in front of the copy gave 71 deg but split the LP small step at 30 pF into a slow tail that the extractor cannot read.
- With all of M10's current from the copy, k moved by only 5% over ±25 uA, but rose to 7.63 in LP at ss_cold (limit 7.26), because the fixed 12 uA of the load takes a larger share of M7's current in LP. Half of M10's current from the copy and half from VBN gave k 5.00 to 6.55 over the corners and ±25 uA, and 5.73 to 7.00 in LP. Every small-step margin with ±25 uA was at least 63.2 deg, and the unity-gain frequency at 30 pF at least 4.26 MHz. The supply current fell to 253.6 uA at tt.
- The wake-up failed. With the hold of N1 kept (HOLDN on a separate hold diode fed a quarter of M7's current plus 19 uA, because N1 on NB would now feed M11 from its own gate), VOUT overshot VIN by 62 to 69 mV at ff_hot, 30 pF, VIN 1.2 V (row wakeup_overshoot, 12 mV), against 5 mV for the circuit of this revision, in a wake-up deck outside the project with 10 us of power-down. The same separate hold diode with today's fixed replica gave 11 mV, so the copy causes most of it. At release the pair pulls N1 down to about 0.7 V while the output slews. With today's replica G stays put, M8 leaves triode and passes only its saturation current, and Cc keeps its charge. With the copy, NB and G follow N1 down (G from 0.5 V to 0.2 V), M8 stays a low resistance, and Cc discharges with N1. N1 then has to recharge Cc on the way back, and the output overshoots. 1 pF on G, 2 pF on NB, or a low-pass filter of 2 to 10 us in front of the copy (which lags the rise of N1 through the hold) made it no better, and removing the hold of N1 gave 16 mV. A filter of 2 or 10 us in front of the copy, preset to N1 through a switch on HOLDP that opens before the pair turns on, brought the overshoot to 17 to 22 mV at ff_hot (both loads) and 0.6 mV at ss_cold, still over 12 mV.

The copy was therefore not drawn. A replica that follows the load needs a copy that follows only slow changes of M6's current and is preset at wake-up, or a hold redesigned with it, as the hand-off rows require anyway.

### The hold made the hand-off and the wake-up swing
The hold of today's circuit leaves the loop open while M6 outweighs M7 by four times XM15's 19 uA. In a wake-up deck outside the project (10 us of power-down, the rows' keeper of 1.2 V through 10 kOhm, schematic), a kept VOUT of 1.08 to 1.10 V fell 146 to 219 mV below the keeper's level at ff_hot and 103 to 151 mV at ss_cold before rising to VIN = 1.2 V, against 12 mV in the hand-off band row. A released output turned back by 107 mV at ff_hot with 10 pF and by 103 to 207 mV at ss_cold (both loads), against 12 mV in the wake-up row. These are today's figures of the new rows, and they are listed as missed in signoff/pending.

Three constraints were found while looking for a new sequence, by hand and with variants in the same deck:
- The compensation works only with N1 near its running level. At lower N1 the replica puts G near 0 V, M8's gate drive falls under its threshold and Cc leaves the loop, so the output slews at the current of M7 over the load. Removing every hold of today's circuit let a kept VOUT fall 0.22 to 0.35 V when M8 joined NZ (at VOUT) to N1 (at 0 V).
- NZ must move from VOUT, where power-down leaves it, to N1's running level. On a kept net that move must take about 1 us or more, because its coupled dip is Cc dV/dt times about 9 kOhm. On a released output it lifts VOUT by the move times Cc / (Cc + CL), about 0.3 V at 10 pF, and VOUT then decays through the load unless the loop is already driving it, which is a reversal.
- M6 on with M7 off pulls a kept net down by its current times 9 kOhm, and M7 on with M6 off pushes it up, so the two must start together or both stay off. Starting them together at full current leaves an imbalance of about 10% of M7, which the loop corrects with a dip of the imbalance over 2 pi fu CL, about 20 mV.

A sequence that meets all three needs the output stage to ramp up from zero with both devices together (for example series switches in the sources of M6 and M7 on one slow ramp) while N1 sits at its running level and NZ has been preset to it, with the loop closed through the ramp. Two such sequences were simulated in the same deck at tt with the copied replica, and neither was built:
- Series switches in the sources of M6 and M7 (64 um and 160 um wide), driven by two current-starved ramps from one edge of HOLDN, with N1 on a hold diode and NZ linked to N1 through a 20 um long switch before the edge. The hold itself held a kept VOUT within 20 mV and lifted a released one to 0.18 V. At the edge XSW7 turned on about 100 ns before XSW6, the loop drove N1 to 1.4 V while M6 could not answer, and M6 then pulled the kept net 0.16 V under VIN = 0.95 V (10 pF).
- A switch in M7's source only, with N1 at 0 V and NZ preset to the hold diode, and M7 switched on at once. N1 overshot to 1.5 V when M8 joined it to NZ, and VOUT swung by 0.2 to 0.4 V at the edge.

### A soft hold with the loop closed
The closest sequence so far, also simulated only in the wake-up deck outside the project, keeps the pair on through the hold and ties N1 through XMS1 (a few kOhm) to a hold diode fed a quarter of M7's current, so that the first stage steers N1 around the balance level while the bias ramps and the loop stays closed with a gain of about 7. M8 is held off until HOLDP ends by pulling G to VDD (with XMS9 open, so that M10's drain is not forward-biased), and NZ floats on Cc. The dip at PD's falling edge, where M8 had joined N1 to a kept NZ and turned M6 fully on, is gone, and a kept VOUT then moves towards VIN during the hold. The band excursion of the hand-off fell to 9 to 48 mV (tt, ss_cold and ff_hot, both loads, VIN 0.7, 0.95 and 1.2 V). It still fails at the end of HOLDP, where M8 joins NZ, which has followed VOUT, to N1 at its running level, and VOUT jumps by about 100 mV (up to 141 mV of overshoot on a released output at ff_hot and VIN 0.7 V). A slow link from NZ to N1 through the hold made the kept cases worse, because N1 is still low early in the hold. A preset of NZ to N1 in the second half of the hold only (through a 10 um long switch on HOLDN in series with a PMOS on HOLDP, with M8 held off until HOLDN ends) did not help. The released output then overshot VIN = 0.7 V by 85 to 200 mV, because the preset lifts it through Cc while the soft loop cannot pull it down fast enough.

A slow turn-on of M8 at the end of the soft hold points the right way but is not enough. G was pulled up until HOLDP ended and then fell on M13's current into 2 or 5 pF, with M10's drain joined to G only when HOLDN ended. The band excursion of a kept net was then 9 to 21 mV below VIN, and the reversal before a released output reached VIN was mostly 0.3 to 6 mV (up to 42 mV). But VOUT overshot VIN by 19 to 45 mV, and the time to 0.1% grew to 3.5 us at tt and 6.3 us at ss_cold with 5 pF, against 3 us. The overshoot comes from the tail, while G is still above its running level and k is too large.
