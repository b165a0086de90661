# havenref

havenref is a power-gated voltage and current reference macro for a SerDes bias tree, in IHP SG13G2. It gives a trimmed VREF near 0.5 V and IREF near 1 uA into a load held at 0.6 V, and it removes all bias when EN is low.

The core is built from self-cascode composite transistors (SCCT). A stack of two NMOS SCCTs in weak inversion makes the PTAT voltage, and a PMOS SCCT in an n-well of its own makes the CTAT voltage. Each NMOS SCCT gate is driven from its upper drain by a source follower, so the upper devices stay saturated at every corner. Each voltage is forced across an rppd resistor by its own loop: a PMOS-input five-transistor OTA drives an NMOS common-source stage, which sinks the current of a diode-connected PMOS master that every leg mirrors. The PTAT and CTAT legs sum into an rppd output resistor, so the resistor TC cancels in VREF. Three curvature hinges, each a PTAT copy against a CTAT copy that passes only their excess, lift the hot end of VREF at staggered temperatures and remove most of the bow of V_CTAT. Three trim bits switch extra PTAT legs into VREF and IREF. Every leg is built from one 2u/8u PMOS unit, with series strings of units for the fractions. Each loop has a start-up injector that fires while a copy of its master current is below a biased sink, with two to one hysteresis, and EN enters through a Schmitt trigger. A supply detector holds the internal enable low until VDD has passed about 0.35 to 0.75 V, so that a supply ramp with EN tied high starts the loops as an EN edge does. EN low opens both loops and clamps their gates.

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
| scct_core | `circuit/scct_core.sp` | both SCCTs with the NMOS gate followers, both PMOS masters, every mirror leg and the three curvature hinges; drawn by `layout/scct_core.py` |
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

The figures below were printed by `signoff run signoff/havenref.toml` on commit 49a0fbe (signoff 1.6c, 26 Dec 2026, 8 cores), which ended SIGNOFF PASS (27 of 27 spec items, 4 of 4 faults). The SCCT core is simulated as extracted from its layout (capacitance only), and the other blocks as schematics with estimated wire loads. Figures are at the nominal trim code unless a row says otherwise. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.0 V, -20 C, wcs resistors and capacitors) and fast_hot (ff, 1.32 V, 100 C, bcs). Later commits that touch only documents and comments leave them unchanged.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| VREF (V) | 0.475 to 0.525 at tt, 0.45 to 0.55 elsewhere | 0.4975 | 0.5390 | 0.4580 |
| IREF (uA) | 0.95 to 1.05 at tt, 0.8 to 1.2 elsewhere | 0.990 | 0.982 | 0.998 |
| Start-up after a ramp and an EN cycle, -20 and 100 C | every run | yes | yes | yes |
| Supply current (uA) | at most 25 at tt | 8.04 | | |
| PTAT loop phase margin (deg) | at least 45 | 73.5 | 76.3 | 72.1 |
| CTAT loop phase margin (deg) | at least 45 | 60.3 | 64.7 | 67.5 |
| VREF TC at the best code (ppm/C) | at most 150 | 24.4 (code 4) | 49.5 (code 4) | 44.5 (code 3) |
| VREF 3-sigma spread at 1.0 V, 40 samples (%) | at most 8 | 3.03 | 2.57 | 3.85 |
| Samples that start, 40 at 1.0 V | all 40 | 40 | 40 | 40 |
| Trimmed VREF TC of 40 samples (ppm/C) and their best codes | at most 150, codes 1 to 6 | 16.0 to 44.0, codes 3 to 4 | 25.0 to 52.8, codes 4 to 5 | 14.2 to 55.7, codes 2 to 3 |
| Line regulation, 1.0 to 1.32 V, worst of the eight codes (mV/V) | at most 10 | 4.65 | 5.70 | 5.86 |
| The same at the nominal code (mV/V) | | 3.64 | 4.44 | 4.95 |
| PSR at 1 kHz (dB of rejection) | at least 26 | 50.0 | 41.4 | 45.7 |
| Least PSR from 10 Hz to 10 MHz (dB of rejection) | at least 10 (own row) | 25.8 | 24.7 | 25.5 |
| Wake-up to 1 % into 10 pF (us) | at most 50 | 11.3 | 18.6 | 11.5 |
| Power-on with EN tied high, worst of ramps of 1 us to 1 ms (us) | at most 50 (own row) | 12.5 | 18.3 | 10.6 |
| Power-down current at 100 C, every pin, worst code (nA) | at most 100 | 20.3 | 5.2 | 76.8 |
| Model against transistors on VREF (mV) | at most 2 | 0.040 | 0.139 | 0.148 |
| Trim step error of the model's ladder at 27 C (LSB) | at most 0.5 (own row) | 0.050 | 0.075 | 0.035 |
| Upper NMOS SCCT drain-source voltage (mV) | at least 130 (own row) | 417 | 596 | 190 |
| V_PTAT change for twice the SCCT current (mV) | at most 25 (own row) | 12.9 | 9.3 | 20.2 |
| VREF shift with EN at 0.7 VDD (mV) | at most 1 (own row) | 0.0007 | 0.0001 | 0.0000 |
| Longest injector run with EN between the rails (us) | at most 5 (own row) | 1.44 | 3.09 | 0.93 |
| The same at slow_cold and 30 C, 8 samples (us) | at most 5 (own row) | | 3.14 to 3.30 | |

Stretch goals at tt, which gate nothing: the VREF TC of 24.4 ppm/C meets the 60 ppm/C goal, and the IREF TC of 129.1 ppm/C meets the 300 ppm/C goal. Before the curvature hinges the VREF TC at tt was 78.2 ppm/C, and the design notes show VREF against temperature before and after.

The power-down current is the sum of the currents of every source (VDD, EN, each TRIM pin through 10 kOhm, and the IREF load) at the worst of the eight trim codes. At fast_hot it is 10.9 nA above the figure before the hinges, where the hinge sinks leak through the hinge diodes into VREF and IREF (see the review of the curvature term), and it stays above the 50 nA we aim at.

At code 7 the line regulation is 3.1 to 3.9 mV/V above that of code 0 at these corners, and 5.6 mV/V above it with ss devices, bcs passives and 100 C, because the source switch of a trim bit drops more at 1.0 V. `line_reg` therefore judges the worst of the eight codes, with the TRIM pins strapped to VDD or VSS through 10 kOhm.

`tempco` starts every operating point from one list of running-state nodesets shared with `psr` and the stability deck, and no tempco run took ngspice's transient fallback in this run. The 120 mismatch samples of the trimmed-TC rows, which took most of the CI time before, now take a few minutes.

### Model

`model/` solves each loop for its current at every temperature, V_PTAT plus the loop error across R1 and V_CTAT plus its error across R3, and then gives VREF = R2 (a(code) I_PTAT + b I_CTAT + H) and IREF beside it, where H is the current of the curvature hinges. Every leg current depends on its own drain voltage, and each trim bit's legs are measured through the trim switches. The `model` bench takes every parameter from block simulations at the corner: the core with the trim block against master current and temperature with the hinges held off, the hinge currents with both masters at the model's operating point, the resistor bank, and each OTA with the start-up and enable blocks at the model's operating point. Mismatch comes from 24 seeded samples of the same blocks with the kit's mismatch models at -20 and 100 C, and the model draws 1000 samples from them by groups of terms that share devices. The bench then runs the whole circuit's temperature sweep at every code and compares.

In the run named above the model picked the same best code as the transistors at the three corners and agreed with them within 0.04 to 0.15 mV on VREF across -20 to 100 C there (within 0.21 mV over all eight codes). Every one of its 1000 samples met 150 ppm/C at its own best code at every corner. Its 3-sigma spread before trim was 3.15, 2.83 and 3.87 % at tt, slow_cold and fast_hot (at the corner supply), against 3.03, 2.57 and 3.85 % from the 40 transistor samples of the same run at 1.0 V. Before the core was last redrawn the transistors read 1.82, 1.75 and 2.00 %, a gap of 1.6 to 2 times whose cause we had not found. A redrawn core gives the same seeds a new draw on the extracted netlist, while on the schematic netlist the 40 samples at tt read 2.79 % before the redrawing and 2.80 % after it (design notes), so as far as these runs show the gap was a low draw. Forty samples leave a sigma uncertain by about 11 %, and the model's hinge mismatch terms are straight lines between -20 and 100 C, which is crude for three staggered hinges.

### Crossings

`make crossings` runs the benches once at thirteen crossings of the device corners with the supply, the temperature and the resistor and capacitor corners, outside CI, and `doc/crossings.md` records the runs. `signoff/havenref_crossings.toml` holds five of them in CI: the start-up crossings (ff and fs with wcs passives at -20 C and 1.32 V), the resistor crossings (ff with wcs passives at 1.0 V and 100 C, where the nominal best code sits highest and 40 mismatch samples check the trimmed TC and best code, and ss with bcs passives at 1.0 V and 100 C, where the hinge bias has least headroom and line regulation is held at the worst code), and fs at 1.0 V and 100 C, where the start from a supply ramp with EN tied high was slowest. In `signoff run signoff/havenref_crossings.toml` on commit 49a0fbe the 40 samples at ff with wcs passives, 1.0 V and 100 C read 19.1 to 60.6 ppm/C at best codes 3 to 5, and line regulation with ss devices, bcs passives and 100 C read 7.68 mV/V at code 7 (5.79 mV/V at the nominal code).

The resistor crossings miss. Over 1.0 and 1.32 V and -20 to 100 C, VREF reads from 0.4420 V with ff devices and wcs passives (1.0 V, -20 C) to 0.5521 V with ss devices and bcs passives (1.32 V, 60 C), against 0.45 to 0.55 V, and IREF from 0.7906 uA (ff, wcs, 1.0 V, 100 C) to 1.2202 uA (ss, bcs, 1.32 V, -20 C), against 0.8 to 1.2 uA. In CI, row crossing_vref misses at ff_wcs_hot_1v0, ff_wcs_cold and ss_bcs_hot_1v0 (0.4428, 0.4429 and 0.5502 V), and crossing_iref at ff_wcs_hot_1v0 and ss_bcs_hot_1v0 (0.7906 and 1.2003 uA). VREF follows the PMOS threshold through V_CTAT, and three recorded attempts (in `doc/attempts/`) did not narrow the spread, so both rows stay on the pending list with those figures. Row crossing_startup reads 0 at ff with wcs passives, 1.32 V and -20 C only because started requires VREF inside that window (the injectors are off and VREF is still), and it is listed with that reason. `make crossings` on commit 49a0fbe, whose benches include `line_reg`, found every other row met at every crossing, with the nominal best code between 2 and 5, the TC at the best code at most 55.4 ppm/C and the line regulation at most 7.68 mV/V. The rows startup and en_high_level read as missed only where VREF lies outside its window.

### Layout

The SCCT core is drawn by `layout/scct_core.py` on the kit's PCells: the PMOS mirror units in a common-centroid array with dummy rows and columns, each curvature hinge in a row of its own with its diode units interleaved with their copies, the NMOS SCCT units interdigitated, the hinge bias and sink NMOS in a fourth NMOS row, the PMOS SCCT in its own n-well tied to its upper source, and the two feed capacitors over the lowest rows. It measures 200.9 by 148.3 um (29795 um2, against an area goal of 30000 um2). `signoff run signoff/scct_core.toml` passes DRC, LVS and extraction, and holds V_PTAT at the design current at the three corners. `layout/own_rules.py` measures LU.b and the wide-metal spacing rules on it (farthest N+ area from a substrate tie 18.1 um, no wide-metal violation).

![SCCT core layout](doc/scct_core_layout.png)

Everything not met is listed in `signoff/pending`, which `make test` prints. Today that is the two resistor-crossing rows, which three recorded attempts show out of reach, and the start-up row at the resistor crossing that fails only on the VREF window. Every part of the specification is built.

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
| `make` | typical-corner characterisation of the nominal circuit: VREF, IREF, supply current, the best trim code and its VREF and IREF TC, and which blocks ran extracted (the eight codes of `tempco` run side by side). It took 20 s on 8 cores on the circuit and benches of commit 3182e16, within the 30 s we aim at |
| `make test` | the project's pytest tests, the own rule checks on the drawn core, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make gds` | draws the SCCT core into `build/gds/scct_core.gds` |
| `make layout_png` | retakes `doc/scct_core_layout.png` from the GDS |
| `make crossings` | every bench at the thirteen crossings, outside CI |
| `make datasheet_plots` | the datasheet benches at the three corners and 40 mismatch samples a corner, then the curves in `doc/curves/` and the run record `doc/datasheet_runs.md`, outside CI (about 9 minutes on 5 cores); `DATASHEET_FLAGS=--model` adds the `model` bench at 1.0 V and the histogram of its samples (about 3.5 minutes more) |
| `make netlist` | retypes `circuit/res_bank.sp` from its generator |
| `.ci/run` | installs what the tests need, then runs `make test` |

The project needs:
- `signoff`, the sign-off command installed on the machine. It is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. The last verdicts that we saw, in the runs on commit 49a0fbe named above, are SIGNOFF PASS for `signoff/havenref.toml` and `signoff/scct_core.toml`, and SIGNOFF OPEN for `signoff/havenref_crossings.toml`, with its three rows on `signoff/pending`.
- ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`.
- KLayout, with the kit's PCells, to draw the core, and its Python module for the own rule checks.
- Python 3 with NumPy and pytest, for the measurement code in `meas/` and its tests, and Matplotlib for the datasheet curves. `.ci/run` installs all three from PyPI, since a curve is drawn in the tests.

On commit 49a0fbe (8 cores, alone on the machine) `signoff run` took 22 minutes for `signoff/havenref.toml`, 3.4 minutes for `signoff/havenref_crossings.toml` and 17 s for `signoff/scct_core.toml`, 26 minutes together, within the 30 minutes we aim at for `make test`.
