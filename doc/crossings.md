# Crossings

The three corners of the sign-off (tt, slow_cold and fast_hot) tie the device corner to one supply, one temperature and one corner of the resistors and capacitors. The specification's ranges also allow the crossings between them, so we run the benches of every block once at each crossing below, outside CI. `make crossings` writes a copy of `signoff/havenref.toml` with these corners into `build/crossings/`, runs `signoff sim` on `power_up`, `power_down`, `stability`, `wakeup` and `tempco` at each one, and keeps every log and the row lines in `build/crossings/summary.txt`.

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
