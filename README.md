# havenref

havenref is a power-gated voltage and current reference macro for a SerDes bias tree, in IHP SG13G2. It gives a trimmed VREF near 0.5 V and IREF near 1 uA into a load held at 0.6 V, and it removes all bias when EN is low.

The core is built from self-cascode composite transistors (SCCT). A stack of two NMOS SCCTs in weak inversion makes the PTAT voltage, and a PMOS SCCT in an n-well of its own makes the CTAT voltage. Each NMOS SCCT gate is driven from its upper drain by a source follower, so the upper devices stay saturated at every corner. Each voltage is forced across an rppd resistor by its own loop: a PMOS-input five-transistor OTA drives an NMOS common-source stage, which sinks the current of a diode-connected PMOS master that every leg mirrors. The PTAT and CTAT legs sum into an rppd output resistor, so the resistor TC cancels in VREF. Three trim bits switch extra PTAT legs into VREF and IREF. Every leg is built from one 2u/8u PMOS unit, with series strings of units for the fractions. Each loop has a start-up injector that fires while a copy of its master current is below a biased sink, with two to one hysteresis, and EN enters through a Schmitt trigger. A supply detector holds the internal enable low until VDD has passed about 0.35 to 0.75 V, so that a supply ramp with EN tied high starts the loops as an EN edge does. EN low opens both loops and clamps their gates.

## Block diagram

```
 EN --> Schmitt -----+
                     NOR --> enable --+-- loop switches (o1 to cg), cg clamps to VSS, mg clamps to VDD
 supply detector ----+                +-- en_on, en_off --> startup: sense copy against sink, one injector per loop
 TRIM0..2 --> trim ------------> switched PTAT strings into VREF and IREF

 PTAT LOOP                                    CTAT LOOP
 NMOS SCCT -- ptat_v --> OTA --o1--cg-->      PMOS SCCT -- ctat_v --> OTA --o1--cg-->
 (followers on its gates)        |
 R1 ------- ptat_r ----> OTA      |           R3 ------- ctat_r ----> OTA      |
  ^                      NMOS stage            ^                      NMOS stage
  |                          |                 |                          |
  +-- leg <-- PTAT master (ptat_mg)            +-- leg <-- CTAT master (ctat_mg)

 PTAT legs + CTAT legs --> VREF --> R2 --> VSS        (10 pF load)
 PTAT legs + CTAT legs --> IREF                        (load near 0.6 V)
```

| Block | File | Job |
|---|---|---|
| scct_core | `circuit/scct_core.sp` | both SCCTs with the NMOS gate followers, both PMOS masters and every mirror leg; drawn by `layout/scct_core.py` |
| ota | `circuit/ota.sp` | PMOS-input OTA and NMOS stage, compensated by 15 pF and 26 kOhm from the stage gate to VSS, one per loop |
| res_bank | `circuit/res_bank.sp` | R1, R2 and R3 as chains of identical rppd units (typed out by `circuit/res_bank.py`) |
| trim | `circuit/trim.sp` | inverters and source switches of the three trim bits |
| startup | `circuit/startup.sp` | shared sink bias, and a sense copy, two sinks, a decision and an injector per loop |
| enable | `circuit/enable.sp` | EN Schmitt input, supply detector, buffers, loop switches and clamps |
| havenref | `circuit/havenref.sp` | top level: instances and estimated wire loads |

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.0 to 1.32 V |
| EN | input | high runs the reference, low removes all bias; Schmitt input, rising trip 0.52 to 0.59 VDD, falling trip 0.38 to 0.45 VDD, 150 fF |
| TRIM0, TRIM1, TRIM2 | input | trim code, TRIM2 the most significant bit; the nominal code is 4 |
| VREF | output | about 0.5 V, for a load of up to 10 pF |
| IREF | output | about 1 uA, sourced into a node near 0.6 V |

## Results

The figures below were printed by the sign-off step of the CI run `.ci/run` on a clean clone of commit e1ad60a (signoff 1.6c, 25 Dec 2026), made while `make crossings` shared the machine. Its verdict for `signoff/havenref.toml` was SIGNOFF FAIL, because the `model` bench stopped at slow_cold on a block-sweep point 0.27 mV off its solution (see the design notes), which left rows model_agreement and trim_dnl without a figure there and the fault trim_switch_gates_crossed with nothing to catch. Every other row was met, and the other three faults were caught, both entries of startup_injectors_on_enable among them. `make test` stopped there, so the crossing and core configurations were not run by it. The two model rows are therefore from `signoff sim` of `model` at each corner on commit 7b5f906, which runs the model's block decks with a gmin of 1e-15 S. Commit 7b5f906 changes no circuit from e1ad60a, and its other bench changes (the operating point of `psr`, which printed the same figures at the three corners, and the supply-ramp clock, which starts at the same edge on a monotonic ramp) leave the rows as they are. A CI run on a clean clone of 7b5f906 ended SIGNOFF PASS for `signoff/havenref.toml` (26 of 26 spec items in 1929 s, with the same model figures, and 4 of 4 faults) and SIGNOFF OPEN for `signoff/havenref_crossings.toml`, where only rows crossing_vref and crossing_iref of `signoff/pending` fail. `signoff/scct_core.toml` ended SIGNOFF PASS, and `.ci/run` exited 0 after 2370 s in `make test` (39.5 minutes, above the 30 minutes we aim at, most of it in the 120 mismatch samples of `tempco`). The SCCT core is simulated as extracted from its layout (capacitance only), and the other blocks as schematics with estimated wire loads. Figures are at the nominal trim code unless a row says otherwise. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.0 V, -20 C, wcs resistors and capacitors) and fast_hot (ff, 1.32 V, 100 C, bcs). Later commits that touch only documents leave them unchanged.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| VREF (V) | 0.475 to 0.525 at tt, 0.45 to 0.55 elsewhere | 0.5072 | 0.5428 | 0.4585 |
| IREF (uA) | 0.95 to 1.05 at tt, 0.8 to 1.2 elsewhere | 1.009 | 0.989 | 1.000 |
| Start-up after a ramp and an EN cycle, -20 and 100 C | every run | yes | yes | yes |
| Supply current (uA) | at most 25 at tt | 7.47 | | |
| PTAT loop phase margin (deg) | at least 45 | 73.2 | 76.1 | 71.9 |
| CTAT loop phase margin (deg) | at least 45 | 85.0 | 84.8 | 85.7 |
| VREF TC at the best code (ppm/C) | at most 150 | 78.2 (code 3) | 74.7 (code 3) | 100.1 (code 4) |
| VREF 3-sigma spread at 1.0 V, 40 samples (%) | at most 8 | 2.80 | 2.62 | 3.25 |
| Samples that start, 40 at 1.0 V | all 40 | 40 | 40 | 40 |
| Trimmed VREF TC of 40 samples (ppm/C) and their best codes | at most 150, codes 1 to 6 | 71 to 91, codes 3 to 4 | 63 to 78, codes 2 to 3 | 92 to 123, codes 4 to 5 |
| Line regulation, 1.0 to 1.32 V (mV/V) | at most 10 | 2.66 | 3.89 | 3.50 |
| PSR at 1 kHz (dB of rejection) | at least 26 | 52.4 | 42.2 | 47.3 |
| Least PSR from 10 Hz to 10 MHz (dB of rejection) | at least 10 (own row) | 25.7 | 24.1 | 25.6 |
| Wake-up to 1 % into 10 pF (us) | at most 50 | 13.5 | 21.1 | 8.8 |
| Power-on with EN tied high, worst of ramps of 1 us to 1 ms (us) | at most 50 (own row) | 14.0 | 20.8 | 9.1 |
| Power-down current at 100 C, every pin, worst code (nA) | at most 100 | 17.0 | 4.0 | 65.9 |
| Model against transistors on VREF (mV) | at most 2 | 0.28 | 0.25 | 0.20 |
| Trim step error of the model's ladder at 27 C (LSB) | at most 0.5 (own row) | 0.015 | 0.032 | 0.018 |
| Upper NMOS SCCT drain-source voltage (mV) | at least 130 (own row) | 417 | 596 | 190 |
| V_PTAT change for twice the SCCT current (mV) | at most 25 (own row) | 12.9 | 9.3 | 20.2 |
| VREF shift with EN at 0.7 VDD (mV) | at most 1 (own row) | 0.0016 | 0.0816 | 0.0025 |
| Longest injector run with EN between the rails (us) | at most 5 (own row) | 2.26 | 4.87 | 1.40 |

The power-down current is the sum of the currents of every source (VDD, EN, each TRIM pin through 10 kOhm, and the IREF load) at the worst of the eight trim codes, code 7 at tt and fast_hot. At fast_hot VDD carries 64.7 nA of it, EN 0.54 nA, IREF 0.62 nA and each TRIM pin 0.023 nA. It stays above the 50 nA we aim at, and the design notes say which devices carry it. At 27 C the macro draws 6.5, 4.9 and 16.8 nA at tt, slow_cold and fast_hot (`signoff sim` of `power_down` at 27 C on commit adfc553).

Stretch goals at tt, which gate nothing: the VREF TC of 78.2 ppm/C misses the 60 ppm/C goal, because the curvature of V_CTAT sets a floor near 70 ppm/C, and the IREF TC of 184.4 ppm/C meets the 300 ppm/C goal.

The longest injector run with EN between the rails reads 4.87 us at slow_cold, close to its own limit of 5 us. signoff noted that an operating point of `tempco` and of `en_level` converged only by ngspice's transient fallback. The fallback of `tempco` runs 200 us instead of 10 us, because its short default had left the first point of a sweep off its curve, and a sample whose sweep has a point off its curve fails its rows (see the design notes).

### Model

`model/` solves each loop for its current at every temperature, V_PTAT plus the loop error across R1 and V_CTAT plus its error across R3, and then gives VREF = R2 (a(code) I_PTAT + b I_CTAT) and IREF beside it. Every leg current depends on its own drain voltage, and each trim bit's legs are measured through the trim switches. The `model` bench takes every parameter from block simulations at the corner: the core with the trim block against master current and temperature, the resistor bank, and each OTA with the start-up and enable blocks at the model's operating point. Mismatch comes from 24 seeded samples of the same blocks with the kit's mismatch models at -20 and 100 C, and the model draws 1000 samples from them by groups of terms that share devices. The bench then runs the whole circuit's temperature sweep at every code and compares.

In the CI run the model picked the same best code as the transistors at the three corners and agreed with them within 0.20 to 0.28 mV on VREF across -20 to 100 C there (within 0.69 mV over all eight codes). Every one of its 1000 samples met 150 ppm/C at its own best code at every corner. Its 3-sigma spread before trim was 3.20, 2.99 and 3.71 % at tt, slow_cold and fast_hot (at the corner supply), against 2.80, 2.62 and 3.25 % from the 40 transistor samples of the same run at 1.0 V. The trim inputs and the supply detector added devices, so both the block samples and the transistor samples now draw other mismatch numbers than before, and the fast_hot figures rose by 0.4 and 0.16 points. In the model run of the datasheet (commit 77a9d57, before those changes) the model gave 3.11, 2.99 and 3.28 % at 1.0 V against 2.80, 2.62 and 3.09 % from the transistors then. A sigma from 24 block samples and one from 40 transistor samples are each uncertain by 11 to 15 %, so the gap is within what the runs can resolve.

### Crossings

`make crossings` runs the benches once at twelve crossings of the device corners with the supply, the temperature and the resistor and capacitor corners, outside CI, and `doc/crossings.md` records the runs. `signoff/havenref_crossings.toml` holds five of them in CI: the start-up crossings (ff and fs with wcs passives at -20 C and 1.32 V), the resistor crossings (ff with wcs passives at 1.0 V and 100 C, which is worse than 1.32 V there for VREF, IREF and TC, and ss with bcs passives at -20 C), and fs at 1.0 V and 100 C, where the start from a supply ramp with EN tied high was slowest. The resistor crossings miss: VREF reads 0.4426 V at ff with wcs passives, 1.0 V and 100 C and 0.5514 V at ss with bcs passives and -20 C, against 0.45 to 0.55 V, and IREF 0.790 and 1.225 uA against 0.8 to 1.2 uA. VREF follows the PMOS threshold through V_CTAT, and three recorded attempts (in `doc/attempts/`) did not narrow the spread, so rows crossing_vref and crossing_iref stay on the pending list with those figures. `make crossings` on commit e1ad60a, with the supply detector and the pin-counted power-down, found every other row met at every crossing: both loops keep at least 68 degrees of phase margin, VREF rejects the supply by at least 22.5 dB at every frequency, wake-up takes at most 21.1 us, every supply ramp with EN tied high settles within 21.4 us, and the power-down current is at most 65.9 nA. In that run the operating point of `psr` failed at ff with wcs passives and -20 C, and the bench now seeds it at the stage gates (54.6 dB at 1 kHz there, `signoff sim` on commit 7ea55c1).

### Layout

The SCCT core is drawn by `layout/scct_core.py` on the kit's PCells: the PMOS mirror units in a common-centroid array with dummy rows and columns, the NMOS SCCT units interdigitated, the PMOS SCCT in its own n-well tied to its upper source, and the two feed capacitors over the lowest rows. It measures 186.5 by 125.9 um (23470 um2). `signoff run signoff/scct_core.toml` passes DRC, LVS and extraction, and holds V_PTAT at the design current at the three corners. `layout/own_rules.py` measures LU.b and the wide-metal spacing rules on it (farthest N+ area from a substrate tie 18.1 um, no wide-metal violation).

![SCCT core layout](doc/scct_core_layout.png)

Everything not met is listed in `signoff/pending`, which `make test` prints. Today that is the two resistor-crossing rows, which three recorded attempts show out of reach. Every part of the specification is built.

## Planted faults

The faults check of `signoff run` applies each patch in `tests/faults/` to a copy of the project and expects the named check to fail. The product holds no switch for any of them.

| Fault | Slip | Check that must fail |
|---|---|---|
| ptat_ota_inputs_swapped | the two OTA inputs of the PTAT loop swapped, so that loop feeds back positively | row startup |
| startup_injectors_on_enable | both injector gates wired to the enable net, so no injector ever fires with EN high | row startup, and row supply_current, which a run that did not start makes void (two entries) |
| trim_switch_gates_crossed | the switch gates of trim bits 1 and 2 crossed, so the codes no longer rise in order | row trim_dnl, a figure of the model |
| scct_well_on_vdd | the n-well of the PMOS SCCT tied to VDD instead of its upper source, in the layout script | lvs of the core |

## Running it

| Command | What it does |
|---|---|
| `make` | typical-corner characterisation of the nominal circuit: VREF, IREF, supply current, the best trim code and its VREF and IREF TC, and which blocks ran extracted (the eight codes of `tempco` run side by side). It took 44 s on 8 cores while other runs shared the machine, above the 30 s we aim at, because the 200 us transient of `power_up` and the operating point of the slowest code each took over 30 s there |
| `make test` | the project's pytest tests, the own rule checks on the drawn core, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make gds` | draws the SCCT core into `build/gds/scct_core.gds` |
| `make layout_png` | retakes `doc/scct_core_layout.png` from the GDS |
| `make crossings` | every bench at the twelve crossings, outside CI |
| `make datasheet_plots` | the datasheet benches at the three corners and 40 mismatch samples a corner, then the curves in `doc/curves/` and the run record `doc/datasheet_runs.md`, outside CI (about 9 minutes on 5 cores); `DATASHEET_FLAGS=--model` adds the `model` bench at 1.0 V and the histogram of its samples (about 3.5 minutes more) |
| `make netlist` | retypes `circuit/res_bank.sp` from its generator |
| `.ci/run` | installs what the tests need, then runs `make test` |

The project needs:
- `signoff`, the sign-off command installed on the machine. It is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. The last verdict that we saw is SIGNOFF FAIL for `signoff/havenref.toml` on commit e1ad60a, from the model bench at slow_cold that commit 7b5f906 mended. `signoff/scct_core.toml` is unchanged since its last SIGNOFF PASS, and `signoff/havenref_crossings.toml` is expected to end SIGNOFF OPEN, with its two resistor-crossing rows on `signoff/pending`.
- ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`.
- KLayout, with the kit's PCells, to draw the core, and its Python module for the own rule checks.
- Python 3 with NumPy and pytest, for the measurement code in `meas/` and its tests, and Matplotlib for the datasheet curves. `.ci/run` installs all three from PyPI, since a curve is drawn in the tests.

The CI run on commit e1ad60a (clean clone with a copy of the shared folder beside it, empty HOME, 8 cores) spent 3138 s in the rows of the main sign-off while `make crossings` shared the machine, most of it in the 40 mismatch samples of `tempco` at each corner, before it stopped. It was not timed alone, so the CI time against the 30 minutes we aim at is not known for this commit; the last timed run, on commit eb7a472, took 17.9 minutes.
