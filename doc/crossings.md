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

The run is `make crossings` on commit 19ae608, which runs `signoff sim crossings/mustep_crossings.toml BENCH --corner CORNER --samples 0 -j 1 --out build/crossings/CORNER/BENCH` for every bench and corner, on the schematics with the wire-load estimates that they hold at that commit. The tt column is there for comparison.

### Rows

Each cell is the worst value at that corner.

| Row | Limit | tt | ss_cold_nominal_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ss_hot_high_supply |
|---|---|---|---|---|---|---|---|
| pm_0p1ma | at least 45 deg | 64.91 | 67.09 | 64.02 | 67.24 | 63.8 | 63.57 |
| pm_2ma | at least 45 deg | 57.69 | 59.99 | 56.31 | 58.99 | 55.05 | 53.43 |
| pm_20ma | at least 45 deg | 76.35 | 76.35 | 76.35 | 76.35 | 76.35 | 67.22 |
| pm_switchover | at least 45 deg | 52.22 | 53.99 | 51.61 | 52.92 | 51.36 | 49.88 |
| startup_settle | at most 20 us | 8.3582 | 8.0744 | 9.2607 | 6.1306 | 11.609 | 8.6494 |
| startup_peak | at most 1.6 V | 1.5009 | 1.501 | 1.4993 | 1.5009 | 1.4993 | 1.5004 |

### Stability and start-up figures with no row

A figure printed more than once (settle_us and peak_v for each start-up case) is given as its range.

| Bench | Figure | tt | ss_cold_nominal_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ss_hot_high_supply |
|---|---|---|---|---|---|---|---|
| stability | switch_ma | 0.4059 | 0.4353 | 0.3822 | 0.4326 | 0.3719 | 0.4037 |
| stability | mp1_20ma_ma | 1.311 | 1.364 | 1.687 | 1.364 | 1.111 | 1.018 |
| stability | pm_noload_deg | 32.15 | 35.64 | 30.73 | 35.74 | 28.96 | 31.31 |
| stability | pm_ring_0ma_deg | 33.96 | 37.72 | 31.69 | 37.74 | 29.51 | 33 |
| startup | settle_us | 8.28 to 8.358 | 7.99 to 8.074 | 8.83 to 9.261 | 6.062 to 6.131 | 11.22 to 11.61 | 8.595 to 8.649 |
| startup | peak_v | 1.5 to 1.501 | 1.5 to 1.501 | 1.494 to 1.499 | 1.5 to 1.501 | 1.496 to 1.499 | 1.5 |

### Block benches

| Bench | Figure | tt | ss_cold_nominal_rc | ff_hot_low_supply | ss_cold_low_rc | ff_hot_high_rc | ss_hot_high_supply |
|---|---|---|---|---|---|---|---|
| blk_ea | g1_max_v | 1.673 | 1.635 | 1.611 | 1.634 | 1.811 | 1.811 |
| blk_ea | g1_min_v | 0.1298 | 0.1166 | 0.1503 | 0.1087 | 0.1603 | 0.1445 |
| blk_ea | ea_offset_mv | 0.097 | 0.124 | -1.767 | 0.113 | -1.736 | -0.052 |
| blk_ea | ea_iq_ua | 17.1 | 17.25 | 16.94 | 17.31 | 16.99 | 16.92 |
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
| blk_softstart | rise_us | 4.689 | 4.52 | 4.939 | 3.439 | 6.269 | 4.862 |
| blk_softstart | settled_8us_pct | 97.65 | 97.95 | 97.15 | 99.4 | 93.94 | 97.31 |
| blk_softstart | final_error_mv | 0.0002 | 0.0001 | 0.007 | 0.0001 | 0.0084 | 0.004 |
| blk_softstart | vrefs_off_mv | 1.975 | 1.615 | 2.47 | 1.878 | 1.987 | 2.53 |
| blk_cout | cout_pf | 99.99 | 99.99 | 99.99 | 88.43 | 112.2 | 99.99 |
| blk_cout | unit_pf | 1.818 | 1.818 | 1.818 | 1.608 | 2.04 | 1.818 |
| blk_cout | density_ff_um2 | 2.02 | 2.02 | 2.02 | 1.787 | 2.267 | 2.02 |

## Mismatch at tt

The run is `make mismatch` on commit 19ae608, which runs `signoff sim crossings/mustep_crossings.toml BENCH --corner tt -j 6 --out build/mismatch/BENCH` for each bench. It draws 30 mismatch samples (seeds 1 to 30) on the schematic, and runs the nominal tt deck once more.

A figure printed more than once in a run (pm_switch_deg at each load around the switchover, settle_us and peak_v for each start-up case) counts at its worse end, as named beside it. The statistics are over the samples, and 3 sigma is three standard deviations of the samples.

| Bench | Figure | Nominal | Mean | 3 sigma | Least | Greatest |
|---|---|---|---|---|---|---|
| stability | switch_ma (least) | 0.4059 | 0.4014 | 0.1167 | 0.3186 | 0.4617 |
| stability | mp1_20ma_ma (least) | 1.311 | 1.302 | 0.2545 | 1.113 | 1.485 |
| stability | pm_0p1ma_deg (least) | 64.91 | 64.77 | 2.202 | 62.68 | 66.48 |
| stability | pm_2ma_deg (least) | 57.69 | 57.35 | 4.294 | 55.13 | 61.25 |
| stability | pm_20ma_deg (least) | 76.35 | 76.16 | 3.106 | 70.68 | 76.35 |
| stability | pm_switch_deg (least) | 52.22 | 51.97 | 3.363 | 50.17 | 55.22 |
| stability | pm_noload_deg (least) | 32.15 | 31.93 | 3.797 | 29.13 | 34.42 |
| stability | pm_ring_0ma_deg (least) | 33.96 | 33.72 | 4.069 | 30.75 | 36.37 |
| startup | settle_us (greatest) | 8.358 | 8.416 | 1.416 | 7.56 | 9.48 |
| startup | peak_v (greatest) | 1.501 | 1.501 | 0.02012 | 1.488 | 1.515 |

Rows as signoff sim judged them in the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| pm_0p1ma | at least 45 deg | 64.91 | tt | met on the schematic |
| pm_2ma | at least 45 deg | 57.69 | tt | met on the schematic |
| pm_20ma | at least 45 deg | 76.35 | tt | met on the schematic |
| pm_switchover | at least 45 deg | 52.22 | tt | met on the schematic |
| pm_0p1ma_mismatch | at least 45 deg | 62.68 | tt sample 8 | met on the schematic |
| pm_2ma_mismatch | at least 45 deg | 55.13 | tt sample 25 | met on the schematic |
| pm_20ma_mismatch | at least 45 deg | 70.68 | tt sample 8 | met on the schematic |
| pm_switchover_mismatch | at least 45 deg | 50.17 | tt sample 24 | met on the schematic |
| startup_settle | at most 20 us | 8.3582 | tt | met on the schematic |
| startup_peak | at most 1.6 V | 1.5009 | tt | met on the schematic |
| startup_settle_mismatch | at most 20 us | 9.4799 | tt sample 10 | met on the schematic |
| startup_peak_mismatch | at most 1.6 V | 1.5148 | tt sample 1 | met on the schematic |

## Misses and failed runs

Every run finished and every row was met.
