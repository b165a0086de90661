Design review
=============

The plan was reviewed before any circuit was built, by reading it against the specification and working concrete cases by hand. A second reading added the cases S1 and S2, and a reading of the first cut, with runs at the corners, the crossings and under mismatch, added R11 to R17. The table keeps each fault, the fix now in the circuit, and the run that covers it. The figures of R1 to S2 are from the CI run of the first cut (commit 23af3b8, schematic with estimated wire loads); the current figures of those rows are in the README. The figures of R11 to R17 are from the CI run named in the README, with the SCCT core extracted, or from the run that the row names.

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
