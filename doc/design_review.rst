Design review
=============

The plan of ibazero was reviewed before design work, and a second reading of the plan and the specification added three cases (SR1 to SR3). Each finding below has its failing case, its severity, the fix in the design, and the test or run that covers it. Figures are from simulations with the sign-off tool (``signoff run signoff/ibazero.toml``, or ``make sensitivity`` where stated). Where a row names the extracted core, the core is the drawn layout extracted by Magic with wiring capacitance, and the bias is the schematic. Where it names the extracted macro, the whole buffer (bias, core and Cc) is drawn and extracted flat. The other figures are from the schematic, taken before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run, and result
   * - DR1
     - With M10 and M8 in weak inversion the square-law Rz formula is false, and k = Rz gm6 moves about 1.4 times at ss_cold and 0.65 times at ff_hot, costing phase margin at 10 pF.
     - high
     - One weak-inversion constant-gm core feeds every branch. M10 runs in moderate inversion (gm/ID 11), where its falling gm/ID cancels most of the drift of gm6 in strong inversion. XM14 returns the current of XM13 to NB.
     - loopgain, smallstep, settle, offset, psrr and supply print k, V(NB) - V(N1) and V(G) at every corner (follow and startup begin with a supply ramp and print none). Row ``rz_tracking`` holds k within 20% of its typical 6.05 at every corner: 5.20 (ff_hot) to 6.37 (ss_cold), and 5.13 to 6.84 over the crossings. Loop gain at ss_cold and ff_hot at 10 pF: 92.7 and 85.9 deg.
   * - DR2
     - An n-well of M8 tied to N1 is forward-biased by about 1 V during the rising step, and settling at ss_cold stretches to about 1.6 us.
     - high
     - XM8 sits in its own n-well tied to NZ.
     - settle prints the largest forward bias of M8's junctions (``m8_forward_mv``) and the falling step's settling time at every corner and load. Row ``nulling_junction`` (at most 300 mV): worst 188 mV at ff_hot and 10 pF. Falling steps settle in 116 to 458 ns.
   * - DR3
     - The small-step margin cannot be read where there is no overshoot, and a doublet misreads it by about 10 deg either way.
     - medium
     - The extractor fits a second-order ring and one slow exponential tail together, reads zeta from the fitted ring, and prints the zeta = 1 bound of 76.3 deg as a bound. The joint fit was needed because the buffer's tail at 10 pF is less than twice as slow as its ring.
     - pytest cases in tests/test_smallstep.py (first-order bound, zeta 0.45 and 0.9 with doublets of +20% and -20%, within 1 deg, and tails overlapping the ring behind a 5 ns edge). smallstep and loopgain run side by side at both loads. At 10 pF the two disagree by about 25 deg, because the loop gain's margin includes the phase lead of the zero below the load pole while the ring does not: 65.7 against 91.0 deg at tt.
   * - DR4
     - With the zero on the 30 pF load pole, the 10 pF loop crosses near 20 MHz and loses margin with 50 fF more on N1.
     - high
     - The zero sits on the load pole of about 23 pF (k = 6.05, Cc = 4.5 pF), and both loads are budgeted and simulated. The 10 pF ring sets the design: see doc/failures.md.
     - loopgain, smallstep and settle at both loads and every corner. ``make sensitivity`` at tt, small-step margin at 10 / 30 pF: nominal 65.7 / 73.7 deg, M8 width +15% 73.4 / 69.5 deg, -15% 58.2 / 76.3 (bound) deg, 50 fF more on N1 62.6 / 73.6 deg. The loop-gain margin stays at 69.9 deg or more, and settling within 237 to 317 ns.
   * - DR5
     - A strong-inversion core falls to 0.32 of its current at ss_cold, which takes the unity-gain frequency to about 3.8 MHz.
     - high
     - Weak-inversion core, pair at gm/ID 19, 6.5 MHz at tt and 30 pF.
     - loopgain ``ugf_mhz`` at 30 pF: 4.73 MHz at ss_cold. The benches that print k also print the tail and second-stage currents (``itail_ua``, ``i7_ua``), which mirror the bias: the tail carries 24.6 uA at tt, 12.8 uA at ss_cold (0.52 of typical) and 57.4 uA at ff_hot. There is no testbench of the bias alone in the project.
   * - DR6
     - On the plan's figures, settling at ss_cold and 30 pF took about 1.08 us.
     - high
     - gm6 of 0.75 mS at I7 = 173 uA, and both loads budgeted.
     - settle at ss_cold: 487 ns at 10 pF and 476 ns at 30 pF. V(N1)'s lowest value is printed (``n1_min_v``, 0.10 V at ss_cold and 30 pF).
   * - DR7
     - At ff_hot the DC gain could fall to 61 to 67 dB.
     - medium
     - Long L on the mirror M3/M4 (4 um) and on the current sources (4 um).
     - loopgain ``a0_db``: 83.9 dB at ff_hot and 85.5 dB at ss_hot.
   * - DR8
     - The 0.5 mV band is finer than ngspice's default tolerance at 1.2 V.
     - medium
     - reltol = 1e-4 and vntol = 1e-6 in the [spice] options of the sign-off configuration.
     - ``make sensitivity`` case half_tolerance (reltol 5e-5, vntol 5e-7) at tt: settling moves from 287.94 to 287.93 ns at 10 pF and from 266.61 to 266.58 ns at 30 pF, under 0.02%.
   * - DR9
     - NB sits off N1 when M11 ignores the load current, and an M11 of 0.8 um2 has about 8 mV of mismatch.
     - high
     - M11 is one finger of M6 (6.5 um by 1.5 um, 9.75 um2, a little under the plan's 10 um2, because the drawn ratio must be a whole number of fingers). XM12 feeds it at I7 / 4, and the rppd resistor XRC draws a quarter of the load current, scaled by V(NB) / 1.2 V.
     - V(NB) - V(N1) is printed at every corner (-4.5 to 3.1 mV on the schematic). Its sigma in the 50-sample mismatch run on the extracted core is 2.23 mV (stretch row ``replica_offset_spread``).
   * - SR1
     - Unity-gain frequency, phase margin and settling are specified on the extracted layout, while the plan judges them only on the schematic.
     - high
     - The core is drawn, and signoff/ibazero.toml gives it its layout with ``parasitics = "c"``, so every bench of every row runs on the extracted core at every corner and load. N1 was given a wiring budget of about 50 fF beyond the schematic's 15 fF, and came out at 37.9 fF, and at 38.4 fF once the power-down switch of N1 was drawn.
     - ``signoff run signoff/ibazero.toml`` on the extracted core: unity-gain frequency 4.79 MHz at ss_cold and 30 pF, loop-gain margin 65.3 deg worst (ff_hot, 30 pF), small-step margin 64.3 deg worst (ss_cold, 10 pF), settling 486 ns worst (ss_cold, 10 pF), and 61.7 deg in the worst of 20 mismatch samples at ss_cold and 10 pF. ``make crossings`` on the extracted core: every crossing meets its rows (doc/crossings.md).
   * - SR2
     - Replica mismatch moves Rz by about 20 to 30%, while phase margin was checked only without mismatch.
     - high
     - None needed on the present sizes. The ring at 10 pF is the figure that replica mismatch moves most, so it is checked under mismatch as well.
     - Row ``phase_margin_mismatch``: 20 fixed-seed samples at ss_cold and ff_hot, both loads, every loop-gain margin at least 55 deg (worst 64.0 deg at ff_hot and 30 pF on the schematic before the power-down devices were added, 64.5 deg on the extracted core). Row ``phase_margin_step_mismatch``: 20 samples at ss_cold and 10 pF, every small-step margin at least 55 deg (worst 58.9 deg on the schematic before the power-down devices were added, 61.7 deg on the extracted core, where the same seeds gave 59.5 deg before them).
   * - SR3
     - A fixed mirror ratio into M11 ignores the load current, which is 7% of I7 at tt but 12% at ss_cold, so k drifts by up to 1.5 and 0.6 of typical.
     - high
     - The rppd copy XRC of the load current on NB (see DR9).
     - Row ``rz_tracking`` gates k within 20% of typical at every corner (see DR1).
   * - PD1
     - The start-up pull-up XMP4 draws several times the power-down current budget. At tt and 3.3 V with PD high, the core's gate is at 0 V, the diode XMN3 pulls XMP4's gate down to a few hundred millivolts, and the start switch holds its drain at 0 V, so XMP4 draws about 0.7 uA against 100 nA.
     - high
     - XMP5, a PMOS in series with XMP4's source and gated by PD, opens the pull-up in power-down. The start switch XMN9 stays and holds the kick XMN7 off.
     - Bench wakeup prints the supply current 26 to 30 us after entry into power-down at every corner and both loads, on the extracted core: 0.12 to 0.16 nA at tt and 8.9 nA at ff_hot (rows ``power_down_current_typical``, 100 nA at tt, and ``power_down_current``, 1 uA at every corner). The planted fault tests/faults/pullup_switch_bypassed.patch gives XMP4 its source on VDD again and fails row ``power_down_current_typical`` with 742 nA at tt in the sign-off run on the extracted core, and with 740 nA on the extracted macro, where it patches the drawing of the bias as well (MR2).
   * - PD2
     - Pulling G to 0 V turns M8 off, so NZ floats, M8's well is driven below VSS, and Cc stays out of the loop during the wake-up rise. Entry at tt and 10 pF leaves Cc at about -0.45 V, NZ then follows VOUT down to about -0.45 V, and the wake-up at ss_cold peaks near 1.45 V.
     - high
     - XMS3, an NMOS from NZ to VOUT across Cc, is on in power-down, so Cc holds 0 V and NZ follows VOUT down to 0 V. XMS2 holds G and XMS1 holds N1 at VSS. All three sit in the drawn core.
     - Bench wakeup enters power-down from the settled 1.2 V, holds it 30 us and wakes up, at every corner and both loads, on the extracted core (``make corners``): the lowest V(NZ) is -4.4 mV, M8's largest forward bias 29 mV, and VOUT peaks at 1.216 V at most on the wake-up (ff_hot, 10 pF), against about 1.45 V in the failing case. Rows ``power_down_junction``, ``long_power_down_junction`` and ``mode_change_junction`` hold M8's forward bias under 300 mV through the wake-up, a long power-down and the mode changes (worst 214 mV, during a supply ramp with PD high), and the wake-up rows hold every wake-up within 3 us (worst 2.38 us, ss_hot).
   * - MR1
     - Once the macro is the listed cell, its extraction is flat, so a net inside a cell is renamed (xcore.n1 becomes xcore_n1) and device names are lost. The benches read N1, NB, G and TAIL of the core and the gate node and PDB of the bias through the hierarchy, the noise bench reads the bias resistor XRS by name, and the model bench added the schematic top level beside the netlist, so every row on those benches fails at every corner.
     - high
     - N1, NB, G and TAIL are ports of the core, GATE and PDB ports of the bias, and all six are nets of the top level, labelled on Metal4 in their cell's layout. Every bench reads them as xdut.n1 and so on. The model bench includes the listed ibazero of $SIGNOFF_NETLIST as it is and checks that it holds the subcircuit. The share of XRS in the noise became a schematic record (bench noiseshare in bench/records.toml, ``make corners``).
     - ``signoff run signoff/ibazero.toml`` with ibazero as its one listed cell, extracted flat: 30 of 30 rows met at every corner, the model row among them (13.9% worst, ss_hot and 30 pF). ``signoff extract signoff/macro.toml ibazero`` names the probed nets n1, nb, g, tail, gate, pdb and nz. tests/test_probe_names.py finds no name through two instances in bench/ or ibazero/, outside the schematic-only record bench/noiseshare.spice, and checks that this deck is in no sign-off configuration.
   * - MR2
     - A fault that patches only the bias schematic no longer reaches the simulated circuit once the bias is drawn, so the pull-up fault of PD1 would either break the extraction's match or leave the power-down current at about 0.1 nA, and the faults check would fail.
     - medium
     - The pull-up fault patches design/bias.spice and layout/bias.py together: XMP4's source is written and drawn on VDD. ``make layout`` draws every cell, and every fault builds with it.
     - The faults check of ``signoff run signoff/ibazero.toml`` catches tests/faults/pullup_switch_bypassed.patch on the extracted macro with 740 nA at tt (row ``power_down_current_typical``, at most 100 nA). The extraction of the patched copy still matches its patched schematic.
   * - MR3
     - The hand-off target could not be met as first written, and releasing the buffer with N1 at 0 V overshoots. A keeper of 1.2 V through 10 kOhm beside the 100 kOhm load holds VOUT at 1.08 to 1.10 V, so a peak within 12 mV of the settled level fails at once. Released with N1 at 0 V, M7 drives the output before the first stage has brought N1 to M6's threshold. With an early variant of the held-output switches and no hold (schematic), VOUT overshot a VIN of 0.7 V by 76 to 111 mV at tt and ss_hot.
     - high
     - The hand-off row asks for 0.1% by 3 us and never more than 12 mV above VIN. In power-down NZ is on VOUT and G on NZ, so M8 is off at any held VOUT, and XMS9 opens M10's drain from G. At wake-up two delayed copies of PD, each a 1.25 uA copy of VBN into a MOS capacitor, hold the loop open while the bias ramps: HOLDP keeps the pair off, and HOLDN, which ends later, ties N1 to NB and adds 19 uA to NB, so that M6 carries more than M7's current and the output cannot run past a low VIN. XMS11 and XMS12 keep NZ on N1 while the pair is off. doc/failures.md records the failures that led there.
     - Benches wakeup (VIN 0.7, 0.95 and 1.2 V), handoff and pdhold at every corner and both loads, in the sign-off run on the extracted macro. Rows ``wakeup_overshoot`` (worst 7.2 mV, ff_hot, 30 pF, VIN 0.7 V), ``entry_overshoot`` (5.3 mV, ff_hot, 10 pF, VIN 0.7 V), ``handoff_overshoot`` (7.2 mV, ss_hot, 30 pF) and ``handoff_time`` (2.62 us, ss_hot), all against 12 mV and 3 us. Rows ``held_output_current`` (2.4 nA at ff_hot, 0.008 nA at tt) and ``held_output_junction`` (0.04 mV). Every wake-up row stays within 3 us (worst 2.70 us, PD asserted again during a wake-up, ss_cold, 30 pF). The planted fault tests/faults/g_switch_to_vss.patch writes and draws XMS2 to VSS and fails row ``held_output_current`` with 145 to 251 uA.
   * - MR4
     - Switching LP with one abrupt switch on Rs moves VOUT beyond the mode-change target. V(N1) moves about 0.2 V between the modes, and the first stage recharges Cc for it with an output error of Cc dV(N1)/dt / gm1. With XML driven by an inverter (schematic), VOUT moved by 10.6 to 16.9 mV going into LP and 14.4 to 20.8 mV coming back, against 12 mV. The replica's headroom shrinks in LP too, and the load copy would lift NB.
     - high
     - The gate of XML, LPG, crosses the 0.3 V in which XML turns off on a small current into a MOS capacitor: XMLF1 takes it quickly to the top of that window, XMLD3 through it, and the diode XMLD1 holds it just below it in LP, so the way back starts at once. The bias runs at 0.31 of its current in LP rather than about a quarter, which lowers the product of error and time of the change by about a fifth at ss_hot (schematic). XMSL shorts two of the eight pieces of the load copy in LP. V(G) falls to 0.08 V at ss_cold in LP, where XM13 is in triode, and k still holds. The design failures, section Low-power mode, record the attempts.
     - Bench lpchange, LP to normal and back at 1.2 V, at every corner and both loads, on the extracted macro (``make corners`` on ddb99ec): largest excursion 9.5 mV (ss_hot, 30 pF), time to 0.1% 2.74 us (ss_cold) after LP rises and 2.71 us after it falls, against 12 mV and 3 us (rows ``lp_mode_change_error``, ``lp_mode_change_to_lp`` and ``lp_mode_change_to_normal``). Loopgain with LP high prints k, V(NB) - V(N1) and V(G) at every corner: k 5.75 to 6.45, V(NB) - V(N1) -1.0 to 2.6 mV, V(G) 0.079 to 0.343 V (row ``lp_rz_tracking``). The planted fault tests/faults/copy_switch_on_pd.patch writes and draws XMSL's gate on PD and fails row ``lp_rz_tracking``, with k at 7.74 at ss_cold on the extracted macro and on the schematic alike.
   * - CR1
     - The replica copies only the designed load current (XRC), so a DC current drawn from VOUT beside the 100 kOhm moves N1 away from NB and k = Rz gm6 away from 6. With 25 uA drawn at ss_cold and 10 pF, k rises to 9.94 and the small-step margin falls to 39.7 deg. With 25 uA pushed in at ss_hot, k falls to 4.78.
     - high
     - Open. A copy of M6 feeding M11 through a PMOS mirror, with half of M10's current from the same copy, held k at 5.00 to 6.55 over ±25 uA on the schematic, but it made the wake-up overshoot by 62 to 69 mV at ff_hot. It is therefore not in the design, and the design failures, section The reference in use, record the attempts.
     - Rows ``dc_load_phase_margin``, ``dc_load_phase_margin_step``, ``dc_load_rz_tracking`` and ``dc_load_ugf`` (loopgain and smallstep with 25 uA drawn and pushed in, every corner, both loads), ``load_step_recovery`` (bench loadstep) and ``dc_load_regulation`` (bench zout), in ``signoff sim`` runs on the extracted macro of revision 812c707, whose circuit is that of cfd0ab0. The loop-gain margin (57.1 deg worst), the unity-gain frequency at 30 pF (4.22 MHz worst), the recovery from a 25 uA step (0.294 us worst, largest deviation 19.4 mV) and the regulation (0.111 mV worst) are met. The small-step margin and k are missed and listed in signoff/pending.
   * - CR2
     - The hand-off rows could not be met whenever VIN differs from the held level, and the wake-up hold, in which M6 outweighs M7 by four times XM15's 19 uA with the loop open, pulls a kept net down and lets a released output jump and fall back.
     - high
     - Open. The hand-off row bounds VOUT from PD's falling edge between min(held level, VIN) less 12 mV and max(held level, VIN) plus 12 mV, bounds its reversal at 12 mV and asks for VOUT within 1.2 mV of VIN by 3 us, at VIN 0.7, 0.95 and 1.2 V. A released output may fall by at most 12 mV below its highest value before it reaches 0.1% of VIN. Three constraints on a new sequence, and two switched sequences that failed, are in the design failures, section The reference in use.
     - Bench handoff at VIN 0.7, 0.95 and 1.2 V and bench wakeup, every corner and both loads, extracted macro of revision 812c707 (``signoff sim``). Rows ``handoff_band`` (worst 220 mV, ff_hot, 10 pF, VIN 1.2 V), ``handoff_reversal`` (worst 277 mV) and ``wakeup_monotonic`` (worst 247 mV) are missed and listed in signoff/pending. ``handoff_time`` is met at every VIN (2.70 us worst, ss_hot).
