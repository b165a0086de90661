Design review
=============

The plan was reviewed before any circuit was built, by reading it against the specification and working concrete cases by hand. A second reading added the cases S1 and S2, and a reading of the first cut, with runs at the corners, the crossings and under mismatch, added R11 to R17. The table keeps each fault, the fix now in the circuit, and the run that covers it. The figures of R1 to S2 are from the CI run of the first cut (commit 23af3b8, schematic with estimated wire loads); the current figures of those rows are in the README. The figures of R11 to R17 and of C1 to C5 are from the CI run of commit ae67d90, with the SCCT core extracted, or from the run that the row names. That run came before the compensation change of R13, and the current figures are in the README, from the CI run of commit e0905a1. The figures of R13 and D1 to D5 name their own runs, and "the CI run" there is that of commit e0905a1.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - An OTA driving the PMOS mirror gate directly cannot swing up to one source-gate voltage below VDD, because its output stays below its tail node. At fast_hot the CTAT OTA tops out near 0.45 V against about 1 V needed, and the loops lose control.
     - blocker
     - Each OTA drives an NMOS common-source stage into a diode-connected PMOS master that every leg mirrors, so the OTA output sits one NMOS gate-source voltage above VSS. The OTA inputs are swapped to keep the feedback negative.
     - ``power_up`` prints both OTA outputs and input source-drain voltages. At fast_hot the outputs are 0.161 V (PTAT) and 0.127 V (CTAT), and the input devices keep 0.372 V and 0.211 V. Row main_vref at fast_hot reads 0.4752 V and line_regulation 7.11 mV/V. The crossing at fast and hot with 1.0 V is not run yet and is on the pending list.
   * - R2
     - With the OTA output tracking VDD, a 45 dB OTA leaves 7 to 15 mV/V of line regulation.
     - major
     - Removed by the R1 fix.
     - Row line_regulation reads 4.93, 4.33 and 7.11 mV/V at tt, slow_cold and fast_hot.
   * - R3
     - A mirror gate referenced to VSS through the OTA passes supply ripple divided only by the loop gain, which gives -15 to -25 dB at 1 kHz.
     - major
     - The diode-connected master of R1 references the mirror gates to VDD.
     - Row psr_1k reads 33.5, 32.2 and 31.8 dB of rejection at tt, slow_cold and fast_hot.
   * - R4
     - A 1 to 2 pF Miller capacitor puts crossover at 0.5 to 1 MHz with about 40 degrees of margin and a right-half-plane zero nearby.
     - major
     - Cc is a 57 um square cap_cmim (about 5 pF). An rppd nulling resistor of about 80 kOhm, above 1/gm of the NMOS stage, turns the zero into a left-half-plane one near 0.5 MHz. The loop is broken at the NMOS stage gate, which is the only point that carries every path around it.
     - Rows ptat_loop_pm and ctat_loop_pm read 65.6, 68.6 and 63.9 degrees (PTAT, crossover 157, 112 and 180 kHz) and 66.3, 71.9 and 72.3 degrees (CTAT, 239, 382 and 85 kHz) at tt, slow_cold and fast_hot. ``wakeup`` settles in 13.9, 16.2 and 12.0 us.
   * - R5
     - A PMOS SCCT in the mirror bank's n-well has its body at VDD, so V_CTAT follows VDD and line regulation reaches 140 to 240 mV/V.
     - major
     - Both PMOS SCCT devices have their body on the upper source node (``ctat_top``) in the schematic.
     - Rows line_regulation and psr_1k as in R2 and R3. The LVS check of the body terminals comes with the drawn core, which is on the pending list.
   * - R6
     - With EN low, an OTA output clamped to VDD makes a path from VDD through the OTA input devices to VSS, about 10 uA for both OTAs at fast_hot.
     - major
     - EN low opens the switch from each OTA output to its NMOS stage gate, clamps that gate to VSS and the master gate to VDD. The tails mirror the clamped master and carry nothing. The NMOS stage has a footer that opens with EN.
     - Row power_down_current at 100 C reads 7.9, 2.1 and 30.8 nA at tt, slow_cold and fast_hot. At fast_hot the master clamps carry 4.78 and 4.74 nA and the gate clamps 0.67 nA each.
   * - R7
     - At slow_cold V_CTAT near 0.39 V plus an input source-gate voltage and a tail saturation voltage leaves no headroom on 1.0 V.
     - minor
     - V_CTAT is set to 0.273 V at tt and 27 C, and each tail is a mirror unit in moderate inversion with a saturation voltage near 0.1 V.
     - ``power_up`` at slow_cold prints V_CTAT of 0.348 V and a CTAT tail source-drain voltage of 0.262 V. Rows vref_spread and spread_startup at 1.0 V start all 40 samples at every corner.
   * - R8
     - The CTAT term carries the whole PMOS threshold shift, so ss devices with bcs resistors at -20 C and ff devices with wcs resistors at 100 C may leave the 0.8 to 1.2 uA window of IREF.
     - minor
     - VREF is centred at tt (0.4992 V). The crossings that would show the case are still to be run.
     - Row main_iref reads 0.926 and 1.053 uA at slow_cold and fast_hot. The crossing runs are not built yet and are on the pending list.
   * - R9
     - A PMOS SCCT biased from its own CTAT leg adds 42 to 49 ppm/C of curvature to VREF.
     - minor
     - The PMOS SCCT is fed from a PTAT leg.
     - Stretch row vref_tc_typical reads 69.2 ppm/C at code 2, which misses the 60 ppm/C goal. Row vref_tc reads 69.2, 56.2 and 146.2 ppm/C at tt, slow_cold and fast_hot.
   * - R10
     - The 120 mismatch transients of the spread rows could take 45 to 135 CPU minutes.
     - minor
     - The spread transient is kept to 70 us, with the supply settled and EN rising at 5 us, and saves only the nodes it measures. One sample was timed as soon as the top level existed.
     - The whole specification check of the CI run, 120 spread samples included, took 103 s, and the whole CI run 135 s.
   * - S1
     - The spread bench ramped VDD with EN high. The rising master gate couples through Cc onto the NMOS stage gate and can start a loop whose injector never turns on, for example a mismatch sample whose weak sink is below the leakage of its sense copy. In use VDD is settled before EN rises, and nothing couples in. We reproduced it with both injectors held off in a copy of the circuit: ``power_up`` at fast_hot with 1.0 V started from the supply ramp (VREF 0.473 V) and stayed dead after the EN cycle (VREF 6 mV).
     - major
     - ``spread`` settles VDD with EN low and raises EN at 5 us. ``power_up`` reports started only if both the supply ramp and a later EN low-high cycle start the circuit.
     - Row spread_startup reads 1 in all 40 samples at every corner. ``power_up`` prints started_ramp = 1 and started_cycle = 1 at every corner and at -20, 27 and 100 C. The planted fault startup_injectors_on_enable wires both injector gates to the enable net, and the faults check shows row startup failing with it.
   * - S2
     - An injector that pulls only the master gate leaves the OTA to recharge the Miller capacitor from its tail current, about 42 us at slow_cold.
     - major
     - Already in the first cut. Each injector charges the NMOS stage gate from VDD, so the NMOS stage pulls the master gate down and recharges Cc from both plates.
     - Row wakeup reads 13.9, 16.2 and 12.0 us at tt, slow_cold and fast_hot.
   * - R11
     - VREF TC at fast_hot read 146.2 ppm/C at its best code, against 150. At ff and 100 C the diode-connected upper devices of the NMOS SCCT kept only 62 to 77 mV across drain and source, about 2 U_T, so they left saturation and bent V_PTAT, and the lower devices ran in moderate inversion.
     - major
     - Every NMOS SCCT device is the same 16u/8u unit, the upper devices are ten units, and each SCCT gate is driven from its upper drain by a source follower with a diode load, so the upper devices keep their drain well above their gate. A 2 pF MIM capacitor on each feed node keeps the follower loop stable (C1).
     - Row vref_tc reads 78.1, 74.7 and 100.0 ppm/C at tt, slow_cold and fast_hot in the CI run named in the README, with the core extracted. ``make crossings`` (after the fixes) reads 62 to 114 ppm/C at the twelve crossings, against 220 to 232 ppm/C at ff with wcs passives before. Row scct_upper_saturation reads at least 190 mV at the three corners and 167 mV at ff with wcs passives and 100 C.
   * - R12
     - The best trim code was 2 or 3 at every corner against a nominal code of 4, so a sample whose flat point fell below code 0 could not be trimmed. The 0.15 um IREF trim legs carried 0.061 to 0.106 of a unit across the corners against 0.075 designed.
     - minor
     - The flat point sits between codes 3 and 4 at tt. Every fractional and trim leg is a series string of 2u/8u units (the VREF LSB is a string of six, the IREF LSB a string of twelve), which holds its ratio within 1.5 % across the corners, and the trim switches are 1u/0.3u.
     - ``tempco`` picks code 3 at tt, 3 at slow_cold and 4 at fast_hot. Rows vref_tc_trimmed and best_code_range, 40 mismatch samples at each of the three corners in the CI run: every sample meets 150 ppm/C at its own best code (72 to 89, 62 to 79 and 91 to 120 ppm/C at tt, slow_cold and fast_hot), with best codes 3 to 4, 2 to 3 and 4 to 5.
   * - R13
     - VREF amplifies supply ripple near 140 kHz at every corner (``psrr_worst_db`` of -1.0, -0.7 and -1.5 dB on the first cut, -1.5, -0.8 and -2.6 dB with the core extracted). The Miller capacitor from the NMOS stage gate to the master gate made the stage a diode to VSS above about 10 kHz, so the mirror gates kept only part of the ripple.
     - major (outside the specification's rows)
     - The compensation capacitor (15 pF, two MIM squares) now runs from the stage gate to VSS through 26 kOhm, and the master gate has only VDD-referenced loads above the loop bandwidth. Reviewed as an architecture change (D1 to D5 below).
     - Own row psr_all_frequencies (``psr.psrr_worst_db`` at least 10 dB at every corner) reads 25.7, 24.1 and 25.6 dB at tt, slow_cold and fast_hot in the CI run of commit e0905a1, and row psr_1k 52.4, 42.2 and 47.3 dB. ``signoff sim`` on commit 8858d7e printed 25.7, 24.1 and 25.6 dB at tt, slow_cold and fast_hot, 24.1 to 27.9 dB at ss_bcs_cold, ff_wcs_hot and fs_wcs_cold, and 42 to 52 dB at 1 kHz.
   * - R14
     - The PTAT start-up injector never released at ff or fs devices with wcs passives, -20 C and 1.32 V: after an EN cycle VREF read 0.595 and 0.637 V, and ``wakeup`` never settled. The sink had its gates at VDD and grew with fast NMOS, cold and high supply.
     - blocker
     - Each sink is mirrored from a shared bias set by a stack of 24 long PMOS devices, so it follows neither the NMOS corner nor the NMOS gate drive. The sense copy is one master unit, and a second sink unit switches in while the injector fires, so the decision has a hysteresis of two to one. The injector is 0.5u/8u.
     - Rows crossing_startup and crossing_wakeup of ``signoff/havenref_crossings.toml`` at ff_wcs_cold and fs_wcs_cold, in the CI run: started = 1 at both, and wake-up in 22.1 and 23.7 us. ``make crossings`` (after the fixes): every injector current below 0.03 nA after release at every crossing, ``wakeup`` 15.5 to 30.3 us.
   * - R15
     - ``started`` passed the hijacked loops of R14, a 45 mV oscillation and a 24 % step between the ramp and the EN cycle, because it only checked VREF in 0.3 to 0.7 V and IREF in 0.3 to 3 uA.
     - major
     - ``power_up`` and ``spread`` call a run started only if both injector drain currents are below 10 nA over the last 10 us, VREF moves less than 1 mV peak to peak there and lies inside 0.45 to 0.55 V, and (in ``power_up``) the VREF after the ramp and after the EN cycle agree within 2 mV. In ``spread`` the window is widened by the 8 % 3-sigma spread that VREF may have before trim (0.414 to 0.594 V), because with the plain window 5 of 120 samples at slow_cold that had started (VREF near 0.551 V, still, injectors off) printed started = 0; a hijacked loop is still caught there by its injector current.
     - Rows startup and spread_startup read 1 at every corner in the CI run. The planted faults ptat_ota_inputs_swapped and startup_injectors_on_enable still fail row startup in the faults check of that run.
   * - R16
     - The lower NMOS SCCT devices ran in moderate inversion, so V_PTAT followed the loop current and with it the absolute rppd value. At ff with wcs passives and 100 C VREF read 0.444 V (0.442 V at 1.0 V), below 0.45 V, and IREF 0.807 uA.
     - major
     - As R11. V_PTAT now moves 9 to 20 mV for twice the current (``scct_bias``), against 42 to 105 mV before. VREF then follows the PMOS threshold through V_CTAT instead, which no sizing of the PMOS SCCT removed in three recorded attempts, so the resistor crossings stay a listed miss.
     - Row scct_current_dependence reads 12.9, 9.3 and 20.2 mV at tt, slow_cold and fast_hot in the CI run. Rows crossing_vref and crossing_iref of ``signoff/havenref_crossings.toml`` in the CI run: VREF 0.4426 to 0.5514 V and IREF 0.790 to 1.225 uA over the three resistor crossings, against 0.45 to 0.55 V and 0.8 to 1.2 uA. They are on the pending list with their best figures and attempt records.
   * - R17
     - At fast_hot EN held at 0.7 VDD left VREF 10 mV low and the injectors half on, because the first EN inverter was strongly skewed and drove the clamps directly.
     - minor
     - EN enters a Schmitt trigger (up at 0.52 to 0.59 VDD, down at 0.38 to 0.45 VDD) behind a 150 fF input capacitor, and two full-swing inverters drive the switches and clamps.
     - Rows en_high_level (VREF at 0.7 VDD against VDD) and en_mid_level (longest run of injector pulses while EN steps between 0.3 and 0.7 VDD) of ``en_level`` read 0.0017, 0.2141 and 0.0045 mV and 1.92, 3.55 and 1.45 us at tt, slow_cold and fast_hot in the CI run.

Review of the start-up and SCCT change
--------------------------------------

The new start-up, EN input, NMOS SCCT and leg strings were reviewed as the plan was: a reader who had no part in them got the specification, the plan and the diff of the netlists and start-up tests, worked cases through them with decks of its own, and reported the faults below. Parts outside the diff (the Miller capacitor, the CTAT half) were estimated in that reading, so its whole-loop figures are indicative. The fixes and the runs that cover them are ours.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The follower loop through the NMOS SCCT had about 44 degrees of phase margin at ff, 1.32 V, 100 C with a 0.6 pF feed capacitor (crossing at 0.84 MHz), and a 10 nA step into the feed node overshot by 56 %. The netlist comment claimed that 40 fF was enough, which gave 7 degrees.
     - major
     - The feed capacitors are 36.5 um squares of cap_cmim (about 2 pF), which the reading put at 62.5 degrees at fast_hot, and the comment is corrected. They are drawn over the lowest rows of the core.
     - Row scct_ripple (peak-to-peak V_PTAT with the loops settled) reads 0.0 mV at the three corners in the CI run and at most 0.0001 mV at the crossings. No row measures the follower loop's margin directly.
   * - C2
     - With EN low at ff, 1.32 V, 100 C the changed blocks draw about 43 nA: gate current of the 24-device bias stack, the 0.25 um followers with 1.32 V across them, and the Schmitt input. The plan budgets 10 nA for the whole macro.
     - major
     - None yet. The whole macro stays under the 100 nA limit, and the gating that would remove the stack's gate current stalled the EN-edge transients (see the design notes). We now budget 65 nA at ff and 100 C.
     - Row power_down_current reads 16.8, 4.1 and 65.1 nA at tt, slow_cold and fast_hot at 100 C in the CI run, and at most 65.1 nA at the crossings.
   * - C3
     - The PMOS strings raise the load on the PTAT master gate from about 17 to 57 unit gates, which moves the master gate pole from 474 to 204 kHz at tt, below three times the loop crossover.
     - minor
     - None at the time, since pole splitting by the Miller capacitor hid most of it. The Miller capacitor is gone since D1 to D5, and the loops set their crossing below the master gate pole with a grounded capacitor.
     - Rows ptat_loop_pm and ctat_loop_pm read 68.6, 70.1 and 67.6 degrees (PTAT) and 60.5, 63.2 and 70.6 degrees (CTAT) at tt, slow_cold and fast_hot in the CI run, with the core extracted, and at least 55 degrees at the crossings.
   * - C4
     - ``en_level`` measured only at EN of 0.7 VDD and VDD, with the old 0.3 to 0.7 V running window, so a circuit with a dead CTAT loop (VREF near 0.31 V) would pass, and the steps down to 0.3 VDD and back were never checked.
     - minor
     - ``en_level`` now needs VREF inside 0.45 to 0.55 V with EN at VDD, VREF below 0.05 V with EN at 0.3 VDD, and takes the larger shift of the 0.7 VDD levels before and after the steps.
     - Rows en_high_level and en_mid_level in the CI run, as in R17.
   * - C5
     - The estimated wire loads of the master gates were removed from the top level, so a schematic-only run of the core lacks them.
     - minor
     - None. The sign-off simulates the extracted core, which carries 475 fF on ptat_mg and 184 fF on ctat_mg, and a schematic run is only a design aid.
     - Every row of ``signoff/havenref.toml`` in the CI run uses the extracted core.

Cases that the reading worked through without a fault: the sink bias over 30 corner points (one sink 3.7 to 15.2 nA against a running sense copy of 0.19 to 0.34 uA), the follower headroom at 12 corners (worst feed source-drain voltage 0.215 V), the string ratios (within 0.7 %, 1.1 % at fs and hot), the Schmitt trip points, start-up with EN toggled during the injector pulse and during settling, supply ramps of 0.2 and 2 ms with EN tied to VDD, and the started test of the benches (an injector's off current of 28 pA at ff and 100 C against the 10 nA threshold).

Review of the compensation change
---------------------------------

The grounded compensation capacitor of R13 changes both loops, so it was reviewed as the plan was: a reader who had no part in it got the specification, the plan and the diff of the OTA, the ``psr`` bench and the configuration, worked cases through it by hand and with two small decks on the PDK's devices, and reported the faults below. The fixes and the runs that cover them are ours.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - One 100 by 100 um MIM device is 10000 um2, and the PDK allows at most 5625 um2 in one MIM device (MIM.g), so each OTA would break a foundry rule once drawn.
     - major
     - Two 71 by 71 um MIM devices in parallel (15.1 pF at typical). Phase margins and rejection moved by less than 0.3 degrees and 0.1 dB.
     - ``signoff sim`` of ``stability`` and ``psr`` on commit 8858d7e. The OTA is not drawn, so no DRC runs on it.
   * - D2
     - The diff did not show that ``psr`` prints ``psrr_worst_db`` on its running path, so the new row might have no figure.
     - none (not a fault)
     - None needed. The bench prints it from the largest VREF gain between 10 Hz and 10 MHz, and the change also forces it to 0 when the circuit is not running.
     - Row psr_all_frequencies in the CI run of commit e0905a1.
   * - D3
     - The 10 pF load and R2 put a pole at 58 to 70 kHz on VREF, which hides supply gain above 1 MHz. A lighter load on VREF would show more ripple there.
     - minor
     - None. The specification holds the rejection with 10 pF on VREF, and the datasheet gives the PSR curve at that load.
     - Datasheet PSR curve.
   * - D4
     - The plan still describes Miller compensation (its sizing rule, a crossing of 150 to 300 kHz, and a start-up that recharges the Miller capacitor), and the new capacitors take about 20000 um2 outside the drawn core. At slow_cold the CTAT crossing (426 kHz) lies above the Rz zero (343 kHz at wcs), so that loop relies on the zero.
     - minor
     - The compensation here supersedes the plan's. The loops keep 68 to 78 degrees (PTAT) and 77 to 89 degrees (CTAT) at the three corners and the twelve crossings, with gain margins of 23 dB or more at the three corners.
     - Rows ptat_loop_pm and ctat_loop_pm read 73.2, 76.1 and 71.9 degrees (PTAT) and 85.0, 84.8 and 85.7 degrees (CTAT) in the CI run of commit e0905a1, and ``signoff sim`` of ``stability`` at the twelve crossings on commit 8858d7e.
   * - D5
     - The injector lets go at a few nanoamperes, and the OTA must then charge three times the old capacitance from a tail current that grows with the loop. Found in our own runs after the reading: with EN tied high, VREF settled 80.6 us after the supply ramp at ss, 1.0 V and 100 C, against 14.9 us before the change. ``power_down`` checked for a running circuit at 50 to 60 us and failed there.
     - major
     - A supply detector in the enable block holds en_on low until VDD has passed 0.34 to 0.74 V over the corners, so a ramp with EN tied high starts the loops as an EN edge does. The detector adds 0.2 to 0.35 us to the wake-up from EN at the three corners. ``power_down`` checks at 140 to 150 us, and the ``power_on_ramps`` bench holds ramps of 1 us to 1 ms.
     - ``power_on`` at -20 and 100 C on commit 8858d7e: 16.4 and 38.6 us at tt, 23.0 and 80.6 us at slow_cold, 14.1 and 27.2 us at fast_hot. Row startup (VREF checked 70 us after a 20 us ramp) reads 1 at -20 and 100 C at the three corners, and power_down_current 16.8, 4.0 and 65.1 nA, in the CI run of commit e0905a1. At fs, 1.0 V and 100 C the ramp start had not settled 70 us after the ramp in ``make crossings`` on commit 1af84ce, which row crossing_ramp_start of ``signoff/havenref_crossings.toml`` holds. With the supply detector that row reads 1, and rows power_on_ramp_settle and crossing_power_on read 14.0, 20.8 and 9.1 us at tt, slow_cold and fast_hot and 17.4 us at fs, 1.0 V and 100 C (``signoff sim`` on commit 03d1f0b).

Cases that the reading worked through without a fault: the passive corners of Rz and the capacitor (their product moves the zero and the crossing together), the discharge of the capacitor with EN low (under 0.5 us through Rz), the charge it needs on the EN edge (1.3 to 1.45 times the Miller capacitor's), the rejection at 1 kHz at the weakest crossing (about 44 dB), power-down current, and the noise of Rz referred to the OTA input (about 12 nV/rtHz at 10 kHz).

Review of the built specification
----------------------------------

The built specification was read as its users would run it, with runs of its own at the corners, under mismatch and at held-out sequences. The rows below are the findings that the circuit, the benches or the documents now answer. R20 to R22 (the matching of the drawn core) and R26 to R29 (the datasheet's limits, the production trim and the model's statistics) are not answered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - ``power_down`` counted the VDD current alone, at code 4. With EN low and all three TRIM pins high the macro drew 61.2 nA from VDD and 46.3 nA through the pins at fast_hot (gate current of the trim inverters' 0.3u/4u input stacks), 107.5 nA against the 100 nA of row power_down_current.
     - major
     - ``power_down`` drives every pin from its own source through 10 kOhm, steps through the eight codes with EN low, and prints the sum of the magnitudes of every source's current (VDD, EN, TRIM0 to TRIM2 and the IREF load) at every code, the largest as ``idd_na``, and each pin's current at the worst code. Each trim inverter is a stack of two 0.15u/0.13u NMOS under one 0.15u/0.5u PMOS, so a TRIM pin draws at most 0.025 nA at 100 C at either level with EN high or low.
     - Row power_down_current at every corner, in the CI run named in the README: 17.0, 4.0 and 65.9 nA at tt, slow_cold and fast_hot, code 7 the worst at fast_hot, where each TRIM pin draws 0.023 nA, EN 0.54 nA and the IREF load 0.62 nA.
   * - R19
     - With EN tied to the supply, a 20 to 60 us supply ramp at fs, 1.0 V and 100 C brought VREF to 0.45 V only 142 us after the ramp, because each injector fired once at a low supply and let go while the loop current was a few nanoamperes.
     - major
     - A supply detector in the enable block holds en_on low until VDD passes its trip (0.34 V with sf devices at 100 C up to 0.74 V with fs devices at -20 C, on a 1 ms ramp), latches, and is cleared when EN falls, so every ramp starts as an EN edge does. Reviewed as an architecture change (E1 to E4 below).
     - Own row power_on_ramp_settle (longest of ramps of 1 us, 20 us, 60 us and 1 ms, from VDD at 95 % to VREF within 1 %) and rows crossing_power_on and crossing_ramp_start at fs, 1.0 V and 100 C, in the CI run named in the README: 14.0, 20.8 and 9.1 us at tt, slow_cold and fast_hot. ``signoff sim`` on commit 03d1f0b (the same circuit): 17.4 us at fs, 1.0 V and 100 C, where crossing_ramp_start reads 1.
   * - R23
     - Row supply_current read met on a dead circuit: with the injectors wired to the enable net, ``power_up`` printed started = 0 and a supply current of 0.0345 uA.
     - minor
     - ``power_up`` prints a supply current of 1e6 uA when the run did not start.
     - The faults check runs startup_injectors_on_enable against row supply_current as well as row startup, and both entries were caught in the CI run named in the README.
   * - R24
     - The comment of the fault startup_injectors_on_enable said that the supply ramp still starts the loops, while neither the ramp nor the EN cycle does.
     - minor
     - The comment says what the fault does.
     - Read.
   * - R25
     - A temperature sweep of ``tempco`` could begin in a wrong state. At tt, sample 38, code 4 started 37 mV low at 100 C and read 671.7 ppm/C, and at fs, 1.32 V, 100 C sample 20, code 0 started 21 mV low. Both operating points came from ngspice's transient fallback, which runs 10 us by default and handed back a state before the loops had settled.
     - minor
     - The fallback runs 200 us. The post script fails a sample (TC of 1e6 ppm/C, best code -1) when any code's sweep has a second difference above 1.5e-3 of its mean, against 3.6e-4 for the largest honest bend, and the model bench stops on such a sweep.
     - Rows vref_tc, vref_tc_trimmed and best_code_range, in the CI run named in the README (every one of the 120 samples confirmed its sweeps, trimmed TC 63 to 123 ppm/C, best codes 2 to 5). ``signoff sim`` of ``tempco`` with 40 samples at tt on commit 9740623: sample 38 reads 77.2 ppm/C at code 3, and the largest code-4 TC of any sample is 113.6 ppm/C.
   * - R30
     - The design notes and the model bench described a second state of the NMOS SCCT near 0.2 uA and -10 C, where the circuit has one equilibrium.
     - minor (documents)
     - Both now describe the wrong first points as an artefact of the nested DC sweep. No opened-loop bench was kept.
     - Read.

Review of the supply detector change
------------------------------------

The supply detector of R19 changes the start-up, so it was reviewed as the plan was: a reader who had no part in it got the specification, the plan and the diff of the enable block, the supply-ramp bench and the configuration, worked cases through them, and ran decks of its own on the enable block alone (the start-up block beside it for one case). It had no core or OTA netlist, so its figures for VREF are estimates. The fixes and the runs that cover them are ours.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - The detector is cleared only when EN falls, so a dip of the supply with EN high does not re-arm it. At fs and 100 C a dip to 0.2 or 0.3 V for 10 us, or to 0 V for 1 us, left it set, so en_on followed the supply back up as in the ramp start that R19 fixed. The reader estimated from the figures of R19 that VREF could then take about 100 us.
     - major as read, none in the whole circuit
     - None in the circuit. On the whole circuit the loops recover from every dip tried well inside 50 us, because a dip leaves their nodes charged. The new ``supply_dip`` bench records it (no row), and the detector's comment says that a short dip does not clear it.
     - ``signoff sim`` of ``supply_dip`` (to 0 V for 1 and 10 us, to 0.2 V for 10 us, then 20 us back up, EN tied high) on commit 81280c5: from VDD back at 95 % to VREF within 1 %, at most 22.7 us at fs, 1.0 V and 100 C, 3.2, 2.6 and 8.9 us at tt, slow_cold and fast_hot. Scratch runs on the same circuit read 10.5 us with ss devices and wcs passives at 1.0 V and 100 C and 21.8 us with sf devices at 1.0 V and 100 C.
   * - E2
     - The trip table given to the reader was taken before the last revision of the detector, which lowered the hot trips by 0.04 to 0.06 V (tt 0.45 V, ff 0.38 V, fs 0.54 V at 100 C on a 1 ms ramp), and sf at 100 C trips at 0.34 V. At 0.3 to 0.4 V an EN step had needed 22 to 108 us at fs, 1.0 V and 100 C, and the supply-ramp bench ran no sf or ff point at 1.0 V and 100 C.
     - minor
     - The design notes give the trip table of the last revision. ``make crossings`` runs ``power_on_ramps`` at every crossing, among them ff at 1.0 V and 100 C with both passive corners and sf at 1.32 V and 100 C.
     - ``make crossings`` on commit e1ad60a (see ``doc/crossings.md``), which read 9.4 to 21.4 us from VDD at 95 % to VREF within 1 % at every crossing, 14.4 and 21.4 us for ff at 1.0 V and 100 C with bcs and wcs passives and 14.2 us for sf at 1.32 V and 100 C.
   * - E3
     - The reader found no CI corner for fs, 1.0 V and 100 C.
     - none (not a fault)
     - None needed. Rows crossing_power_on and crossing_ramp_start of ``signoff/havenref_crossings.toml`` run there in CI.
     - ``signoff sim`` of ``power_on_ramps`` and ``power_up`` at fs_hot_1v0 on commit 03d1f0b (17.4 us, started 1).
   * - E4
     - The comment said that the set detector draws no current. With EN high at ff, 1.32 V and 100 C the enable block alone drew 123 nA against 41 nA before the change, leakage of the short devices beside supply_low.
     - none
     - The comment is corrected. The supply current at tt rose by under 0.01 uA and no row is affected.
     - Row supply_current, 7.47 uA at tt in the CI run named in the README.

Cases that the reading worked through without a fault: the highest trip (fs at -20 C, 0.751 V mean, 6.5 mV sigma and 0.772 V at most over 200 mismatch samples of the detector), the added power-down current (3.2 nA at ff, 1.32 V and 100 C), operating points and DC sweeps of the supply with EN tied high at every process corner at both temperature ends (en_on always ends high), an EN edge at a settled supply (0.3 to 0.47 us later), a 1 us ramp, supply steps between 1.0 and 1.32 V in 1 ns, EN toggled during a ramp, and the loop of records in the bench.

Review of the pins and power-on landing
---------------------------------------

The landing of the pin-counted power-down and the supply detector was read and run as its users would, at the crossings between the sign-off corners and with garbled records fed to the post scripts. R38 and R39 (the datasheet's runs and the detector after a full power-off) belong to the datasheet's next revision and are not answered yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - ``tempco_post.py`` judged whatever sweep it was given. The slow_cold code 4 record cut at 20 C read 43.9 ppm/C (105.6 over the full range) with running = 1.
     - major
     - The script fails unless every code's file holds exactly the deck's grid, 100 down to -20 C in 5 C steps.
     - Tests in ``tests/test_meas.py`` on the real slow_cold record (``tests/cases/tempco_slow_cold_code4.dat``): 105.6 ppm/C in full, and the record cut at 20 C (one code or every code) and five garbled grids fail. ``tests/test_benches.py`` checks the grid against the deck.
   * - R32
     - VREF and IREF leave their windows at ss, 1.0 V and 100 C with bcs passives (0.5622 V, 1.2268 uA), a corner that no run covered, and row startup reads 0 there only because started requires VREF inside 0.45 to 0.55 V.
     - major
     - The corner ss_bcs_hot_1v0 replaces ss_bcs_cold in ``signoff/havenref_crossings.toml`` and joins ``make crossings``. The pending reasons of crossing_vref and crossing_iref give the extremes of the current circuit. There both injectors are off (2.7 pA), VREF is still (0.6 uV peak to peak) and the ramp and EN-cycle states agree within 1.4 uV (``power_up`` on commit b5f0ae9), so the loops do start. No CI row judges started there, so no pending row is needed for it.
     - Rows crossing_vref and crossing_iref at ss_bcs_hot_1v0 in CI, and ``doc/crossings.md``.
   * - R33
     - The trim ladder ran out at ff with wcs passives, 1.0 V and 100 C: nominal best code 6, and mismatch samples wanted more than 7.
     - major
     - The ladder is re-centred with the curvature term (LSB a string of four units, fixed PTAT VREF legs 2.75 units, CTAT VREF legs 4.25 units). The nominal best code lies between 2 and 5 at every crossing (``make crossings``).
     - Rows crossing_vref_tc_trimmed and crossing_best_code_range (40 samples at ff_wcs_hot_1v0) in ``signoff/havenref_crossings.toml``, and ``doc/crossings.md``.
   * - R34
     - Own row en_mid_level missed at ss with wcs passives, 1.0 V and 20 C under mismatch (5.003 and 5.005 us in two of 12 samples against 5 us). No bench ran a mid temperature there.
     - minor
     - Both injectors are 0.5u/5u (were 0.5u/8u). A 4 um injector overshot at ff with wcs passives and -20 C and took 20.6 us to settle.
     - Own row en_mid_level_warm, ``en_level`` at slow_cold and 30 C with 8 samples. On commit 4e5ed09, 12 samples read 3.22 to 3.29 us at 20 C and 3.23 to 3.30 us at 30 C.
   * - R35
     - en_high_level averaged VREF 285 to 290 us into its deck, while at ss with wcs passives, 1.0 V and 100 C the loops restarted at 260.6 us and VREF was still settling (0.737 mV of the 1 mV limit).
     - minor (bench)
     - The last 0.7 VDD step is held for 70 us and VREF is averaged over its last 10 us. The deck stops at 350 us.
     - Row en_high_level: 0.0045 mV at that crossing on commit 542c6d9 (was 0.737).
   * - R36
     - ``wakeup_post.py`` took its final value from whatever record it got (8.88 us from a record cut at 30 us) and printed 0 us with VREF up before EN rose.
     - minor (bench)
     - The script fails a record that does not end at its deck's stop (140 us for ``wakeup``, 250 us for ``power_on``) or with VREF at 50 mV or more before EN crosses half the supply.
     - Tests with records of 30, 40, 139 and 250 us and with VREF at 0.5, -0.5 and 0.06 V before the edge.
   * - R37
     - ``en_level_post.py`` printed a met 0 us for a run in which no injector fired, and 1.8 us for a record cut at 30 us.
     - minor (bench)
     - The script fails a record that does not end at 350 us, or in which either injector has no pulse starting between 5 and 60 us, after the first EN rise.
     - Tests with no injector pulse, one injector missing the first rise (either loop), and records of 30, 300 and 400 us.
   * - R40
     - With EN tied high, a 1 ms supply ramp stops ngspice with "timestep too small" near the supply detector's trip when the transient takes steps of 1 us or more.
     - minor (use)
     - None in the circuit. The stop does not come from the TRIM pins: it follows the fast flip of the detector latch and of the injector decisions, and ngspice retries a failed step from a diverged iterate. Capacitance on the pins (150 fF), on supply_ok, on en_on and on every small node did not remove it (design notes). Every run with a maximum step of 0.5 us completes, and so does ngspice's default step with a 0.2 us print step, at 0 Ohm, 1 kOhm and 10 kOhm on the pins.
     - Scratch runs on commits 779845e and b5f0ae9 (50 cases at tt, 30 over three corners at 0.5 us). The datasheet's power-on section states the maximum step that an integrator's run needs.
   * - R41
     - The datasheet kept pre-hinge figures (43 nA and 10.7 mV with IREF at VDD, a 2 % trim step), and the README claimed rows that ``make crossings`` did not run.
     - minor (docs)
     - Figures withdrawn, claim narrowed.
     - Datasheet and README.
   * - R42
     - With ss devices, bcs passives and 100 C the hinge feed left saturation below 1.1 V: 13.08 mV/V (14.93 at code 7).
     - major
     - Cascodes and their diodes at a twentieth of the sink density.
     - Row crossing_line_regulation, 7.68 mV/V.

Review of the curvature term
----------------------------

The curvature term changes the core, so it was reviewed as the plan was: a reader who had no part in it got the specification, the plan, the diff of the core netlist and the designer's summary of its figures, worked cases through the hinge section, and ran decks of its own on that section with ideal loops. Its figures are estimates for the hinges alone. The sinks it read were the first thin-oxide ones, without a cascode. The fixes and the runs that cover them are ours.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Each sink's drain sits one PMOS diode below VDD while its bias diode stays at 0.34 V. At tt and 100 C the hinge current into VREF rose from 65.5 to 72.4 nA from 1.0 to 1.32 V, 5.6 mV/V of line regulation from the hinges alone, and the crossings moved about 5 K colder at the high supply.
     - major
     - Each sink is cascoded from a second diode pair fed by the same PTAT unit. On the whole circuit without the cascode, row line_regulation read 9.27 mV/V at fast_hot (was 3.50) and the best code at fs moved from 5 at 1.0 V to 4 at 1.32 V. With it, 5.28 mV/V at fast_hot, 3.80 at tt, and code 5 at both fs supplies (scratch copy of commit 95ef02c, ``--schematic``).
     - Row line_regulation at the three corners; ``make crossings``.
   * - K2
     - The hinge strings add 34 unit gates (5.0 pF at tt) to ctat_mg. By hand scaling the reader put the CTAT loop margin at slow_cold at 40 to 52 degrees against 45.
     - major as read
     - None needed. The stability bench on the whole circuit reads the CTAT margin 63.3 degrees at tt and higher at slow_cold and fast_hot (69.9 degrees at most), because the loop's unity-gain frequency rises less at slow_cold than the hand scaling assumed. Narrow single hinge sources were not used, since a narrow leg moves its ratio across the corners (design notes, "Narrow trim legs").
     - Rows ptat_loop_pm and ctat_loop_pm at the three corners and ``make crossings``.
   * - K3
     - With EN low the hinge nodes are not clamped, and the sinks' leakage flows through the hinge diodes, whose copies put 3.9 nA into VREF and 1.9 nA into IREF at ff, 1.32 V and 100 C (12.4 nA in the hinge section).
     - minor
     - Not fixed. The thin sinks are 0.3u/10u and cascoded, which brought the power-down current at fast_hot to 73.1 nA (65.9 nA before the term, limit 100). Clamping the hinge nodes needs the enable nets in the core and is left for the drawing of the macro.
     - Row power_down_current at the three corners.
   * - K4
     - The nominal ratios (sink I_P/2, strings c_k) leave the hinge currents off by up to 5.8 mV of VREF at ff and 1.32 V, because the sink carries 5 % more than I_P/2.
     - minor
     - The model does not use nominal ratios. It measures the hinge currents into VREF and IREF at the corner with both masters at the model's operating point, hinges free against held.
     - Row model_agreement at the three corners.
   * - K5
     - The change touched only the netlist, so LVS of the drawn core would fail and every figure was schematic only. The hinge NMOS had no matched placement.
     - major if landed alone
     - ``layout/scct_core.py`` places every new device: each hinge's diode units interleaved with their copies in a row of their own, its two CTAT strings side by side, and the bias and cascode diodes and the cascoded sinks in a fourth NMOS row with the diode pairs at its ends. The core is 200.9 by 148.3 um (29795 um2, goal 30000). The hinge NMOS are not in common centroid, which comes with the matching repairs of the next drawing.
     - ``signoff run signoff/scct_core.toml`` (drc, lvs, the V_PTAT row, the area goal and the layout fault), and every row of ``signoff/havenref.toml`` on the extracted core.
   * - K6
     - The summary's figures came from thick-oxide sinks, and eight samples a corner cannot show the tails that the trim range needs. Over 200 samples of the hinge section alone at tt the best code moved in 4 and the TC at the best code reached 65 ppm/C.
     - minor
     - Every row was run again on the thin-oxide cascoded sinks.
     - Rows vref_tc_trimmed and best_code_range (40 samples at tt, slow_cold and fast_hot) and crossing_vref_tc_trimmed and crossing_best_code_range (40 samples at ff_wcs_hot_1v0) in CI.
   * - K7
     - The hinges follow the PMOS threshold corner through V_CTAT, so their crossings sit near 15, 55 and 90 C at tt but -15, 25 and 60 C at ff and above 40 C at ss. The gain in TC is largest at tt, and one 90 ppm/C code step leaves up to 45 ppm/C of slope.
     - note
     - None. ``doc/crossings.md`` gives the TC at the best code at every crossing, every one within 150 ppm/C. The largest second difference of any code's sweep at any crossing is 6.1e-4 of the mean, under half of the solver-artefact limit of ``tempco_post.py``, which stays as it is.
     - ``make crossings``.

Cases that the reading worked through without a fault: headroom at ss, 1.0 V and -20 C (hinge_bias at 0.40 V, every sink and string saturated while its hinge is on), the resistor corner (a 15 % change of every current moves the hinge term in VREF by at most 0.46 mV, so the rppd TC still cancels), the IREF copies (exactly half of the VREF copies at every corner and supply), a dead PTAT loop (every hinge off, nothing fed back, no second operating point), settling after a step of the master currents (within 0.2 mV in 6 us), supply rejection through the high-impedance hinge node near its crossing (no peak from 10 Hz to 1 MHz), the leg ratios of the ladder, and the added gate area. The reader did not simulate the whole core or macro, the real start-up, a loop gain, noise or extracted parasitics.
