<!-- Written by crossings/table.py from build/crossings and build/mismatch; edit the script, not this page. -->

# Crossing corners and mismatch

The locked corners pair slow devices with cold, low supply and high resistance and capacitance, and fast devices with hot, high supply and low resistance and capacitance. The crossing corners break those pairings within the specification's ranges, and each block bench, the stability, supply-rejection and start-up benches run once at each of them. The mismatch run repeats the stability and start-up benches over fixed-seed samples at tt, and the stability bench at ff_hot. Neither run is part of CI. This page is written by crossings/table.py from the run folders.

## Crossing corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nominal | nominal |
| ss_cold_nominal_rc | ss | 1.75 | -40 | nominal | nominal |
| ff_hot_low_supply | ff | 1.75 | 105 | nominal | nominal |
| ss_cold_low_rc | ss | 1.75 | -40 | low | low |
| ff_hot_high_rc | ff | 1.95 | 105 | high | high |
| ss_hot_high_supply | ss | 1.95 | 105 | nominal | nominal |

The run is `make crossings` on commit 34f4122, which runs `signoff sim crossings/mustep_crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/CORNER/BENCH` for every bench and corner, with the core as its extracted layout (capacitance only) and the other blocks as schematics with the wire-load estimates that they hold at that commit. The tt column is there for comparison.

### Rows

Each cell is the worst value at that corner.

| Row | Limit | tt | ss_cold_nominal_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ss_hot_high_supply |
|---|---|---|---|---|---|---|---|
| pm_0p1ma | at least 45 deg | 59.48 | 60.75 | 59.2 | 62.18 | 57.81 | 57.75 |
| pm_2ma | at least 45 deg | 59.95 | 62.75 | 60.36 | 62.44 | 58.7 | 55.95 |
| pm_20ma | at least 45 deg | 70.19 | 67.72 | 68.97 | 66.58 | 62.9 | 60.62 |
| pm_switchover | at least 45 deg | 47.82 | 51.02 | 50.83 | 50.54 | 47.74 | 46.84 |
| startup_settle | at most 20 us | 8.0052 | 7.995 | 8.9756 | 7.0178 | 11.328 | 8.4268 |
| startup_peak | at most 1.6 V | 1.5089 | 1.5089 | 1.5056 | 1.5155 | 1.5057 | 1.5078 |
| psr_10khz | at least 30 dB | 53.393 | 41.362 | 35.67 | 47.377 | 58.401 | 60.863 |
| psr_1mhz | at least 20 dB | **18.25, missed** | **16.017, missed** | **14.019, missed** | **15.476, missed** | **17.214, missed** | **14.704, missed** |

### Stability, supply rejection and start-up figures with no row

A figure printed more than once (settle_us and peak_v for each start-up case) is given as its range.

| Bench | Figure | tt | ss_cold_nominal_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ss_hot_high_supply |
|---|---|---|---|---|---|---|---|
| stability | switch_ma | 0.8578 | 0.868 | 0.8819 | 0.8636 | 0.8332 | 0.8168 |
| stability | mp1_20ma_ma | 1.304 | 1.345 | 1.624 | 1.343 | 1.181 | 1.095 |
| stability | pm_noload_deg | 49.89 | 55.29 | 48.18 | 55.63 | 45.66 | 50.42 |
| stability | pm_ring_0ma_deg | 54.92 | 60.95 | 51.94 | 61.12 | 49.17 | 55.86 |
| startup | settle_us | 7.527 to 8.005 | 7.672 to 7.995 | 8.194 to 8.976 | 6.222 to 7.018 | 10.13 to 11.33 | 8.183 to 8.427 |
| startup | peak_v | 1.503 to 1.509 | 1.503 to 1.509 | 1.498 to 1.506 | 1.508 to 1.515 | 1.499 to 1.506 | 1.506 to 1.508 |
| psr | psr_10k_db | 53.39 | 41.36 | 35.67 | 47.38 | 58.4 | 60.86 |
| psr | psr_1m_db | 18.25 | 16.02 | 14.02 | 15.48 | 17.21 | 14.7 |
| psr | mp1_20ma_1p75v_ma | 1.484 | 1.345 | 1.624 | 1.343 | 1.621 | 1.461 |

### Block benches

| Bench | Figure | tt | ss_cold_nominal_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ss_hot_high_supply |
|---|---|---|---|---|---|---|---|
| blk_ea | g1_max_v | 1.711 | 1.67 | 1.653 | 1.669 | 1.853 | 1.853 |
| blk_ea | g1_min_v | 0.1399 | 0.1229 | 0.1637 | 0.114 | 0.1765 | 0.1558 |
| blk_ea | ea_offset_mv | 1.201 | 1.106 | -0.308 | 1.094 | -0.28 | 0.94 |
| blk_ea | ea_iq_ua | 38.92 | 37.71 | 37.32 | 37.63 | 40.09 | 38.88 |
| blk_ea | mp1_ma | 1.001 | 1 | 0.9976 | 1.001 | 1 | 1.001 |
| blk_ea | ea_gain_db | 47.64 | 52.58 | 52.38 | 48.64 | 53.87 | 48.62 |
| blk_ea | ea_ugf_mhz | 5.032 | 4.723 | 4.927 | 4.721 | 5.004 | 4.894 |
| blk_dynbias | ratio_0p1ma | 1218 | 1348 | 1134 | 1352 | 1132 | 1278 |
| blk_dynbias | ratio_0p5ma | 1292 | 1346 | 1261 | 1353 | 1251 | 1315 |
| blk_dynbias | dyn_clamp_ua | 0.7858 | 0.7773 | 0.792 | 0.7757 | 0.7946 | 0.7847 |
| blk_dynbias | clamp_mp1_ma | 0.9564 | 0.9809 | 1.023 | 0.9855 | 0.9384 | 0.9523 |
| blk_sense | g2_off_v | 1.8 | 1.75 | 1.75 | 1.75 | 1.95 | 1.95 |
| blk_sense | g2_off_drop_mv | 4.477e-06 | 3.077e-06 | 0.0001453 | 3.077e-06 | 0.000148 | 9.919e-05 |
| blk_sense | threshold_ua | 17.4 | 18.58 | 16.43 | 18.58 | 16.13 | 17.4 |
| blk_sense | mp2_ma_at_40ua | 43.66 | 39.26 | 35.45 | 39.26 | 52.97 | 59.25 |
| blk_mp1 | sense_ratio_0p1ma | 49.07 | 50.19 | 48.22 | 50.19 | 48.47 | 49.84 |
| blk_mp1 | sense_ratio_1ma | 51.52 | 52.72 | 54.4 | 52.72 | 50.47 | 51.14 |
| blk_mp1 | vsg_8ua_v | 0.816 | 0.9954 | 0.6193 | 0.9954 | 0.6149 | 0.6578 |
| blk_mp2 | ion_ma | 35.67 | 28.98 | 37.92 | 28.98 | 44.21 | 37.04 |
| blk_mp2 | ileak_ua | 0.00098 | 2.593e-07 | 1.666 | 2.593e-07 | 2.896 | 0.07059 |
| blk_mp2 | bias_ma | 10 | 10 | 10 | 10 | 10 | 10 |
| blk_mp2 | cgate_pf | 1.084 | 1.101 | 1.103 | 1.101 | 1.077 | 1.044 |
| blk_mp2 | cgd_pf | 0.3065 | 0.3291 | 0.3459 | 0.3291 | 0.2932 | 0.274 |
| blk_mp2 | gm_ms | 71.35 | 79.07 | 54.82 | 79.07 | 61.05 | 64.85 |
| blk_divider | current_ua | 8.001 | 8.299 | 7.584 | 9.735 | 6.662 | 7.703 |
| blk_divider | ratio | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 |
| blk_divider | ratio_error_pct | 9.77e-13 | 9.193e-12 | 1.401e-11 | -5.507e-12 | 1.281e-11 | -6.428e-12 |
| blk_divider | noise_uvrms | 84.21 | 73.5 | 96.09 | 68.27 | 101.1 | 96.01 |
| blk_divider | noise_expected_uvrms | 86.32 | 74.7 | 99.51 | 68.97 | 106.2 | 98.74 |
| blk_divider | noise_ratio | 0.9755 | 0.9839 | 0.9656 | 0.9898 | 0.9526 | 0.9724 |
| blk_softstart | rise_us | 4.741 | 4.57 | 5.006 | 3.482 | 6.324 | 4.919 |
| blk_softstart | settled_8us_pct | 97.54 | 97.86 | 97 | 99.36 | 93.76 | 97.18 |
| blk_softstart | final_error_mv | 0.0002 | 0.0001 | 0.0072 | 0.0001 | 0.0087 | 0.0042 |
| blk_softstart | vrefs_off_mv | 9.283e-06 | 1.37e-06 | 1.112e-05 | -3.262e-06 | 1.076e-05 | -1.682e-06 |
| blk_cout | cout_pf | 99.99 | 99.99 | 99.99 | 88.43 | 112.2 | 99.99 |
| blk_cout | unit_pf | 1.818 | 1.818 | 1.818 | 1.608 | 2.04 | 1.818 |
| blk_cout | density_ff_um2 | 2.02 | 2.02 | 2.02 | 1.787 | 2.267 | 2.02 |

## Mismatch

The run is `make mismatch` on commit 34f4122, which runs `signoff sim crossings/mustep_crossings.toml BENCH --corner CORNER -j 3 --out build/mismatch/CORNER/BENCH` for stability at tt, startup at tt, stability at ff_hot. It draws 30 mismatch samples (seeds 1 to 30) with the core as its extracted layout, and runs the nominal deck once more.

A figure printed more than once in a run (pm_switch_deg at each load around the switchover, settle_us and peak_v for each start-up case) counts at its worse end, as named beside it. The statistics are over the samples, and 3 sigma is three standard deviations of the samples.

| Bench | Corner | Figure | Nominal | Mean | 3 sigma | Least | Greatest |
|---|---|---|---|---|---|---|---|
| startup | tt | settle_us (greatest) | 8.005 | 8.241 | 1.805 | 7.473 | 10.28 |
| startup | tt | peak_v (greatest) | 1.509 | 1.507 | 0.02777 | 1.485 | 1.523 |

Rows as signoff sim judged them in the same runs:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| startup_settle | at most 20 us | 8.0052 | tt | met on the schematic |
| startup_peak | at most 1.6 V | 1.5089 | tt | met on the schematic |
| startup_settle_mismatch | at most 20 us | 10.281 | tt sample 19 | met on the schematic |
| startup_peak_mismatch | at most 1.6 V | 1.5225 | tt sample 2 | met on the schematic |

## Misses and failed runs

- missed: psr_1mhz at tt: 18.25 dB (at least 20)
- missed: psr_1mhz at ss_cold_nominal_rc: 16.017 dB (at least 20)
- missed: psr_1mhz at ff_hot_low_supply: 14.019 dB (at least 20)
- missed: psr_1mhz at ss_cold_low_rc: 15.476 dB (at least 20)
- missed: psr_1mhz at ff_hot_high_rc: 17.214 dB (at least 20)
- missed: psr_1mhz at ss_hot_high_supply: 14.704 dB (at least 20)
- failed: stability mismatch at tt: signoff sim exited 1 (pm_0p1ma_mismatch not measured; pm_2ma_mismatch not measured; pm_20ma_mismatch not measured; pm_switchover_mismatch not measured)
- failed: stability mismatch at ff_hot: signoff sim exited 1 (pm_0p1ma_mismatch not measured; pm_2ma_mismatch not measured; pm_20ma_mismatch not measured; pm_switchover_mismatch not measured)
