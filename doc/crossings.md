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

The run is `make crossings` on commit 568840c, which runs `signoff sim crossings/mustep_crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/CORNER/BENCH` for every bench and corner, with the core as its extracted layout (capacitance only) and the other blocks as schematics with the wire-load estimates that they hold at that commit. The tt column is there for comparison.

### Rows

Each cell is the worst value at that corner.

| Row | Limit | tt | ss_cold_nominal_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ss_hot_high_supply |
|---|---|---|---|---|---|---|---|
| pm_0p1ma | at least 45 deg | 64.88 | 67.41 | 63.84 | 67.48 | 63.76 | 63.36 |
| pm_2ma | at least 45 deg | 56.31 | 58.85 | 54.82 | 57.94 | 53.3 | 51.75 |
| pm_20ma | at least 45 deg | 74.5 | 71.99 | 76.35 | 72.94 | 68.89 | 65.97 |
| pm_switchover | at least 45 deg | 50.67 | 52.4 | 50.06 | 51.43 | 49.64 | 47.98 |
| startup_settle | at most 20 us | 8.4315 | 8.1382 | 9.4123 | 6.1554 | 11.738 | 8.7505 |
| startup_peak | at most 1.6 V | 1.5009 | 1.501 | 1.4993 | 1.5009 | 1.4993 | 1.5004 |
| psr_10khz | at least 30 dB | 52.357 | 48.443 | 32.23 | 48.506 | 54.304 | 60.459 |
| psr_1mhz | at least 20 dB | 34.387 | 24.853 | **9.9166, missed** | 22.127 | 20.794 | **18.953, missed** |

### Stability, supply rejection and start-up figures with no row

A figure printed more than once (settle_us and peak_v for each start-up case) is given as its range.

| Bench | Figure | tt | ss_cold_nominal_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ss_hot_high_supply |
|---|---|---|---|---|---|---|---|
| stability | switch_ma | 0.4059 | 0.4114 | 0.3985 | 0.4088 | 0.3881 | 0.3878 |
| stability | mp1_20ma_ma | 1.311 | 1.335 | 1.708 | 1.336 | 1.13 | 1 |
| stability | pm_noload_deg | 30.39 | 34.2 | 28.59 | 34.6 | 26.49 | 29.56 |
| stability | pm_ring_0ma_deg | 32.24 | 36.31 | 29.93 | 36.67 | 27 | 31.21 |
| startup | settle_us | 8.35 to 8.431 | 8.048 to 8.138 | 8.956 to 9.412 | 6.082 to 6.155 | 11.33 to 11.74 | 8.691 to 8.75 |
| startup | peak_v | 1.5 to 1.501 | 1.5 to 1.501 | 1.494 to 1.499 | 1.5 to 1.501 | 1.495 to 1.499 | 1.5 |
| psr | psr_10k_db | 52.36 | 48.44 | 32.23 | 48.51 | 54.3 | 60.46 |
| psr | psr_1m_db | 34.39 | 24.85 | 9.917 | 22.13 | 20.79 | 18.95 |
| psr | mp1_20ma_1p75v_ma | 1.538 | 1.335 | 1.708 | 1.336 | 1.705 | 1.427 |

### Block benches

| Bench | Figure | tt | ss_cold_nominal_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ss_hot_high_supply |
|---|---|---|---|---|---|---|---|
| blk_ea | g1_max_v | 1.673 | 1.635 | 1.611 | 1.634 | 1.811 | 1.811 |
| blk_ea | g1_min_v | 0.1298 | 0.1166 | 0.1503 | 0.1087 | 0.1603 | 0.1445 |
| blk_ea | ea_offset_mv | 0.097 | 0.124 | -1.767 | 0.113 | -1.736 | -0.052 |
| blk_ea | ea_iq_ua | 17.1 | 17.25 | 16.93 | 17.31 | 16.99 | 16.92 |
| blk_ea | mp1_ma | 1.001 | 1.001 | 1 | 1 | 0.999 | 1.009 |
| blk_ea | ea_gain_db | 60.85 | 57.36 | 46.48 | 58.03 | 47.03 | 64.48 |
| blk_ea | ea_ugf_mhz | 5.501 | 5.298 | 5.175 | 5.322 | 5.363 | 5.423 |
| blk_dynbias | ratio_1ma | 577.4 | 521.2 | 736.4 | 521.2 | 1136 | 1108 |
| blk_dynbias | ratio_20ma | 1148 | 1218 | 952.3 | 1218 | 1290 | 1573 |
| blk_sense | g2_off_v | 1.8 | 1.75 | 1.75 | 1.75 | 1.95 | 1.95 |
| blk_sense | g2_off_drop_mv | 1.636e-05 | 1.232e-05 | 0.000301 | 1.232e-05 | 0.0003074 | 0.0002067 |
| blk_sense | threshold_ua | 8.77 | 9.51 | 8.179 | 9.51 | 7.973 | 8.697 |
| blk_sense | mp2_ma_at_40ua | 33.94 | 32.94 | 27.54 | 32.94 | 39.36 | 46.24 |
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

The run is `make mismatch` on commit 568840c, which runs `signoff sim crossings/mustep_crossings.toml BENCH --corner CORNER -j 4 --out build/mismatch/CORNER/BENCH` for stability at tt, startup at tt, stability at ff_hot. It draws 30 mismatch samples (seeds 1 to 30) with the core as its extracted layout, and runs the nominal deck once more.

A figure printed more than once in a run (pm_switch_deg at each load around the switchover, settle_us and peak_v for each start-up case) counts at its worse end, as named beside it. The statistics are over the samples, and 3 sigma is three standard deviations of the samples.

| Bench | Corner | Figure | Nominal | Mean | 3 sigma | Least | Greatest |
|---|---|---|---|---|---|---|---|
| stability | tt | switch_ma (least) | 0.4059 | 0.4282 | 0.1255 | 0.3532 | 0.5135 |
| stability | tt | mp1_20ma_ma (least) | 1.311 | 1.351 | 0.3348 | 1.161 | 1.689 |
| stability | tt | pm_0p1ma_deg (least) | 64.88 | 64.48 | 4.858 | 57.03 | 66.59 |
| stability | tt | pm_2ma_deg (least) | 56.31 | 56.34 | 4.295 | 54.09 | 59.83 |
| stability | tt | pm_20ma_deg (least) | 74.5 | 74.52 | 2.992 | 71.39 | 76.35 |
| stability | tt | pm_switch_deg (least) | 50.67 | 50.96 | 4.045 | 48.57 | 54.73 |
| stability | tt | pm_noload_deg (least) | 30.39 | 30.36 | 3.302 | 27.54 | 32.34 |
| stability | tt | pm_ring_0ma_deg (least) | 32.24 | 32.19 | 3.507 | 29.17 | 34.29 |
| startup | tt | settle_us (greatest) | 8.431 | 8.4 | 1.485 | 7.422 | 9.368 |
| startup | tt | peak_v (greatest) | 1.501 | 1.502 | 0.02186 | 1.49 | 1.519 |
| stability | ff_hot | switch_ma (least) | 0.3881 | 0.4064 | 0.1061 | 0.344 | 0.478 |
| stability | ff_hot | mp1_20ma_ma (least) | 1.132 | 1.155 | 0.234 | 1.013 | 1.363 |
| stability | ff_hot | pm_0p1ma_deg (least) | 63.15 | 63 | 2.569 | 60.9 | 64.76 |
| stability | ff_hot | pm_2ma_deg (least) | 51.06 | 51.15 | 3.82 | 49.16 | 54.28 |
| stability | ff_hot | pm_20ma_deg (least) | 68.33 | 68.19 | 3.939 | 65.7 | 70.2 |
| stability | ff_hot | pm_switch_deg (least) | 47.15 | 47.44 | 3.281 | 45.63 | 50.34 |
| stability | ff_hot | pm_noload_deg (least) | 27.39 | 27.38 | 2.856 | 24.99 | 28.97 |
| stability | ff_hot | pm_ring_0ma_deg (least) | 28.29 | 28.3 | 2.979 | 25.87 | 30 |

Rows as signoff sim judged them in the same runs:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| pm_0p1ma | at least 45 deg | 64.88 | tt | met on the schematic |
| pm_2ma | at least 45 deg | 56.31 | tt | met on the schematic |
| pm_20ma | at least 45 deg | 74.5 | tt | met on the schematic |
| pm_switchover | at least 45 deg | 50.67 | tt | met on the schematic |
| pm_0p1ma_mismatch | at least 45 deg | 57.03 | tt sample 13 | met on the schematic |
| pm_2ma_mismatch | at least 45 deg | 54.09 | tt sample 8 | met on the schematic |
| pm_20ma_mismatch | at least 45 deg | 71.39 | tt sample 4 | met on the schematic |
| pm_switchover_mismatch | at least 45 deg | 48.57 | tt sample 14 | met on the schematic |
| startup_settle | at most 20 us | 8.4315 | tt | met on the schematic |
| startup_peak | at most 1.6 V | 1.5009 | tt | met on the schematic |
| startup_settle_mismatch | at most 20 us | 9.3681 | tt sample 8 | met on the schematic |
| startup_peak_mismatch | at most 1.6 V | 1.5188 | tt sample 27 | met on the schematic |
| pm_0p1ma | at least 45 deg | 63.15 | ff_hot | met on the schematic |
| pm_2ma | at least 45 deg | 51.06 | ff_hot | met on the schematic |
| pm_20ma | at least 45 deg | 68.33 | ff_hot | met on the schematic |
| pm_switchover | at least 45 deg | 47.15 | ff_hot | met on the schematic |
| pm_0p1ma_mismatch | at least 45 deg | 60.9 | ff_hot sample 3 | met on the schematic |
| pm_2ma_mismatch | at least 45 deg | 49.16 | ff_hot sample 8 | met on the schematic |
| pm_20ma_mismatch | at least 45 deg | 65.7 | ff_hot sample 17 | met on the schematic |
| pm_switchover_mismatch | at least 45 deg | 45.63 | ff_hot sample 14 | met on the schematic |

## Misses and failed runs

- missed: psr_1mhz at ff_hot_low_supply: 9.9166 dB (at least 20)
- missed: psr_1mhz at ss_hot_high_supply: 18.953 dB (at least 20)
