# Crossings

The three corners of the sign-off (tt, slow_cold and fast_hot) tie the device corner to one supply, one temperature and one corner of the resistors and capacitors. The specification's ranges also allow the crossings between them, so we run the benches of every block once at each crossing below, outside CI. `make crossings` writes a copy of `signoff/havenref.toml` with these corners into `build/crossings/`, runs `signoff sim` on the benches at each one, and keeps every log and the row lines in `build/crossings/summary.txt`. The crossings that failed are held in CI by `signoff/havenref_crossings.toml`, whose rows carry the specification's limits at those corners only, so that the locked rows keep their three corners.

| crossing | devices | VDD (V) | temperature (C) | rppd and MIM |
|---|---|---|---|---|
| slow_cold | ss | 1.0 | -20 | wcs |
| ff_bcs_hot_1v0 | ff | 1.0 | 100 | bcs |
| ff_bcs_cold | ff | 1.32 | -20 | bcs |
| ss_bcs_cold | ss | 1.0 | -20 | bcs |
| ss_bcs_hot_1v0 | ss | 1.0 | 100 | bcs |
| ff_wcs_cold | ff | 1.32 | -20 | wcs |
| ff_wcs_hot | ff | 1.32 | 100 | wcs |
| ff_wcs_hot_1v0 | ff | 1.0 | 100 | wcs |
| fs_wcs_cold | fs | 1.32 | -20 | wcs |
| sf_cold | sf | 1.0 | -20 | typical |
| sf_hot | sf | 1.32 | 100 | typical |
| fs_cold | fs | 1.0 | -20 | typical |
| fs_hot | fs | 1.32 | 100 | typical |

Rows vref_typical, iref_typical and supply_current hold at tt only, so they are left out of the tables. The `tempco` bench sweeps its own temperature, so two crossings that differ only in temperature print the same TC. Row startup is judged at -20 and 100 C at every crossing, power_down_current at 100 C.

## Before the fixes

Run of `make crossings` on the first cut (commit b709c14, schematic with estimated wire loads), 24 Dec 2026. A figure in bold misses its row.

| corner | main_vref | main_iref | startup | ptat_loop_pm | ctat_loop_pm | wakeup | power_down_current | vref_tc |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.51103 | 0.925591 | 1 | 68.5564 | 71.8753 | 16.244 | 2.1407 | 56.2405 |
| ff_bcs_hot_1v0 | 0.472915 | 1.04688 | 1 | 63.2572 | 72.024 | 12.5559 | 23.3748 | 142.393 |
| ff_bcs_cold | 0.473765 | 1.08482 | 1 | 62.8819 | 64.6083 | 12.3247 | 30.7728 | 146.236 |
| ss_bcs_cold | 0.526458 | 1.16584 | 1 | 65.4709 | 63.7662 | 12.5426 | 2.14076 | 42.7018 |
| ff_wcs_cold | **0.5950363 (miss)** | 1.10337 | 1 | 67.4669 | 69.9941 | **1000 (miss)** | 30.7728 | **220.089 (miss)** |
| ff_wcs_hot | **0.444192 (miss)** | 0.80725 | 1 | 68.518 | 75.3007 | 18.2035 | 30.7728 | **220.089 (miss)** |
| ff_wcs_hot_1v0 | **0.4418915 (miss)** | 0.80199 | 1 | 67.9798 | 75.1092 | 16.1687 | 23.3749 | **232.06 (miss)** |
| fs_wcs_cold | **0.636645 (miss)** | 1.16999 | 1 | 68.1472 | 73.1577 | **1000 (miss)** | 13.9501 | 104.523 |
| sf_cold | 0.4640039 | 0.942351 | 1 | 66.1798 | 66.5133 | 13.71 | 5.18446 | 58.4007 |
| sf_hot | 0.4745059 | 0.937559 | 1 | 65.0917 | 70.3706 | 13.2401 | 7.85393 | 59.0777 |
| fs_cold | 0.519051 | 1.03877 | 1 | 65.7194 | 68.5295 | 14.0686 | 10.8144 | 95.1204 |
| fs_hot | 0.5232274 | 1.02105 | 1 | 65.8957 | 68.448 | 14.0336 | 13.95 | 92.4882 |

What failed:
- At ff_wcs_cold and fs_wcs_cold the PTAT start-up injector never released. After the EN low-high cycle of `power_up` VREF read 0.595 and 0.637 V, against 0.459 V after the supply ramp at ff_wcs_cold, yet started still printed 1. The `wakeup` run never settled there (printed 1000 us) and the TC came out at 220 ppm/C.
- At ff with wcs resistors and 100 C, VREF fell to 0.444 V (1.32 V) and 0.442 V (1.0 V), below 0.45 V, and IREF sat at the 0.8 uA edge. The TC at the best code was 220 to 232 ppm/C.
- The TC at ff with bcs resistors reached 142 to 146 ppm/C, close to 150.

## After the fixes

Run of `make crossings` on commit dd245db, 25 Dec 2026, with the core extracted from its layout and the other blocks as schematics with estimated wire loads. The benches were `power_up`, `power_down`, `stability`, `wakeup`, `tempco`, `scct_bias` and `en_level`, and mismatch was left out. A figure in bold misses its row.

| crossing | main_vref | main_iref | startup | ptat_loop_pm | ctat_loop_pm | wakeup | power_down_current | vref_tc |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.5428 | 0.9889 | 1 | 70.13 | 63.22 | 30.31 | 4.053 | 74.52 |
| ff_bcs_hot_1v0 | 0.4574 | 0.9963 | 1 | 67.05 | 70.29 | 17.37 | 48.23 | 107 |
| ff_bcs_cold | 0.459 | 1.019 | 1 | 66.76 | 57.77 | 15.5 | 65.05 | 100 |
| ss_bcs_cold | **0.5514** | **1.225** | **0** | 66.28 | 55.05 | 21.92 | 3.943 | 62.43 |
| ff_wcs_cold | 0.4505 | 0.8199 | **0** | 70.32 | 63.5 | 22.12 | 65.06 | 106.9 |
| ff_wcs_hot | **0.4439** | **0.7934** | **0** | 71.43 | 73.76 | 18.69 | 65.06 | 106.9 |
| ff_wcs_hot_1v0 | **0.4426** | **0.7903** | **0** | 70.86 | 73.49 | 22.64 | 48.23 | 114.1 |
| fs_wcs_cold | 0.5159 | 0.9399 | 1 | 70.83 | 64.65 | 23.72 | 29.53 | 91.82 |
| sf_cold | 0.4828 | 0.9651 | 1 | 68.08 | 59.25 | 25.05 | 9.807 | 81.43 |
| sf_hot | 0.4883 | 0.9594 | 1 | 68.32 | 67.63 | 17.83 | 17.37 | 79.01 |
| fs_cold | 0.5189 | 1.038 | 1 | 68.7 | 60.04 | 22.79 | 22.61 | 82.83 |
| fs_hot | 0.5207 | 1.023 | 1 | 69.4 | 65.07 | 16.79 | 29.53 | 82.22 |

| crossing | scct_upper_saturation | scct_current_dependence | scct_ripple | en_high_level | en_mid_level |
|---|---|---|---|---|---|
| slow_cold | 596.1 | 9.285 | 0 | 0.2134 | 3.552 |
| ff_bcs_hot_1v0 | 198.3 | 20.11 | 0 | 0.0053 | 2.255 |
| ff_bcs_cold | 405.7 | 10.48 | 0.0001 | 0.001 | 1.092 |
| ss_bcs_cold | 610.6 | 10.74 | 0 | **1000** | 3.048 |
| ff_wcs_cold | 391.5 | 8.897 | 0 | 0.0024 | 1.192 |
| ff_wcs_hot | 167.2 | 17.16 | 0 | **1000** | 1.586 |
| ff_wcs_hot_1v0 | 175.3 | 17.12 | 0 | **1000** | 2.536 |
| fs_wcs_cold | 439.8 | 9.048 | 0.0001 | 0.0026 | 1.373 |
| sf_cold | 552.6 | 9.986 | 0 | 0.0305 | 2.603 |
| sf_hot | 330.8 | 19.44 | 0 | 0.1511 | 1.839 |
| fs_cold | 453.7 | 9.709 | 0 | 0.0013 | 2.702 |
| fs_hot | 228.4 | 18.89 | 0 | 0.0069 | 1.746 |

The start-up injectors now release at every crossing, and `wakeup` settles within 31 us everywhere. The upper NMOS SCCT devices keep at least 167 mV across drain and source, and the best-code TC stays at or below 114 ppm/C. What still fails:
- VREF and IREF at the resistor crossings: 0.4439 V and 0.793 uA at ff with wcs passives and 100 C (0.4426 V and 0.790 uA at 1.0 V), 0.5514 V and 1.225 uA at ss with bcs passives and -20 C. With V_PTAT no longer following the loop current, VREF follows the PMOS threshold through V_CTAT, and the span of the crossings is wider than the window. The analysis and the three attempts are in the design notes, and rows crossing_vref and crossing_iref of `signoff/havenref_crossings.toml` hold the misses.
- Rows startup and en_high_level at those same crossings. Their started test asks for VREF inside 0.45 to 0.55 V, so they fail with the VREF miss above and not on a start-up fault (the injector currents there are below 0.2 nA after release). At ff_wcs_cold the startup row fails only at its 100 C point.

The crossings at ff_wcs_cold and fs_wcs_cold, where the injector used to hang, are held by rows crossing_startup and crossing_wakeup.


## After the compensation change

Run of `make crossings` on commit 1af84ce, 25 Dec 2026, after the OTA compensation capacitor was returned to VSS (the circuit and benches of the CI run of commit e0905a1). The benches were those above and `psr`, and mismatch was left out. A figure in bold misses its row.

| crossing | main_vref | main_iref | startup | ptat_loop_pm | ctat_loop_pm | psr_1k | psr_all_frequencies | wakeup | power_down_current | vref_tc |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.5428 | 0.9889 | 1 | 76.11 | 84.78 | 42.21 | 24.12 | 20.76 | 3.985 | 74.66 |
| ff_bcs_hot_1v0 | 0.4574 | 0.9963 | 1 | 72.53 | 85.81 | 47.29 | 22.5 | 13.21 | 48.23 | 107 |
| ff_bcs_cold | 0.459 | 1.019 | 1 | 68.21 | 78.59 | 55.18 | 28.05 | 3.893 | 65.05 | 100 |
| ss_bcs_cold | **0.5514** | **1.225** | **0** | 69.9 | 76.59 | 40.58 | 24.14 | 15.29 | 3.917 | 62.5 |
| ff_wcs_cold | 0.4505 | 0.8199 | **0** | 74.64 | 87.24 | 54.58 | 28.06 | 13.36 | 65.05 | 106.8 |
| ff_wcs_hot | **0.4439** | **0.7934** | **0** | 77.74 | 89.11 | 45.1 | 25.81 | 12.13 | 65.05 | 106.8 |
| ff_wcs_hot_1v0 | **0.4426** | **0.7903** |  | 78.21 | 89.1 | 46.65 | 22.76 | 16.52 | 48.23 | 114.1 |
| fs_wcs_cold | 0.5159 | 0.9399 | 1 | 75.37 | 84.44 | 54.88 | 27.91 | 13.43 | 29.53 | 91.92 |
| sf_cold | 0.4828 | 0.9651 | 1 | 72.51 | 83.57 | 45.94 | 24.82 | 16.66 | 9.802 | 81.51 |
| sf_hot | 0.4883 | 0.9594 | 1 | 74.57 | 86.11 | 55.19 | 24.94 | 12.5 | 17.36 | 78.87 |
| fs_cold | 0.5189 | 1.038 | **0** | 74.07 | 81.59 | 44.99 | 25.05 | 15.26 | **1e+06** | 82.94 |
| fs_hot | 0.5207 | 1.023 | 1 | 74.96 | 85.99 | 50.46 | 24.96 | 10.82 | 29.53 | 82.31 |

| crossing | scct_upper_saturation | scct_current_dependence | scct_ripple | en_high_level | en_mid_level |
|---|---|---|---|---|---|
| slow_cold | 596.1 | 9.285 | 0 | 0.0718 | 4.86 |
| ff_bcs_hot_1v0 | 198.3 | 20.11 | 0 | 0.0025 | 2.209 |
| ff_bcs_cold | 405.7 | 10.48 | 0.0001 | 0.0008 | 1.331 |
| ss_bcs_cold | 610.6 | 10.74 | 0 | **1000** | 4.194 |
| ff_wcs_cold | 391.5 | 8.897 | 0.0001 |  |  |
| ff_wcs_hot | 167.2 | 17.16 | 0 | **1000** | 1.477 |
| ff_wcs_hot_1v0 | 175.3 | 17.12 | 0 | **1000** | 2.403 |
| fs_wcs_cold | 439.8 | 9.048 | 0 | 0.0008 | 1.77 |
| sf_cold | 552.6 | 9.986 | 0 | 0.0127 | 3.406 |
| sf_hot | 330.8 | 19.44 | 0 | 0.0214 | 1.893 |
| fs_cold | 453.7 | 9.709 | 0 | 0.0006 | 3.47 |
| fs_hot | 228.4 | 18.89 | 0 | 0.0045 | 1.774 |

Both loops keep at least 68 degrees of phase margin, VREF rejects the supply by at least 22.5 dB at every frequency from 10 Hz to 10 MHz and by at least 40.6 dB at 1 kHz, and wake-up from EN settles within 21 us everywhere. The VREF and IREF misses at the resistor crossings, and the rows that fail with them, are as before. One failure is new:
- At fs_cold, row startup fails at its 100 C point (fs, 1.0 V, 100 C). With EN tied high, the start from the supply ramp has not settled 70 us after the ramp (VREF 0.12 V), and `power_down` finds the circuit not yet running 140 us after the ramp. The start-up sink runs from a low supply during the ramp, so the injector lets go at a few nanoamperes, and the OTA must then charge 15 pF from a tail current that grows only with the loop. The EN cycle in the same run starts the loops (VREF 0.520 V). Row crossing_ramp_start of `signoff/havenref_crossings.toml` now holds this case, and it stays on the pending list. One attempt is recorded in `doc/attempts/ramp_start_1_sink_and_injector.md`.
- Two runs stopped with "timestep too small, trouble with node en" on an EN edge, so they printed no figure: `en_level` at ff_wcs_cold (rows en_high_level and en_mid_level, blank above) and `power_up` at ff_wcs_hot_1v0 at -20 C (row startup, blank above). The same decks complete with `trtol=1` added to their options, and with trapezoidal integration or a 1 TOhm shunt on every node: `en_level` at ff_wcs_cold then prints a VREF shift of 0.0008 mV, and `power_up` at ff_wcs_hot_1v0 and -20 C prints VREF 0.4498 V with both injectors off (started = 0 from the VREF window, as at the other resistor crossings). The benches were not changed, and these two runs are on the pending list.

## EN-edge runs with the tighter truncation error

The two runs that stopped on an EN edge were run again with `signoff sim` on a copy of the configuration with the crossing corners, on commit 1328177, where `en_level` and `power_up` take the truncation error as estimated (trtol=1). Both complete.

| run | figures |
|---|---|
| `en_level` at ff_wcs_cold | VREF shift 0.0008 mV (en_high_level met), longest injector run 1.449 us (en_mid_level met), 4 injector runs |
| `power_up` at ff_wcs_hot_1v0, -20 C | VREF 0.4498 V, IREF 0.818 uA, both injectors below 0.1 pA, ramp and EN cycle within 0.008 mV, started = 0 |

The start-up test of `power_up` fails there only on its VREF window (0.45 to 0.55 V), as at the other resistor crossings, which row crossing_vref holds. The other ten crossings were not run again.

## After the trim inputs and the supply detector

Run of `make crossings` on commit e1ad60a, 25 Dec 2026, with the trim inputs of minimum devices, `power_down` counting every pin at the worst of the eight codes, the supply detector in the enable block, and the new `power_on_ramps` bench (worst of ramps of 1 us, 20 us, 60 us and 1 ms with EN tied high, from VDD at 95 % to VREF within 1 %). Mismatch was left out. A figure in bold misses its row.

| crossing | main_vref | main_iref | startup | ptat_loop_pm | ctat_loop_pm | psr_1k | psr_all_frequencies | wakeup | power_on_ramp_settle | power_down_current | vref_tc |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.5428 | 0.9889 | 1 | 76.11 | 84.78 | 42.21 | 24.12 | 21.14 | 20.82 | 3.973 | 74.66 |
| ff_bcs_hot_1v0 | 0.4574 | 0.9963 | 1 | 72.53 | 85.81 | 48.04 | 22.49 | 13.57 | 14.36 | 47.48 | 107 |
| ff_bcs_cold | 0.459 | 1.019 | 1 | 68.17 | 78.59 | 55.28 | 28.05 | 4.089 | 9.428 | 65.89 | 100.1 |
| ss_bcs_cold | **0.5514** | **1.225** | **0** | 69.9 | 76.59 | 40.58 | 24.14 | 15.64 | 15.32 | 3.97 | 62.5 |
| ff_wcs_cold | 0.4505 | 0.8199 | **0** | 74.71 | 87.25 | (54.58) | (28.06) | 13.57 | 14.6 | 65.89 | 106.8 |
| ff_wcs_hot | **0.4439** | **0.7933** | **0** | 77.74 | 89.11 | 45.16 | 25.82 | 12.33 | 14.9 | 65.89 | 106.8 |
| ff_wcs_hot_1v0 | **0.4426** | **0.7903** | **0** | 78.67 | 89.1 | 46.65 | 22.76 | 16.92 | 21.42 | 47.48 | 114.1 |
| fs_wcs_cold | 0.5159 | 0.9399 | 1 | 75.32 | 84.43 | 54.53 | 27.93 | 13.65 | 14.01 | 29.45 | 91.92 |
| sf_cold | 0.4828 | 0.9651 | 1 | 72.51 | 83.57 | 45.94 | 24.82 | 16.95 | 16.92 | 10.36 | 81.51 |
| sf_hot | 0.4883 | 0.9594 | 1 | 74.57 | 86.11 | 55.19 | 24.94 | 12.79 | 14.21 | 18.58 | 78.93 |
| fs_cold | 0.5189 | 1.038 | 1 | 73.64 | 81.59 | 44.99 | 25.05 | 15.6 | 15.62 | 21.88 | 82.94 |
| fs_hot | 0.5207 | 1.023 | 1 | 75.02 | 85.99 | 50.46 | 24.96 | 11.14 | 12.33 | 29.45 | 82.33 |

| crossing | scct_upper_saturation | scct_current_dependence | scct_ripple | en_high_level | en_mid_level |
|---|---|---|---|---|---|
| slow_cold | 596.1 | 9.285 | 0 | 0.0816 | 4.866 |
| ff_bcs_hot_1v0 | 198.3 | 20.11 | 0 | 0.0025 | 2.214 |
| ff_bcs_cold | 405.7 | 10.48 | 0.0001 | 0.0008 | 1.334 |
| ss_bcs_cold | 610.6 | 10.74 | 0 | **1000** | 4.199 |
| ff_wcs_cold | 391.5 | 8.897 | 0.0001 | 0.0009 | 1.451 |
| ff_wcs_hot | 167.2 | 17.16 | 0 | **1000** | 1.483 |
| ff_wcs_hot_1v0 | 175.3 | 17.12 | 0 | **1000** | 2.407 |
| fs_wcs_cold | 439.8 | 9.048 | 0.0001 | 0.0007 | 1.772 |
| sf_cold | 552.6 | 9.986 | 0 | 0.0141 | 3.411 |
| sf_hot | 330.8 | 19.44 | 0 | 0.0231 | 1.897 |
| fs_cold | 453.7 | 9.709 | 0 | 0.0006 | 3.476 |
| fs_hot | 228.4 | 18.89 | 0 | 0.0046 | 1.778 |

The figures in parentheses at ff_wcs_cold come from a later run: in this one the operating point of `psr` failed there and it printed nothing. `signoff sim` of `psr` on commit 7ea55c1, whose operating point is seeded at the stage gates, reads 54.58 dB at 1 kHz and 28.06 dB at worst, with VREF 0.4505 V as in `power_up` (see the design notes). The other benches printed their figures at every crossing.

Every ramp with EN tied high settles within 21.4 us of VDD reaching 95 %, the slowest at ff with wcs passives, 1.0 V and 100 C, and the power-down current with every pin counted is at most 65.9 nA (ff at 1.32 V). The misses are those of the resistor crossings, as before: VREF 0.4426 to 0.5514 V and IREF 0.7903 to 1.225 uA, and the rows startup and en_high_level that need VREF inside 0.45 to 0.55 V there. At ff_wcs_cold row startup fails only at its 100 C point, where VREF reads 0.444 V.

## After the curvature term

Run of `make crossings` on commit af0255c, 25 Dec 2026, with the three curvature hinges and their cascoded sinks in the core, the re-centred trim ladder, the 0.5u/5u injectors, and the new crossing ss_bcs_hot_1v0 (ss, 1.0 V, 100 C, bcs passives). Mismatch was left out. A figure in bold misses its row, and the code in parentheses beside the TC is the nominal best code.

| crossing | main_vref | main_iref | startup | ptat_loop_pm | ctat_loop_pm | psr_1k | psr_all_frequencies | wakeup | power_on_ramp_settle | power_down_current | vref_tc (best code) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.5389 | 0.9818 | 1 | 76.28 | 64.62 | 41.41 | 24.67 | 18.61 | 18.29 | 5.054 | 45.93 (5) |
| ff_bcs_hot_1v0 | 0.4561 | 0.9933 | 1 | 72.75 | 68.01 | 43.02 | 22.32 | 10.77 | 14.06 | 54.21 | 33.56 (3) |
| ff_bcs_cold | 0.4512 | 1.001 | 1 | 68.86 | 55.91 | 53.11 | 28.48 | 6.119 | 8.503 | 73.1 | 41.41 (3) |
| ss_bcs_cold | (0.5474) | **(1.216)** | (1) | 70.3 | 57.83 | 39.86 | 24.35 | 12.9 | (12.67) | 5.041 | 29.43 (4) |
| ss_bcs_hot_1v0 | 0.5477 | 1.195 | (1) | 72.88 | 60.74 | 26.81 | 18.99 | 15.4 | 15.4 | 5.041 | 29.43 (4) |
| ff_wcs_cold | **0.4428** | 0.8057 | **0** | 74.91 | 62.18 | 52.82 | 28.55 | 15.41 | 16.43 | 73.1 | 37.71 (4) |
| ff_wcs_hot | **0.4443** | **0.7939** | **0** | 77.8 | 74.21 | 43.95 | 25.75 | 15.33 | 13.83 | 73.1 | 37.71 (4) |
| ff_wcs_hot_1v0 | **0.4425** | **0.7901** | **0** | 78.23 | 74.59 | 43.47 | 22.63 | 14.37 | 14.52 | 54.21 | 28.11 (4) |
| fs_wcs_cold | 0.5116 | 0.9319 | 1 | 75.45 | 63.93 | 52.81 | 28.88 | 14.71 | 14.96 | 33.07 | 50.94 (5) |
| sf_cold | 0.4753 | 0.9498 | 1 | 72.88 | 60.9 | 45.01 | 25.24 | 14.96 | 15.16 | 12.25 | 50.27 (3) |
| sf_hot | 0.4846 | 0.9522 | 1 | 74.75 | 67.05 | 50.45 | 24.63 | 11.36 | 14.2 | 20.77 | 56.07 (2) |
| fs_cold | 0.5144 | 1.029 | 1 | 73.14 | 60.98 | 43.86 | 25.72 | 13.28 | 13.51 | 25.2 | 35.87 (5) |
| fs_hot | 0.5107 | 1.004 | 1 | 75.11 | 64.69 | 47.97 | 24.85 | 10.9 | 9.746 | 33.07 | 38.44 (5) |

| crossing | scct_upper_saturation | scct_current_dependence | scct_ripple | en_high_level | en_mid_level |
|---|---|---|---|---|---|
| slow_cold | 596.1 | 9.286 | 0 | 0.0001 | 3.094 |
| ff_bcs_hot_1v0 | 198.3 | 20.11 | 0 | 0 | 1.502 |
| ff_bcs_cold | 405.7 | 10.48 | 0 | 0.0002 | 0.8264 |
| ss_bcs_cold | 610.6 | 10.74 | 0 | 0 | 2.71 |
| ss_bcs_hot_1v0 | 403.8 | 21.03 | 0 | 0.0009 | 2.699 |
| ff_wcs_cold | 391.5 | 8.897 | 0.0001 | **1000** | 0.8548 |
| ff_wcs_hot | 167.2 | 17.16 | 0 | **1000** | 0.9488 |
| ff_wcs_hot_1v0 | 175.3 | 17.12 | 0 | **1000** | 1.598 |
| fs_wcs_cold | 439.8 | 9.049 | 0 | 0 | 1.061 |
| sf_cold | 552.6 | 9.986 | 0 | 0 | 2.17 |
| sf_hot | 330.8 | 19.44 | 0 | 0 | 1.229 |
| fs_cold | 453.7 | 9.71 | 0 | 0 | 2.22 |
| fs_hot | 228.4 | 18.89 | 0 | 0.0003 | 1.159 |

In this run the zero-supply operating point of `power_up` and `power_on_ramps` failed at ss with bcs passives and -20 C (ss_bcs_cold, and the -20 C point of ss_bcs_hot_1v0), on a singular matrix in the extracted core. Both benches now shunt every node by 1 TOhm, as `tempco` does, and the figures in parentheses come from `signoff sim` of the two benches there on commit 3182e16: VREF 0.5474 V and IREF 1.216 uA at -20 C, started = 1 at -20 and 100 C, and 12.67 us for the slowest ramp. At tt the shunt moved VREF by 10 uV.

The nominal best code now lies between 2 (sf at 1.32 V and 100 C) and 5 (slow_cold and every fs crossing) at every crossing, and the TC at the best code is at most 56.1 ppm/C (was 114.1). The largest second difference of any code's sweep at any crossing is 6.1e-4 of the mean (sf_cold), against the 1.5e-3 at which `tempco_post.py` takes a point for a solver artefact. The curvature term flattens VREF at the nominal code, so with ff devices and wcs passives VREF now sits near 0.443 V at both temperatures and both supplies, and ff_wcs_cold joins the resistor crossings that miss the VREF window. There row startup reads 0 only because started requires VREF inside 0.45 to 0.55 V: both injectors are off (0.1 pA), VREF is still (0.15 uV peak to peak) and the ramp and EN-cycle states agree within 3.5 uV. The highest VREF is 0.5477 V, inside the window, and the highest IREF 1.216 uA at ss with bcs passives and -20 C. The CTAT loop keeps at least 55.9 degrees (ff_bcs_cold), lower than before because the hinge strings load its mirror gate. The supply rejection at 1 kHz is 26.8 dB at ss_bcs_hot_1v0, close to the 26 dB that row psr_1k holds at the sign-off corners, and the worst rejection over frequency is 19.0 dB there (row psr_all_frequencies holds 10 dB). Power-down is at most 73.1 nA (ff at 1.32 V), wake-up at most 18.6 us and power-on at most 18.3 us.


## After the hinge bias repair

Run of `make crossings` on commit 49a0fbe, 26 Dec 2026, with the hinge cascodes and their diodes at a twentieth of the sink density, and with `line_reg` among the benches. Mismatch was left out. A figure in bold misses its row, the code in parentheses beside the TC is the nominal best code, and the figure in parentheses beside the line regulation is that of the nominal code (the row takes the worst of the eight codes, code 7 at every crossing).

| crossing | main_vref | main_iref | startup | ptat_loop_pm | ctat_loop_pm | line_regulation | psr_1k | psr_all_frequencies | wakeup | power_on_ramp_settle | power_down_current | vref_tc (best code) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 0.539 | 0.9818 | 1 | 76.3 | 64.66 | 5.696 (4.438) | 41.41 | 24.74 | 18.6 | 18.29 | 5.214 | 49.49 (4) |
| ff_bcs_hot_1v0 | 0.4564 | 0.994 | 1 | 72.75 | 68.02 | 5.856 (4.949) | 44.01 | 22.31 | 10.75 | 13.62 | 57.89 | 38.17 (3) |
| ff_bcs_cold | 0.4512 | 1.001 | 1 | 68.85 | 55.9 | 3.611 (2.934) | 53.2 | 28.48 | 6.095 | 8.538 | 76.78 | 44.52 (3) |
| ss_bcs_cold | 0.5474 | **1.216** | **0** | 70.41 | 57.93 | 6.462 (5.015) | 39.86 | 24.77 | 12.85 | 12.62 | 5.209 | 39.74 (3) |
| ss_bcs_hot_1v0 | **0.5502** | **1.2** | **0** | 73.09 | 60.86 | 7.684 (5.793) | 38.82 | 19.82 | 15.41 | 15.43 | 5.209 | 39.74 (3) |
| ff_wcs_cold | **0.4429** | 0.8058 | **0** | 74.9 | 62.17 | 3.356 (2.761) | 52.91 | 28.56 | 15.42 | 16.44 | 76.77 | 40.5 (4) |
| ff_wcs_hot | **0.4445** | **0.7943** | **0** | 77.79 | 74.22 | 6.119 (5.324) | 44.08 | 25.71 | 15.33 | 13.82 | 76.77 | 40.5 (4) |
| ff_wcs_hot_1v0 | **0.4428** | **0.7906** | **0** | 78.22 | 74.6 | 6.119 (5.323) | 44 | 22.61 | 14.36 | 14.51 | 57.89 | 31.72 (4) |
| fs_wcs_cold | 0.5116 | 0.9319 | 1 | 75.44 | 63.94 | 4.489 (3.521) | 52.81 | 28.89 | 14.71 | 14.93 | 35 | 49.77 (5) |
| sf_cold | 0.4753 | 0.9498 | 1 | 72.88 | 60.9 | 3.872 (3.054) | 45.01 | 25.3 | 14.95 | 15.17 | 12.71 | 55.4 (2) |
| sf_hot | 0.4849 | 0.9526 | 1 | 74.74 | 67.05 | 4.879 (3.902) | 51.11 | 24.59 | 11.36 | 14.12 | 21.24 | 53.51 (2) |
| fs_cold | 0.5144 | 1.029 | 1 | 73.13 | 61 | 4.701 (3.676) | 43.86 | 25.74 | 13.31 | 13.54 | 27.14 | 37.21 (5) |
| fs_hot | 0.5108 | 1.004 | 1 | 75.11 | 64.72 | 5.958 (4.693) | 48.14 | 24.83 | 10.91 | 9.753 | 35 | 39.26 (5) |

| crossing | scct_upper_saturation | scct_current_dependence | scct_ripple | en_high_level | en_mid_level |
|---|---|---|---|---|---|
| slow_cold | 596.1 | 9.286 | 0 | 0.0001 | 3.094 |
| ff_bcs_hot_1v0 | 198.3 | 20.11 | 0 | 0.0001 | 1.502 |
| ff_bcs_cold | 405.7 | 10.48 | 0 | 0.0002 | 0.8264 |
| ss_bcs_cold | 610.6 | 10.74 | 0 | 0 | 2.71 |
| ss_bcs_hot_1v0 | 403.8 | 21.03 | 0 | **1000** | 2.699 |
| ff_wcs_cold | 391.5 | 8.897 | 0.0001 | **1000** | 0.8547 |
| ff_wcs_hot | 167.2 | 17.16 | 0 | **1000** | 0.9489 |
| ff_wcs_hot_1v0 | 175.3 | 17.12 | 0 | **1000** | 1.597 |
| fs_wcs_cold | 439.8 | 9.049 | 0 | 0 | 1.061 |
| sf_cold | 552.6 | 9.986 | 0.0001 | 0 | 2.17 |
| sf_hot | 330.8 | 19.44 | 0 | 0 | 1.229 |
| fs_cold | 453.7 | 9.71 | 0 | 0 | 2.22 |
| fs_hot | 228.4 | 18.89 | 0 | 0.0004 | 1.159 |

Line regulation now meets 10 mV/V at every crossing, at most 7.68 mV/V at code 7 and 5.79 mV/V at the nominal code with ss devices, bcs passives, 1.0 V and 100 C, where on commit f514a6c it read 14.93 and 13.08 mV/V. The supply rejection at 1 kHz there rose from 26.8 to 38.8 dB, since the hinge currents no longer follow the supply. Every row that held on commit af0255c still holds, except where a row needs VREF or IREF inside its window with ss devices and bcs passives. There VREF now reads 0.5502 V and IREF 1.2003 uA at 1.0 V and 100 C, about what they already read at 1.32 V. Row startup reads 0 at the 100 C point of ss_bcs_cold and ss_bcs_hot_1v0, and en_high_level 1000 at ss_bcs_hot_1v0, only because both need VREF inside 0.45 to 0.55 V: both injectors are off (2.7 pA), VREF is still (0.08 uV peak to peak), the ramp and EN-cycle states agree within 0.2 uV, and VREF moves by 0.001 mV with EN at 0.7 VDD. The nominal best code lies between 2 and 5, and the TC at the best code is at most 55.4 ppm/C (sf_cold). The CTAT loop keeps at least 55.9 degrees (ff_bcs_cold), power-down is at most 76.8 nA (ff at 1.32 V), wake-up at most 18.6 us and power-on at most 18.3 us.

The resistor crossings were also run at both supplies and at -20, 27, 60 and 100 C (`signoff sim` of `power_up` on the configuration that `make crossings` writes, with `--at vdd=1.0,1.32 --at temp=-20,27,60,100`), on commit f514a6c before the repair and on commit 49a0fbe after it. A figure in bold lies outside the window.

| crossing | VDD (V) | -20 C | 27 C | 60 C | 100 C |
|---|---|---|---|---|---|
| ss_bcs_hot_1v0, VREF (V) | 1.0 | 0.5474 | 0.5493 | **0.5503** | **0.5502** |
| ss_bcs_hot_1v0, VREF (V) | 1.32 | 0.5490 | **0.5510** | **0.5521** | **0.5520** |
| ss_bcs_hot_1v0, IREF (uA) | 1.0 | **1.2163** | **1.2134** | **1.2094** | **1.2003** |
| ss_bcs_hot_1v0, IREF (uA) | 1.32 | **1.2202** | **1.2173** | **1.2135** | **1.2045** |
| ff_wcs_hot_1v0, VREF (V) | 1.0 | **0.4420** | **0.4433** | **0.4431** | **0.4428** |
| ff_wcs_hot_1v0, VREF (V) | 1.32 | **0.4429** | **0.4443** | **0.4442** | **0.4445** |
| ff_wcs_hot_1v0, IREF (uA) | 1.0 | 0.8032 | 0.8012 | **0.7967** | **0.7906** |
| ff_wcs_hot_1v0, IREF (uA) | 1.32 | 0.8058 | 0.8038 | **0.7995** | **0.7943** |

Over these points VREF spans 0.4420 to 0.5521 V and IREF 0.7906 to 1.2202 uA after the repair, against 0.4419 to 0.5521 V and 0.7901 to 1.2202 uA before it, so the misses of the resistor crossings keep their extremes. Before the repair the starved hinges held VREF at 1.0 V and 100 C with ss devices and bcs passives at 0.5477 V, inside the window, while at 1.32 V it read 0.5519 V. The pending reasons of rows crossing_vref and crossing_iref give the extremes over both supplies.
