# havenref

havenref is a power-gated voltage and current reference macro for a SerDes bias tree, in IHP SG13G2. It gives a trimmed VREF near 0.5 V and IREF near 1 uA into a load held at 0.6 V, and it removes all bias when EN is low.

The core is built from self-cascode composite transistors (SCCT). A stack of two NMOS SCCTs in weak inversion makes the PTAT voltage, and a PMOS SCCT in an n-well of its own makes the CTAT voltage. Each NMOS SCCT gate is driven from its upper drain by a source follower, so the upper devices stay saturated at every corner. Each voltage is forced across an rppd resistor by its own loop: a PMOS-input five-transistor OTA drives an NMOS common-source stage, which sinks the current of a diode-connected PMOS master that every leg mirrors. The PTAT and CTAT legs sum into an rppd output resistor, so the resistor TC cancels in VREF. Three trim bits switch extra PTAT legs into VREF and IREF. Every leg is built from one 2u/8u PMOS unit, with series strings of units for the fractions. Each loop has a start-up injector that fires while a copy of its master current is below a biased sink, with two to one hysteresis, and EN enters through a Schmitt trigger. EN low opens both loops and clamps their gates.

## Block diagram

```
 EN --> Schmitt --> enable --+-- loop switches (o1 to cg), cg clamps to VSS, mg clamps to VDD
                             +-- en_on, en_off --> startup: sense copy against sink, one injector per loop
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
| ota | `circuit/ota.sp` | PMOS-input OTA, NMOS stage and Miller compensation, one per loop |
| res_bank | `circuit/res_bank.sp` | R1, R2 and R3 as chains of identical rppd units (typed out by `circuit/res_bank.py`) |
| trim | `circuit/trim.sp` | inverters and source switches of the three trim bits |
| startup | `circuit/startup.sp` | shared sink bias, and a sense copy, two sinks, a decision and an injector per loop |
| enable | `circuit/enable.sp` | EN Schmitt input, buffers, loop switches and clamps |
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

The figures below were printed by the sign-off step of the CI run `.ci/run` on a clean clone of commit ae67d90 (signoff 1.6c, 25 Dec 2026), whose verdict was SIGNOFF OPEN. The SCCT core is simulated as extracted from its layout (capacitance only), and the other blocks as schematics with estimated wire loads. Figures are at the nominal trim code unless a row says otherwise. The corners are tt (1.2 V, 27 C), slow_cold (ss, 1.0 V, -20 C, wcs resistors and capacitors) and fast_hot (ff, 1.32 V, 100 C, bcs). Later commits that touch only documents leave them unchanged.

| Row | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| VREF (V) | 0.475 to 0.525 at tt, 0.45 to 0.55 elsewhere | 0.5072 | 0.5428 | 0.4585 |
| IREF (uA) | 0.95 to 1.05 at tt, 0.8 to 1.2 elsewhere | 1.009 | 0.989 | 1.000 |
| Start-up after a ramp and an EN cycle, -20 and 100 C | every run | yes | yes | yes |
| Supply current (uA) | at most 25 at tt | 7.46 | | |
| PTAT loop phase margin (deg) | at least 45 | 68.6 | 70.1 | 67.6 |
| CTAT loop phase margin (deg) | at least 45 | 60.5 | 63.2 | 70.6 |
| VREF TC at the best code (ppm/C) | at most 150 | 78.1 (code 3) | 74.7 (code 3) | 100.0 (code 4) |
| VREF 3-sigma spread at 1.0 V, 40 samples (%) | at most 8 | 2.46 | 2.32 | 2.84 |
| Samples that start, 40 at 1.0 V | all 40 | 40 | 40 | 40 |
| Trimmed VREF TC of 40 samples (ppm/C) and their best codes | at most 150, codes 1 to 6 | 72 to 89, codes 3 to 4 | 62 to 79, codes 2 to 3 | 91 to 120, codes 4 to 5 |
| Line regulation, 1.0 to 1.32 V (mV/V) | at most 10 | 2.84 | 3.89 | 6.49 |
| PSR at 1 kHz (dB of rejection) | at least 26 | 32.3 | 31.8 | 30.8 |
| Wake-up to 1 % into 10 pF (us) | at most 50 | 19.5 | 30.3 | 14.3 |
| Power-down current at 100 C (nA) | at most 100 | 16.8 | 4.1 | 65.1 |
| Upper NMOS SCCT drain-source voltage (mV) | at least 130 (own row) | 417 | 596 | 190 |
| V_PTAT change for twice the SCCT current (mV) | at most 25 (own row) | 12.9 | 9.3 | 20.2 |
| VREF shift with EN at 0.7 VDD (mV) | at most 1 (own row) | 0.0017 | 0.2141 | 0.0045 |
| Longest injector run with EN between the rails (us) | at most 5 (own row) | 1.92 | 3.55 | 1.45 |
| Model against transistors on VREF (mV) | at most 2 | not built | not built | not built |

Stretch goals at tt, which gate nothing: the VREF TC of 78.1 ppm/C misses the 60 ppm/C goal, because the curvature of V_CTAT sets a floor near 70 ppm/C, and the IREF TC of 184.4 ppm/C meets the 300 ppm/C goal.

### Crossings

`make crossings` runs the benches once at twelve crossings of the device corners with the supply, the temperature and the resistor and capacitor corners, outside CI, and `doc/crossings.md` records the runs before and after the fixes. The start-up crossings (ff and fs with wcs passives at -20 C and 1.32 V) are held in CI by `signoff/havenref_crossings.toml`, and pass. The resistor crossings miss: VREF reads 0.4439 V at ff with wcs passives and 100 C and 0.5514 V at ss with bcs passives and -20 C, against 0.45 to 0.55 V, and IREF 0.793 and 1.225 uA against 0.8 to 1.2 uA. VREF follows the PMOS threshold through V_CTAT, and three recorded attempts (in `doc/attempts/`) did not narrow the spread, so rows crossing_vref and crossing_iref stay on the pending list with those figures.

### Layout

The SCCT core is drawn by `layout/scct_core.py` on the kit's PCells: the PMOS mirror units in a common-centroid array with dummy rows and columns, the NMOS SCCT units interdigitated, the PMOS SCCT in its own n-well tied to its upper source, and the two feed capacitors over the lowest rows. It measures 186.5 by 125.9 um (23470 um2). `signoff run signoff/scct_core.toml` passes DRC, LVS and extraction, and holds V_PTAT at the design current at the three corners. `layout/own_rules.py` measures LU.b and the wide-metal spacing rules on it (farthest N+ area from a substrate tie 18.1 um, no wide-metal violation).

![SCCT core layout](doc/scct_core_layout.png)

Everything not met or not built yet is listed in `signoff/pending`, which `make test` prints. Today that is the model and its agreement row, the model-moving circuit fault, the datasheet, the supply rejection above 1 kHz, and the two resistor-crossing rows.

## Planted faults

The faults check of `signoff run` applies each patch in `tests/faults/` to a copy of the project and expects the named check to fail. The product holds no switch for any of them.

| Fault | Slip | Check that must fail |
|---|---|---|
| ptat_ota_inputs_swapped | the two OTA inputs of the PTAT loop swapped, so that loop feeds back positively | row startup |
| startup_injectors_on_enable | both injector gates wired to the enable net, so no injector ever fires with EN high | row startup |
| scct_well_on_vdd | the n-well of the PMOS SCCT tied to VDD instead of its upper source, in the layout script | lvs of the core |

## Running it

| Command | What it does |
|---|---|
| `make` | typical-corner characterisation: VREF, IREF, supply current, the best trim code and its VREF and IREF TC |
| `make test` | the project's pytest tests, the own rule checks on the drawn core, `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make gds` | draws the SCCT core into `build/gds/scct_core.gds` |
| `make layout_png` | retakes `doc/scct_core_layout.png` from the GDS |
| `make crossings` | every bench at the twelve crossings, outside CI |
| `make datasheet_plots` | the datasheet benches at the three corners and 40 mismatch samples a corner, then the curves in `doc/curves/` and the run record `doc/datasheet_runs.md`, outside CI (about 20 minutes on 2 cores) |
| `make netlist` | retypes `circuit/res_bank.sp` from its generator |
| `.ci/run` | installs what the tests need, then runs `make test` |

The project needs:
- `signoff`, the sign-off command installed on the machine. It is the project's sign-off, and only a last line of SIGNOFF PASS is signed off. The verdict today is SIGNOFF OPEN for `signoff/havenref.toml` and `signoff/havenref_crossings.toml`, because the rows and parts in `signoff/pending` are still open, and SIGNOFF PASS for `signoff/scct_core.toml`.
- ngspice 45 and the IHP SG13G2 kit under `PDK_ROOT`.
- KLayout, with the kit's PCells, to draw the core, and its Python module for the own rule checks.
- Python 3 with NumPy and pytest, for the measurement code in `meas/` and its tests, and Matplotlib for the datasheet curves. `.ci/run` installs all three from PyPI, since a curve is drawn in the tests.

That CI run (clean clone with a copy of the shared folder beside it, empty HOME, 8 cores) took 14.0 minutes (838 s in `make test`, of which the main sign-off took about 13 minutes, with 741 s in its rows and 28 s in the two circuit faults) of wall time.

## Layout of the repository

- `circuit/` holds one hand-written subcircuit per block, the top level and the resistor bank generator.
- `layout/` holds the layout script of the SCCT core, the script of its picture and the own rule checks.
- `benches/` holds the ngspice testbenches, the scripts that post-process them and the crossings runner.
- `model/` holds the Python model of VREF and IREF against temperature and trim code, with mismatch. The `model` bench fits its parameters from block simulations at each corner and compares it with the whole circuit.
- `meas/` holds the measurement code (box-method TC, settling time, loop-gain phase margin, compliance window, trim step error) and `tests/` its tests, the tests of the own rule checks, the stand-in circuits in `tests/cases/` and the planted faults in `tests/faults/`.
- `signoff/` holds the sign-off configurations, the committed copy of the locked limits and the pending list.
- `doc/datasheet.md` is the datasheet, with its curves in `doc/curves/` and its run record `doc/datasheet_runs.md`, both made by `doc/datasheet_plots.py`.
- `doc/design_review.rst` is the review table of the plan and of later changes, `doc/design_notes.md` records the design failures met so far, `doc/crossings.md` the crossing runs, and `doc/attempts/` the attempts at the rows that stay open.
