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
     - 1.325
     - 1.325
     - 1.418
     - %
     - at most 2
     - extracted
     - loadsweep.error_pct
   * - Quiescent current, no load, ibias included
     - 16.39
     - 17.39
     - 18.24
     - uA
     - at most 30
     - extracted
     - iq.iq_ua
   * - Shutdown current, en at 0 V, ibias included
     - 1
     - 1.109
     - 77.75
     - uA
     - 
     - extracted
     - iq.shutdown_ua
   * - Shutdown current, en at VIL (0.4 V), ibias included
     - 1
     - 1.115
     - 77.87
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
     - 1.844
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
     - -0.007572
     - -0.007572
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
     - 0.003067
     - 0.0068
     - 0.0096
     - %
     - at most 0.1
     - extracted
     - nolatch.latch_diff_pct
   * - Dropout at 20 mA
     - 176.3
     - 176.3
     - 181.2
     - mV
     - at most 200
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
     - -0.8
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
     - -2.95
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
     - 0.1827
     - 0.5294
     - 0.5294
     - %
     - at most 1
     - extracted
     - loadsteps.settled_error_pct
   * - Ripple at the end of every dwell
     - 0.922
     - 1.218
     - 1.218
     - mV
     - at most 5
     - extracted
     - loadsteps.ripple_mv
   * - Undershoot, 0.1 to 20 mA in 1 us
     - 130.8
     - 146.3
     - 165.9
     - mV
     - at most 200
     - extracted
     - loadstep.undershoot_mv
   * - Overshoot, 20 to 0.1 mA in 1 us
     - 50.66
     - 61.85
     - 76.79
     - mV
     - at most 200
     - extracted
     - loadstep.overshoot_mv
   * - Undershoot, 0 to 20 mA in 1 us
     - 178.3
     - 213.5
     - 277
     - mV
     - at most 200
     - extracted
     - loadstep.undershoot_0ma_mv
   * - Overshoot, 20 to 0 mA in 1 us
     - 96.43
     - 104.1
     - 114.3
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
     - 59.29
     - 59.48
     - 59.91
     - deg
     - at least 45
     - extracted
     - stability.pm_0p1ma_deg
   * - Phase margin at 2 mA
     - 57.59
     - 59.95
     - 63.02
     - deg
     - at least 45
     - extracted
     - stability.pm_2ma_deg
   * - Phase margin at 20 mA
     - 63.13
     - 70.19
     - 70.19
     - deg
     - at least 45
     - extracted
     - stability.pm_20ma_deg
   * - Phase margin, 0.7 to 2.5 x switchover and 1 mA
     - 46.99
     - 47.82
     - 51.5
     - deg
     - at least 45
     - extracted
     - stability.pm_switch_deg
   * - Phase margin with no load
     - 46.79
     - 49.89
     - 55.3
     - deg
     - at least 45
     - extracted
     - stability.pm_noload_deg
   * - Loop-break phase margin at 0.1 mA
     - 59.29
     - 59.48
     - 59.91
     - deg
     - 
     - extracted
     - model.pm_transistors_0p1ma_deg
   * - Loop-break phase margin at 0.1 mA
     - 58.56
     - 59.76
     - 60.87
     - deg
     - 
     - model
     - model.pm_model_0p1ma_deg
   * - Loop-break phase margin at 2 mA
     - 70.31
     - 70.31
     - 70.86
     - deg
     - 
     - extracted
     - model.pm_transistors_2ma_deg
   * - Loop-break phase margin at 2 mA
     - 57.06
     - 61.51
     - 63.42
     - deg
     - 
     - model
     - model.pm_model_2ma_deg
   * - Loop-break phase margin at 20 mA
     - 106.1
     - 113
     - 118.5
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
     - 3.843
     - 4.401
     - 4.995
     - MHz
     - 
     - extracted
     - model.ugf_transistors_0p1ma_mhz
   * - Unity-gain frequency at 0.1 mA
     - 3.888
     - 4.454
     - 5.081
     - MHz
     - 
     - model
     - model.ugf_model_0p1ma_mhz
   * - Unity-gain frequency at 2 mA
     - 22.74
     - 24.99
     - 27.3
     - MHz
     - 
     - extracted
     - model.ugf_transistors_2ma_mhz
   * - Unity-gain frequency at 2 mA
     - 23.93
     - 26.56
     - 30.85
     - MHz
     - 
     - model
     - model.ugf_model_2ma_mhz
   * - Unity-gain frequency at 20 mA
     - 85.62
     - 97.56
     - 106.4
     - MHz
     - 
     - extracted
     - model.ugf_transistors_20ma_mhz
   * - Unity-gain frequency at 20 mA
     - 86.48
     - 94.86
     - 100
     - MHz
     - 
     - model
     - model.ugf_model_20ma_mhz
   * - Model against transistors, unity-gain frequency at 0.1 mA
     - 1.164
     - 1.191
     - 1.723
     - %
     - at most 20
     - model
     - model.ugf_error_0p1ma_pct
   * - Model against transistors, unity-gain frequency at 20 mA
     - 0.9997
     - 2.764
     - 5.945
     - %
     - at most 20
     - model
     - model.ugf_error_20ma_pct
   * - Supply rejection at 10 kHz, 20 mA
     - 35.16
     - 53.39
     - 58.64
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
     - 16.42
     - 18.25
     - 18.28
     - dB
     - at least 20 (stretch)
     - extracted
     - psr.psr_1m_db
   * - Supply rejection at 1 MHz, 20 mA
     - 13.16
     - 16.8
     - 18.63
     - dB
     - 
     - model
     - model.psr_model_1m_db
   * - Output noise, 10 kHz to 10 MHz, 20 mA
     - 283.9
     - 358
     - 460.7
     - uVrms
     - at most 500 (stretch)
     - extracted, .noise
     - noise.noise_uvrms
   * - Output noise, 10 kHz to 10 MHz, 20 mA
     - 264.5
     - 347.6
     - 455.6
     - uVrms
     - 
     - model, .noise
     - model.noise_model_uvrms
   * - Output noise, error amplifier share
     - 251.3
     - 331.9
     - 438.6
     - uVrms
     - 
     - model, .noise
     - model.noise_ea_uvrms
   * - Output noise, reference filter share
     - 38.44
     - 47.21
     - 56.97
     - uVrms
     - 
     - model, .noise
     - model.noise_reference_uvrms
   * - Output noise, divider share
     - 72.91
     - 91.98
     - 109.5
     - uVrms
     - 
     - model, .noise
     - model.noise_divider_uvrms
   * - Output error, systematic
     - 0.1377
     - 0.4622
     - 0.4622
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
     - 0.2242
     - 0.2242
     - 0.2242
     - %
     - 
     - model
     - model.error_divider_3sigma_pct
   * - Output error, systematic plus 3 sigma
     - 1.266
     - 1.649
     - 1.741
     - %
     - 
     - model
     - model.error_model_pct
   * - Start-up, enable to within 2%
     - 6.823
     - 8.005
     - 9.88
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
     - -1.446e-07
     - 5.496e-05
     - 0.0477
     - V
     - 
     - extracted
     - startup.off_v

Run: ``make datasheet`` on commit f7d3bf9, each bench by ``signoff sim signoff/mustep.toml BENCH --corner CORNER --samples 0 -j 1 --out build/datasheet/CORNER/BENCH``; the mismatch samples of
loadsweep by the same command with ``--samples 30``. Min and max are over tt, ss_cold and ff_hot,
typ is tt, and a mismatch figure is the worst of its samples at each corner.
