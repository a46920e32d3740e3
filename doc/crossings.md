<!-- Written by crossings/table.py from build/crossings and build/mismatch; edit the script, not this page. -->

# Crossing corners and mismatch

The locked corners pair slow devices with cold, low supply and high resistance and capacitance, and fast devices with hot, high supply and low resistance and capacitance. The crossing corners break those pairings within the specification's ranges, and each block bench, the stability bench and the start-up bench run once at each of them. The mismatch run repeats the stability and start-up benches over fixed-seed samples at tt. Neither run is part of CI. This page is written by crossings/table.py from the run folders.

## Crossing corners

| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | nominal | nominal |
| ss_cold_nominal_rc | ss | 1.75 | -40 | nominal | nominal |
| ff_hot_low_supply | ff | 1.75 | 105 | nominal | nominal |
| ss_cold_low_rc | ss | 1.75 | -40 | low | low |
| ff_hot_high_rc | ff | 1.95 | 105 | high | high |
| ss_hot_high_supply | ss | 1.95 | 105 | nominal | nominal |

The run is `make crossings` on commit 7940955, which runs `signoff sim crossings/mustep_crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/CORNER/BENCH` for every bench and corner, on the schematics with the wire-load estimates that they hold at that commit. The tt column is there for comparison.

### Rows

Each cell is the worst value at that corner.

| Row | Limit | tt | ss_cold_nominal_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ss_hot_high_supply |
|---|---|---|---|---|---|---|---|
| pm_0p1ma | at least 45 deg | 62.75 | 65.93 | 61.1 | 66.02 | 60.63 | 61.12 |
| pm_2ma | at least 45 deg | 57.68 | 60.06 | 56.33 | 59.03 | 55.01 | 53.14 |
| pm_20ma | at least 45 deg | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | 67.13 |
| pm_switchover | at least 45 deg | 52.58 | 54.1 | 52.24 | 53.03 | 52 | 49.9 |
| startup_settle | at most 20 us | 8.3883 | 8.1023 | 9.2995 | 6.1707 | 11.631 | 8.6774 |
| startup_peak | at most 1.6 V | 1.5009 | 1.5012 | 1.499 | 1.5012 | 1.4991 | 1.5005 |

### Stability and start-up figures with no row

A figure printed more than once (settle_us and peak_v for each start-up case) is given as its range.

| Bench | Figure | tt | ss_cold_nominal_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ss_hot_high_supply |
|---|---|---|---|---|---|---|---|
| stability | switch_ma | 0.4082 | 0.4154 | 0.4025 | 0.4138 | 0.3948 | 0.3955 |
| stability | mp1_20ma_ma | 1.323 | 1.364 | 1.74 | 1.364 | 1.134 | 1.012 |
| stability | pm_noload_deg | 30.95 | 34.88 | 29.27 | 34.94 | 27.43 | 29.84 |
| stability | pm_ring_0ma_deg | 32.94 | 37.08 | 30.45 | 37.08 | 28.08 | 31.7 |
| startup | settle_us | 8.294 to 8.388 | 7.997 to 8.102 | 8.866 to 9.299 | 6.082 to 6.171 | 11.25 to 11.63 | 8.618 to 8.677 |
| startup | peak_v | 1.5 to 1.501 | 1.5 to 1.501 | 1.494 to 1.499 | 1.5 to 1.501 | 1.496 to 1.499 | 1.5 |

### Block benches

| Bench | Figure | tt | ss_cold_nominal_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ss_hot_high_supply |
|---|---|---|---|---|---|---|---|
| blk_ea | g1_max_v | 1.672 | 1.626 | 1.619 | 1.626 | 1.82 | 1.808 |
| blk_ea | g1_min_v | 0.0822 | 0.07264 | 0.09639 | 0.07264 | 0.0972 | 0.09934 |
| blk_ea | ea_offset_mv | 0.086 | 0.132 | -1.79 | 0.132 | -1.74 | -0.046 |
| blk_ea | ea_iq_ua | 17.13 | 18.22 | 16.2 | 18.22 | 16.24 | 17.21 |
| blk_ea | mp1_ma | 0.9938 | 0.9987 | 0.9994 | 0.9987 | 1.001 | 1.01 |
| blk_ea | ea_gain_db | 61.59 | 56.93 | 46.97 | 56.93 | 47.52 | 64.05 |
| blk_ea | ea_ugf_mhz | 5.42 | 5.211 | 5.076 | 5.232 | 5.254 | 5.328 |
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
| blk_softstart | rise_us | 4.689 | 4.52 | 4.939 | 3.439 | 6.269 | 4.862 |
| blk_softstart | settled_8us_pct | 97.65 | 97.95 | 97.15 | 99.4 | 93.94 | 97.31 |
| blk_softstart | final_error_mv | 0.0002 | 0.0001 | 0.007 | 0.0001 | 0.0084 | 0.004 |
| blk_softstart | vrefs_off_mv | 1.975 | 1.615 | 2.47 | 1.878 | 1.987 | 2.53 |
| blk_cout | cout_pf | 99.99 | 99.99 | 99.99 | 88.43 | 112.2 | 99.99 |
| blk_cout | unit_pf | 1.818 | 1.818 | 1.818 | 1.608 | 2.04 | 1.818 |
| blk_cout | density_ff_um2 | 2.02 | 2.02 | 2.02 | 1.787 | 2.267 | 2.02 |

## Mismatch at tt

The run is `make mismatch` on commit 7940955, which runs `signoff sim crossings/mustep_crossings.toml BENCH --corner tt -j 2 --out build/mismatch/BENCH` for each bench. It draws 30 mismatch samples (seeds 1 to 30) on the schematic, and runs the nominal tt deck once more.

A figure printed more than once in a run (pm_switch_deg at each load around the switchover, settle_us and peak_v for each start-up case) counts at its worse end, as named beside it. The statistics are over the samples, and 3 sigma is three standard deviations of the samples.

| Bench | Figure | Nominal | Mean | 3 sigma | Least | Greatest |
|---|---|---|---|---|---|---|
| stability | switch_ma (least) | 0.4082 | 0.4201 | 0.1392 | 0.3457 | 0.5368 |
| stability | mp1_20ma_ma (least) | 1.323 | 1.344 | 0.2741 | 1.209 | 1.615 |
| stability | pm_0p1ma_deg (least) | 62.75 | 62.97 | 2.804 | 61.41 | 65.38 |
| stability | pm_2ma_deg (least) | 57.68 | 58.12 | 3.57 | 55.74 | 60.29 |
| stability | pm_20ma_deg (least) | 76.35 | 76.35 | 0 | 76.35 | 76.35 |
| stability | pm_switch_deg (least) | 52.58 | 52.99 | 2.967 | 51.38 | 55.06 |
| stability | pm_noload_deg (least) | 30.95 | 31.37 | 4.812 | 28.49 | 34.92 |
| stability | pm_ring_0ma_deg (least) | 32.94 | 33.39 | 5.148 | 30.28 | 37.14 |
| startup | settle_us (greatest) | 8.388 | 8.597 | 1.715 | 7.65 | 10.23 |
| startup | peak_v (greatest) | 1.501 | 1.499 | 0.0201 | 1.484 | 1.514 |

Rows as signoff sim judged them in the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| pm_0p1ma | at least 45 deg | 62.75 | tt | met on the schematic |
| pm_2ma | at least 45 deg | 57.68 | tt | met on the schematic |
| pm_20ma | at least 45 deg | 76.35 | tt | met on the schematic |
| pm_switchover | at least 45 deg | 52.58 | tt | met on the schematic |
| pm_0p1ma_mismatch | at least 45 deg | 61.41 | tt sample 29 | met on the schematic |
| pm_2ma_mismatch | at least 45 deg | 55.74 | tt sample 6 | met on the schematic |
| pm_20ma_mismatch | at least 45 deg | 76.35 | tt sample 1 | met on the schematic |
| pm_switchover_mismatch | at least 45 deg | 51.38 | tt sample 29 | met on the schematic |
| startup_settle | at most 20 us | 8.3883 | tt | met on the schematic |
| startup_peak | at most 1.6 V | 1.5009 | tt | met on the schematic |
| startup_settle_mismatch | at most 20 us | 10.233 | tt sample 8 | met on the schematic |
| startup_peak_mismatch | at most 1.6 V | 1.5138 | tt sample 5 | met on the schematic |

## Misses and failed runs

Every run finished and every row was met.
