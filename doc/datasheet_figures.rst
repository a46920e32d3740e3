.. Written by doc/figures.py from the make datasheet runs; edit the script, not this file.

.. list-table::
   :header-rows: 1
   :widths: 34 8 8 8 6 14 10 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - From
     - Figure
   * - Output error, 0.1 to 20 mA, worst of 30 mismatch samples
     - 1.261
     - 1.261
     - 1.372
     - %
     - at most 2 at tt, ss_cold, ff_hot
     - extracted
     - loadsweep.error_pct
   * - Output error after the trim, 0.1 to 20 mA, worst of 30 mismatch samples
     - 0.4896
     - 0.5086
     - 0.6436
     - %
     - at most 0.5 at tt; at most 1 at ss_cold, ff_hot
     - extracted
     - trim.trimmed_error_pct
   * - Output error after the trim, residual
     - 0.3604
     - 0.3604
     - 0.4142
     - %
     - 
     - model
     - model.trim_residual_model_pct
   * - Output error at code 16, 27 C, 1.8 V, 1 mA, worst of 30 samples
     - 0.976
     - 0.976
     - 0.9919
     - %
     - 
     - extracted
     - trim.untrimmed_error_pct
   * - Trim step, largest, worst of 30 samples
     - 0.2398
     - 0.2403
     - 0.2403
     - %
     - at most 0.3
     - extracted
     - trim.trim_step_max_pct
   * - Trim step, least, worst of 30 samples
     - 0.2006
     - 0.2012
     - 0.2016
     - %
     - at least 0.05
     - extracted
     - trim.trim_step_min_pct
   * - Trim step at code 16
     - 0.2202
     - 0.2202
     - 0.2207
     - %
     - 
     - model
     - model.trim_step_model_pct
   * - Output shift from code 16 at code 0, loaded through the register, 1 mA
     - -3.4
     - -3.398
     - -3.396
     - %
     - 
     - extracted
     - cosim.shift_code0_pct
   * - Output shift from code 16 at code 31, loaded through the register, 1 mA
     - 3.407
     - 3.41
     - 3.41
     - %
     - 
     - extracted
     - cosim.shift_code31_pct
   * - Shift through the register against the divider's taps, codes 0 and 31
     - 0.0008361
     - 0.0008361
     - 0.002723
     - %
     - at most 0.05
     - extracted
     - cosim.trim_shift_error_pct
   * - Output with code 16 loaded again, against after reset
     - 3.193e-05
     - 3.193e-05
     - 0.0003029
     - %
     - at most 0.02
     - extracted
     - cosim.code16_return_pct
   * - Quiescent current, no load, ibias included
     - 16.39
     - 17.39
     - 18.33
     - uA
     - at most 30 at tt
     - extracted
     - iq.iq_ua
   * - Shutdown current, en at 0 V, ibias included
     - 1.001
     - 1.11
     - 77.84
     - uA
     - 
     - extracted
     - iq.shutdown_ua
   * - Shutdown current, en at VIL (0.4 V), ibias included
     - 1.001
     - 1.116
     - 77.96
     - uA
     - 
     - extracted
     - iq.shutdown_vil_ua
   * - Amplifier tail current, no load
     - 0.6497
     - 0.6855
     - 0.7205
     - uA
     - 
     - schematic
     - biasloop.tail_0ma_ua
   * - Amplifier tail current, 1 mA
     - 1.824
     - 1.843
     - 1.868
     - uA
     - 
     - schematic
     - biasloop.tail_1ma_ua
   * - Amplifier tail current, 20 mA
     - 2.169
     - 2.234
     - 2.305
     - uA
     - 
     - schematic
     - biasloop.tail_20ma_ua
   * - Bias-loop gain, worst of 0, 0.1, 0.3, 1, 2 and 20 mA
     - -0.007571
     - -0.007571
     - 0.3682
     - 
     - at most 0.5
     - schematic
     - biasloop.bias_loop_gain
   * - Folding sinks above saturation, no load
     - 42.95
     - 43.79
     - 44.88
     - mV
     - 
     - schematic
     - biasloop.sink_headroom_0ma_mv
   * - Folding sinks above saturation, 20 mA
     - 77.11
     - 85.18
     - 86.26
     - mV
     - 
     - schematic
     - biasloop.sink_headroom_20ma_mv
   * - Folding sinks' drain-source voltage, 20 mA
     - 202.9
     - 233.2
     - 261.5
     - mV
     - 
     - extracted
     - stability.sink_vds_20ma_mv
   * - Folding sinks' drain-source voltage, dropout point
     - 120.6
     - 159
     - 205.7
     - mV
     - 
     - extracted
     - dropout.sink_vds_mv
   * - Output difference, load ramped up and down
     - 0.003
     - 0.006733
     - 0.009533
     - %
     - at most 0.1
     - extracted
     - nolatch.latch_diff_pct
   * - Dropout at 20 mA
     - 176.3
     - 176.3
     - 181.2
     - mV
     - at most 200 at ss_cold
     - extracted
     - dropout.dropout_mv
   * - Load regulation, 0.1 to 20 mA
     - -4.1
     - -4.1
     - -2.94
     - mV
     - 
     - extracted
     - model.load_regulation_transistors_mv
   * - Load regulation, 0.1 to 20 mA
     - -4.13
     - -4.13
     - -2.998
     - mV
     - 
     - model
     - model.load_regulation_model_mv
   * - Line regulation at 0.1 mA, 1.75 to 1.95 V
     - -0.75
     - -0.7
     - -0.05
     - mV/V
     - 
     - extracted
     - model.line_regulation_transistors_0p1ma_mv_per_v
   * - Line regulation at 0.1 mA, 1.75 to 1.95 V
     - -0.7625
     - -0.7
     - -0.0625
     - mV/V
     - 
     - model
     - model.line_regulation_model_0p1ma_mv_per_v
   * - Line regulation at 20 mA, 1.75 to 1.95 V
     - -2.9
     - -0.5
     - 3.75
     - mV/V
     - 
     - extracted
     - model.line_regulation_transistors_20ma_mv_per_v
   * - Line regulation at 20 mA, 1.75 to 1.95 V
     - -1.738
     - -0.3
     - 4.138
     - mV/V
     - 
     - model
     - model.line_regulation_model_20ma_mv_per_v
   * - Settled error at each level of the stepped load
     - 0.1849
     - 0.5297
     - 0.5297
     - %
     - at most 1 at tt
     - extracted
     - loadsteps.settled_error_pct
   * - Ripple at the end of every dwell
     - 0.912
     - 1.209
     - 1.209
     - mV
     - at most 5
     - extracted
     - loadsteps.ripple_mv
   * - Undershoot, 0.1 to 20 mA in 1 us
     - 130
     - 146.4
     - 165.1
     - mV
     - at most 200
     - extracted
     - loadstep.undershoot_mv
   * - Overshoot, 20 to 0.1 mA in 1 us
     - 49.98
     - 61.31
     - 76.46
     - mV
     - at most 200
     - extracted
     - loadstep.overshoot_mv
   * - Undershoot, 0 to 20 mA in 1 us
     - 177.3
     - 212.2
     - 276.1
     - mV
     - at most 200
     - extracted
     - loadstep.undershoot_0ma_mv
   * - Overshoot, 20 to 0 mA in 1 us
     - 95.58
     - 103.5
     - 113.9
     - mV
     - at most 200
     - extracted
     - loadstep.overshoot_0ma_mv
   * - Switchover load (Mp2 carries 10%)
     - 0.8343
     - 0.8578
     - 0.8713
     - mA
     - at least 0.7 and at most 1.5
     - extracted
     - stability.switch_ma
   * - Switchover load (Mp2 carries 10%)
     - 0.889
     - 0.9801
     - 1.08
     - mA
     - 
     - model
     - model.switchover_model_ma
   * - Mp1 current at 20 mA
     - 1.185
     - 1.304
     - 1.347
     - mA
     - 
     - extracted
     - stability.mp1_20ma_ma
   * - Phase margin at 0.1 mA
     - 58.65
     - 59.49
     - 60.44
     - deg
     - at least 45
     - extracted
     - stability.pm_0p1ma_deg
   * - Phase margin at 2 mA
     - 58.26
     - 61.35
     - 64.11
     - deg
     - at least 45
     - extracted
     - stability.pm_2ma_deg
   * - Phase margin at 20 mA
     - 64.14
     - 65.83
     - 68.29
     - deg
     - at least 45
     - extracted
     - stability.pm_20ma_deg
   * - Phase margin, 0.7 to 2.5 x switchover and 1 mA
     - 47.01
     - 48.31
     - 50.26
     - deg
     - at least 45
     - extracted
     - stability.pm_switch_deg
   * - Phase margin with no load
     - 46.64
     - 49.95
     - 55.56
     - deg
     - at least 45
     - extracted
     - stability.pm_noload_deg
   * - Loop-break phase margin at 0.1 mA
     - 58.66
     - 59.49
     - 60.44
     - deg
     - 
     - extracted
     - model.pm_transistors_0p1ma_deg
   * - Loop-break phase margin at 0.1 mA
     - 58.76
     - 60.23
     - 61.47
     - deg
     - 
     - model
     - model.pm_model_0p1ma_deg
   * - Loop-break phase margin at 2 mA
     - 70.13
     - 70.13
     - 70.79
     - deg
     - 
     - extracted
     - model.pm_transistors_2ma_deg
   * - Loop-break phase margin at 2 mA
     - 56.76
     - 61.13
     - 62.99
     - deg
     - 
     - model
     - model.pm_model_2ma_deg
   * - Loop-break phase margin at 20 mA
     - 106.1
     - 112.9
     - 118.4
     - deg
     - 
     - extracted
     - model.pm_transistors_20ma_deg
   * - Loop-break phase margin at 20 mA
     - 106.5
     - 111.1
     - 114.9
     - deg
     - 
     - model
     - model.pm_model_20ma_deg
   * - Unity-gain frequency at 0.1 mA
     - 3.875
     - 4.47
     - 5.072
     - MHz
     - 
     - extracted
     - model.ugf_transistors_0p1ma_mhz
   * - Unity-gain frequency at 0.1 mA
     - 3.89
     - 4.472
     - 5.106
     - MHz
     - 
     - model
     - model.ugf_model_0p1ma_mhz
   * - Unity-gain frequency at 2 mA
     - 22.62
     - 24.85
     - 27.16
     - MHz
     - 
     - extracted
     - model.ugf_transistors_2ma_mhz
   * - Unity-gain frequency at 2 mA
     - 23.92
     - 26.53
     - 30.8
     - MHz
     - 
     - model
     - model.ugf_model_2ma_mhz
   * - Unity-gain frequency at 20 mA
     - 85.62
     - 97.49
     - 106.2
     - MHz
     - 
     - extracted
     - model.ugf_transistors_20ma_mhz
   * - Unity-gain frequency at 20 mA
     - 86.35
     - 94.72
     - 99.88
     - MHz
     - 
     - model
     - model.ugf_model_20ma_mhz
   * - Model against transistors, unity-gain frequency at 0.1 mA
     - 0.04511
     - 0.04511
     - 0.6708
     - %
     - at most 20
     - model
     - model.ugf_error_0p1ma_pct
   * - Model against transistors, unity-gain frequency at 20 mA
     - 0.8459
     - 2.85
     - 5.994
     - %
     - at most 20
     - model
     - model.ugf_error_20ma_pct
   * - Supply rejection at 10 kHz, 20 mA
     - 35.22
     - 55.42
     - 60.8
     - dB
     - at least 30
     - extracted
     - psr.psr_10k_db
   * - Supply rejection at 10 kHz, 20 mA
     - 42.4
     - 51.55
     - 55.88
     - dB
     - 
     - model
     - model.psr_model_10k_db
   * - Supply rejection at 1 MHz, 20 mA
     - 16.85
     - 17.98
     - 17.98
     - dB
     - at least 20 (stretch)
     - extracted
     - psr.psr_1m_db
   * - Supply rejection at 1 MHz, 20 mA
     - 12.99
     - 16.63
     - 18.48
     - dB
     - 
     - model
     - model.psr_model_1m_db
   * - Output noise, 10 kHz to 10 MHz, 20 mA
     - 284.2
     - 359
     - 463.4
     - uVrms
     - at most 500 (stretch)
     - extracted, .noise
     - noise.noise_uvrms
   * - Output noise, 10 kHz to 10 MHz, 20 mA
     - 270.5
     - 354.7
     - 463.8
     - uVrms
     - 
     - model, .noise
     - model.noise_model_uvrms
   * - Output noise, error amplifier share
     - 253.3
     - 334.6
     - 442.4
     - uVrms
     - 
     - model, .noise
     - model.noise_ea_uvrms
   * - Output noise, reference filter share
     - 38.5
     - 47.28
     - 57.07
     - uVrms
     - 
     - model, .noise
     - model.noise_reference_uvrms
   * - Output noise, divider share
     - 86.68
     - 107.8
     - 127.4
     - uVrms
     - 
     - model, .noise
     - model.noise_divider_uvrms
   * - Output error, systematic
     - 0.1404
     - 0.4629
     - 0.4629
     - %
     - 
     - model
     - model.error_systematic_pct
   * - Output error, EA offset share, 3 sigma
     - 1.106
     - 1.166
     - 1.288
     - %
     - 
     - model
     - model.error_ea_3sigma_pct
   * - Output error, divider share, 3 sigma
     - 0.2207
     - 0.2207
     - 0.2207
     - %
     - 
     - model
     - model.error_divider_3sigma_pct
   * - Output error, systematic plus 3 sigma
     - 1.268
     - 1.649
     - 1.741
     - %
     - 
     - model
     - model.error_model_pct
   * - Start-up, enable to within 2%
     - 6.82
     - 8.006
     - 9.883
     - us
     - at most 20
     - extracted
     - startup.settle_us
   * - Start-up peak
     - 1.506
     - 1.509
     - 1.509
     - V
     - at most 1.6
     - extracted
     - startup.peak_v
   * - Output 20 us after enable falls
     - -1.447e-07
     - 5.496e-05
     - 0.0477
     - V
     - 
     - extracted
     - startup.off_v

Run: ``make datasheet`` on commit d220084, each bench by ``signoff sim signoff/mustep.toml BENCH --corner CORNER --samples 0 -j 1 --out build/datasheet/CORNER/BENCH``; the mismatch samples of
loadsweep and trim by the same command with ``--samples 30``. Min and max are over tt, ss_cold and ff_hot,
typ is tt, and a mismatch figure is the worst of its samples at each corner.
