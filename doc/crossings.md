# Crossings

The three corners of the sign-off (tt, slow_cold and fast_hot) tie the device corner to one supply, one temperature and one corner of the resistors and capacitors. The specification's ranges also allow the crossings between them, so we run the benches of every block once at each crossing below, outside CI. `make crossings` writes a copy of `signoff/havenref.toml` with these corners into `build/crossings/`, runs `signoff sim` on the benches at each one, and keeps every log and the row lines in `build/crossings/summary.txt`. The crossings that failed are held in CI by `signoff/havenref_crossings.toml`, whose rows carry the specification's limits at those corners only, so that the locked rows keep their three corners.

| crossing | devices | VDD (V) | temperature (C) | rppd and MIM |
|---|---|---|---|---|
| slow_cold | ss | 1.0 | -20 | wcs |
| ff_bcs_hot_1v0 | ff | 1.0 | 100 | bcs |
| ff_bcs_cold | ff | 1.32 | -20 | bcs |
| ss_bcs_cold | ss | 1.0 | -20 | bcs |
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
