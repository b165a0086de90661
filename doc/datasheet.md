# havenref datasheet

havenref is a power-gated voltage and current reference for IHP SG13G2. It gives VREF near 0.5 V and IREF near 1 uA, sourced into a node held near 0.6 V, from a 1.0 to 1.32 V supply between -20 and 100 C. EN low removes all bias. Three trim pins set the share of the PTAT term, which sets the temperature coefficient of both outputs.

The core is built from self-cascode composite transistors (SCCT). A stack of two NMOS SCCTs in weak inversion makes the PTAT voltage and a PMOS SCCT makes the CTAT voltage. Each voltage is forced across an rppd resistor by its own loop (a five-transistor OTA and an NMOS stage, with the compensation capacitor returned to VSS), and the two loop currents are mirrored by PMOS legs into the output resistor R2, which sets VREF, and into the IREF output. Because R1, R2 and R3 are the same rppd unit, the resistor TC cancels in VREF. A start-up injector per loop fires while its loop current is below a biased sink.

## Block diagram

```
 EN --------> Schmitt --> enable --> loop switches, gate clamps, start-up injectors
 TRIM0..2 --> trim -----> switches of the PTAT trim legs

 PTAT loop: NMOS SCCT, R1 --> OTA --> NMOS stage --> PTAT master ==> PTAT legs and trim legs --+
                                                                                               +--> VREF --- R2 --- VSS
 CTAT loop: PMOS SCCT, R3 --> OTA --> NMOS stage --> CTAT master ==> CTAT legs ----------------+
                                                                                               +--> IREF --> load near 0.6 V
 (==> PMOS mirror from VDD)
```

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.0 to 1.32 V |
| VSS | ground | |
| EN | input | high runs the reference, low removes all bias. Schmitt input with about 150 fF. |
| TRIM0, TRIM1, TRIM2 | input | trim code, TRIM2 the most significant bit. The nominal code is 4 (TRIM2 high). Each pin draws under 0.03 nA at 100 C at either level, with EN high or low. |
| VREF | output | about 0.5 V with an output resistance of about 250 kOhm, for a high-impedance load and up to 10 pF |
| IREF | output | about 1 uA sourced into a node held near 0.6 V |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage VDD | 1.0 | 1.2 | 1.32 | V |
| Temperature | -20 | 27 | 100 | C |
| Capacitance on VREF (simulated) | | 10 | | pF |
| IREF load voltage | 0 | 0.6 | VDD - 0.27 | V |

## Electrical characteristics

The figures below come from ngspice runs of the whole circuit with the SCCT core extracted from its layout (capacitance only) and the other blocks as schematics with estimated wire loads, except the rows whose source is the model. Typical is the tt corner (1.2 V, 27 C). Min and max are the lowest and highest values over the three sign-off corners: tt, slow_cold (ss, 1.0 V, -20 C, wcs resistors and capacitors) and fast_hot (ff, 1.32 V, 100 C, bcs). The trim code is 4, the TRIM pins are driven through 10 kOhm, VREF carries 10 pF, and IREF flows into 0.6 V, unless the conditions say otherwise. The runs are "corners" and "spread" of commit dc992c5 and "model" of commit 77a9d57. `doc/datasheet_runs.md` lists their command lines and every figure they printed.

Note that these runs came before the curvature hinges, the re-centred trim ladder and the shorter start-up injectors, and the table has not been run again on the circuit that now ships, except the rows marked sign-off. Those come from `signoff run signoff/havenref.toml` on commit 49a0fbe, whose figures the README gives for every row of the specification, and the sections below that name the sign-off run use its figures.

| Parameter | Conditions | Min | Typ | Max | Unit | Run and bench | Source |
|---|---|---|---|---|---|---|---|
| VREF | | 0.4585 | 0.5072 | 0.5428 | V | corners, power_up | extracted core |
| VREF spread, 3 sigma over mean | mismatch, 40 samples a corner, 1.0 V | 2.62 | 2.80 | 3.09 | % | spread, spread | extracted core |
| VREF spread, 3 sigma over mean | mismatch, 1000 samples a corner, 1.0 V | 2.99 | 3.11 | 3.28 | % | model, model | model |
| Samples that meet 150 ppm/C at their own best code | 1000 samples a corner, 1.0 V | 100 | 100 | 100 | % | model, model | model |
| VREF TC, box method, -20 to 100 C | best code (3, 3, 4 at tt, slow_cold, fast_hot) | 74.7 | 78.1 | 100.0 | ppm/C | corners, tempco | extracted core |
| VREF TC, box method, -20 to 100 C | code 4 | 96.7 | 96.7 | 105.6 | ppm/C | corners, tempco | extracted core |
| Model against transistors on VREF | best code, -20 to 100 C, 1.0 V | 0.25 | 0.38 | 0.38 | mV | model, model | model and extracted core |
| Trim step error of VREF | 27 C, 1.0 V | 0.017 | 0.022 | 0.032 | LSB | model, model | model |
| VREF line regulation | VDD 1.0 to 1.32 V | 3.64 | 3.64 | 4.95 | mV/V | sign-off, line_reg | extracted core |
| VREF line regulation | VDD 1.0 to 1.32 V, worst of the eight codes (code 7) | 4.65 | 4.65 | 5.86 | mV/V | sign-off, line_reg | extracted core |
| VREF supply rejection | 1 kHz | 42.2 | 52.4 | 52.4 | dB | corners, psr | extracted core |
| VREF supply rejection | 100 kHz | 24.2 | 25.7 | 25.7 | dB | corners, psr | extracted core |
| VREF supply rejection, worst | 10 Hz to 10 MHz | 24.1 | 25.7 | 25.7 | dB | corners, psr | extracted core |
| VREF output resistance | 10 nA drawn | 228 | 249 | 270 | kOhm | corners, vref_load | extracted core |
| VREF shift with a load to VSS | 10 MOhm | -14.3 | -12.3 | -10.2 | mV | corners, vref_load | extracted core |
| VREF shift with a load to VSS | 1 MOhm | -115.7 | -101.3 | -85.3 | mV | corners, vref_load | extracted core |
| VREF noise density | 1 kHz | 1154 | 1154 | 1195 | nV/rtHz | corners, noise | extracted core |
| VREF noise density | 100 kHz | 239 | 265 | 285 | nV/rtHz | corners, noise | extracted core |
| VREF noise | 10 Hz to 10 MHz | 166 | 173 | 183 | uV rms | corners, noise | extracted core |
| IREF | | 0.989 | 1.009 | 1.009 | uA | corners, power_up | extracted core |
| IREF TC, box method, -20 to 100 C | best code for VREF | 154 | 184 | 197 | ppm/C | corners, tempco | extracted core |
| IREF change with supply | VDD 1.0 to 1.32 V | 0.94 | 0.94 | 1.34 | %/V | sign-off, line_reg | extracted core |
| IREF compliance, highest load voltage | IREF within 1 % of its value at 0.6 V | 0.795 | 0.954 | 1.055 | V | corners, iref_compliance | extracted core |
| IREF compliance, lowest load voltage | IREF within 1 % of its value at 0.6 V | 0 | 0 | 0 | V | corners, iref_compliance | extracted core |
| Supply current | EN high | 7.00 | 7.46 | 7.96 | uA | corners, power_up | extracted core |
| Supply current | EN low, 100 C, every pin counted, worst code | 5.2 | 20.3 | 76.8 | nA | sign-off, power_down | extracted core |
| Wake-up time | EN crossing VDD/2 to VREF within 1 % | 8.5 | 13.3 | 20.8 | us | corners, wakeup | extracted core |
| Power-on time | EN tied to VDD, from VDD at 95 % to VREF within 1 %, worst of ramps of 1 us to 1 ms | 10.6 | 12.5 | 18.3 | us | sign-off, power_on_ramps | extracted core |
| PTAT loop phase margin | | 71.9 | 73.2 | 76.1 | deg | corners, stability | extracted core |
| CTAT loop phase margin | | 84.8 | 85.0 | 85.7 | deg | corners, stability | extracted core |

The power-down current is taken at 100 C with the process and supply of each corner, where the specification states it, as the sum of the currents of every source (VDD, EN, each TRIM pin and the IREF load) at the worst of the eight codes. The line regulation rows are taken at 1.0 and 1.32 V whatever the corner's supply. The model runs at 1.0 V here, to match the supply of the transistors' spread run, and its spread is taken at the temperature of each corner as theirs is.

## Typical curves

![VREF against temperature at every trim code, tt](curves/vref_temp_tt.png)

![VREF against temperature at every trim code, slow_cold](curves/vref_temp_slow_cold.png)

![VREF against temperature at every trim code, fast_hot](curves/vref_temp_fast_hot.png)

![IREF against temperature at code 4](curves/iref_temp.png)

![VREF supply rejection](curves/psr.png)

![VREF change against supply](curves/line_reg.png)

![Wake-up from EN into 10 pF](curves/wakeup.png)

![VREF histogram of mismatch samples at 1.0 V](curves/vref_spread.png)

![VREF histogram of the model's mismatch samples against the transistors'](curves/vref_spread_model.png)

![IREF against the voltage of its load](curves/iref_compliance.png)

![VREF noise density](curves/noise.png)

The layout of the SCCT core is in `doc/scct_core_layout.png`.

![SCCT core layout](scct_core_layout.png)

## Application notes

### Loading VREF

VREF is the top of R2, fed by the PMOS mirror legs, so its output resistance is R2 itself, 228 to 270 kOhm over the corners. VREF must therefore drive only a high-impedance load, such as a MOS gate or the input of a buffer. A resistive load R to VSS pulls VREF down by about VREF x Rout / (Rout + R): 10 to 14 mV for 10 MOhm and 85 to 116 mV for 1 MOhm (corners run, vref_load). To stay within 0.1 % of VREF, a DC load must be above about 250 MOhm, including leakage. A load that draws current needs a buffer.

The capacitance on VREF forms a pole with R2, near 64 kHz with the 10 pF used in every bench. It filters the loop noise and the supply ripple above that frequency, and it sets the tail of the wake-up. Only 10 pF has been simulated.

### IREF compliance

IREF stays within 1 % of its value at 0.6 V from VSS up to a load voltage of 0.795 V at slow_cold (1.0 V supply), 0.954 V at tt (1.2 V) and 1.055 V at fast_hot (1.32 V), so the node that takes IREF must stay at least 0.27 V below VDD. The low end is the end of the sweep. At VSS, IREF is 0.4 to 1.0 % above its value at 0.6 V because of the output resistance of the mirror legs, the most at slow_cold. Inside the range VREF moves by less than 0.05 mV.

Above the range the IREF legs leave saturation, and IREF falls to zero just below VDD and reverses at VDD. The IREF node then also disturbs VREF. The trim legs of a bit that is off keep their sources on the switch node, which they share with the VREF trim legs of that bit, so current flows back from the IREF node through them into R2. With the IREF node at VDD, current flows back into the IREF pin and raises VREF by that current times R2.

### Noise

The VREF noise density is 1.15 to 1.2 uV/rtHz at 1 kHz and 239 to 285 nV/rtHz at 100 kHz. Below a few kHz it falls as flicker noise does, a decade in density over two decades of frequency. It lies between 0.46 and 0.76 uV/rtHz from 3 kHz to 30 kHz at tt and rolls off above the pole of R2 with the capacitance on VREF. The integral from 10 Hz to 10 MHz is 166 to 183 uV rms, with about half of the power between 10 kHz and 100 kHz and a sixth below 1 kHz (tt). More capacitance on VREF should lower the wideband part at the cost of wake-up time, which has not been simulated, and it leaves the flicker part below 1 kHz as it is.

These figures come from `.noise`, in which the kit's rppd resistors make both thermal and flicker noise (a single unit matches 4kTR within 0.01 %, see `doc/design_notes.md`).

### Power-down and wake-up

With EN low both loops are open, the mirror gates are clamped to VDD and the NMOS stage gates to VSS, so the macro draws 5.2 to 76.8 nA at 100 C with every pin counted at the worst trim code (`power_down` in the sign-off run), the largest at fast_hot, and 4.91 to 16.77 nA at 27 C (`signoff sim` of `power_down` at 27 C on commit adfc553, where at tt and slow_cold the current was still falling by about 0.14 nA when it was read). At fast_hot the start-up block carries about 23 nA, the enable block 22 nA and the core 15 nA (an operating point with EN low, see `doc/design_notes.md`). No mirror leg feeds R2, so VREF falls to VSS through R2 with a time constant of R2 times the VREF capacitance (about 2.5 us with 10 pF). IREF falls below 1 nA. The TRIM pins may stay driven in power-down.

When EN rises, VREF is within 1 % of its final value after 11.3 to 18.6 us into 10 pF, the longest at slow_cold (`wakeup` in the sign-off run). The benches drive EN and the TRIM pins with full logic levels through 10 kOhm.

With EN tied to VDD, a supply detector holds the loops off until VDD has passed its trip (0.34 to 0.74 V over the process corners and temperatures), so every supply ramp starts as an EN edge does. From VDD reaching 95 % of its final value, VREF is within 1 % after at most 10.6 to 18.3 us, the worst over ramps of 1 us, 20 us, 60 us and 1 ms at the three corners, and 15.3 us with fs devices, 1.0 V and 100 C (`power_on_ramps` in the sign-off runs of `signoff/havenref.toml` and `signoff/havenref_crossings.toml` on commit 49a0fbe). A top-level transient of a supply ramp with EN tied high needs a maximum time step of 0.5 us or less through the detector's trip: with steps of 1 us or more ngspice can stop there with "timestep too small", because the detector and the injector decisions flip within a microsecond (see the design notes). A dip of the supply with EN high does not reset the detector, and the loops then recover from the state that the dip left: after a dip to 0 V for 1 or 10 us or to 0.2 V for 10 us, VREF is within 1 % at most 22.7 us after VDD is back at 95 % (`supply_dip` on commit 81280c5, fs devices at 1.0 V and 100 C the slowest).

### Choosing the trim code

Each code step adds a quarter of a PTAT mirror unit to VREF and IREF and moves the VREF TC by about 90 ppm/C. The trim therefore sets the TC, not the value, and the code with the smallest TC is the one whose VREF changes least over temperature. At the sign-off corners this is code 4 at tt and slow_cold and code 3 at fast_hot, with 24.4, 49.5 and 44.5 ppm/C there (sign-off run, tempco), and the nominal best code lies between 2 and 5 at every crossing (`doc/crossings.md`). Three curvature hinges lift the hot end of VREF, so the remaining TC is set mostly by the rounding of the trim step. Today a user picks the code by sweeping the eight codes over temperature on the part, and keeps the code whose VREF changes least between -20 and 100 C.

The Python model in `model/` gives the same best code as the transistors at the three corners, from block simulations alone, and tracks VREF within 0.15 mV over temperature at that code (sign-off run). Over 1000 model samples of mismatch a corner, every sample meets 150 ppm/C at its own best code, and the ladder of the eight codes rises in even steps, within 0.075 LSB.

A production trim search is planned for a later revision.

## Known limitations

- The IREF node must stay inside its compliance range, because above it current flows back into R2 and raises VREF.
- VREF follows the PMOS threshold through the CTAT term, so at the crossings of device and passive corners it leaves the 0.45 to 0.55 V window of the specification. Over 1.0 and 1.32 V and -20 to 100 C it reads from 0.4420 V with ff devices and wcs passives (1.0 V, -20 C) to 0.5521 V with ss devices and bcs passives (1.32 V, 60 C), and IREF from 0.7906 uA (ff, wcs, 1.0 V, 100 C) to 1.2202 uA (ss, bcs, 1.32 V, -20 C), against 0.8 to 1.2 uA. Three recorded attempts did not close this, and it stays on the project's pending list with those figures (`doc/crossings.md`, runs of commit 49a0fbe).
- The VREF noise of 1.15 uV/rtHz at 1 kHz is mostly flicker noise, and no row of the specification bounds it.
- The two OTA compensation capacitors (15 pF each, 20000 um2 in all) are outside the drawn core, and only the core has been laid out.
