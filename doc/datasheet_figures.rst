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
     - 1.045
     - 1.241
     - 1.321
     - %
     - at most 2
     - extracted
     - loadsweep.error_pct
   * - Quiescent current, no load, ibias included
     - 26.7
     - 27.41
     - 28.07
     - uA
     - at most 30
     - extracted
     - iq.iq_ua
   * - Dropout at 20 mA
     - 182
     - 182.2
     - 189.3
     - mV
     - at most 200
     - extracted
     - dropout.dropout_mv
   * - Load regulation, 0.1 to 20 mA
     - -2.23
     - -0.48
     - -0.48
     - mV
     - 
     - extracted
     - model.load_regulation_transistors_mv
   * - Load regulation, 0.1 to 20 mA
     - -2.292
     - -0.4975
     - -0.4975
     - mV
     - 
     - model
     - model.load_regulation_model_mv
   * - Line regulation at 0.1 mA, 1.75 to 1.95 V
     - -1.65
     - -1.05
     - -0.55
     - mV/V
     - 
     - extracted
     - model.line_regulation_transistors_0p1ma_mv_per_v
   * - Line regulation at 0.1 mA, 1.75 to 1.95 V
     - -1.663
     - -1.012
     - -0.5125
     - mV/V
     - 
     - model
     - model.line_regulation_model_0p1ma_mv_per_v
   * - Line regulation at 20 mA, 1.75 to 1.95 V
     - -0.2
     - 0.35
     - 5.8
     - mV/V
     - 
     - extracted
     - model.line_regulation_transistors_20ma_mv_per_v
   * - Line regulation at 20 mA, 1.75 to 1.95 V
     - 0
     - 0.3625
     - 6.25
     - mV/V
     - 
     - model
     - model.line_regulation_model_20ma_mv_per_v
   * - Settled error at each level of the stepped load
     - 0.0422
     - 0.0422
     - 0.3029
     - %
     - at most 1
     - extracted
     - loadsteps.settled_error_pct
   * - Ripple at the end of every dwell
     - 0.003
     - 0.004
     - 0.038
     - mV
     - at most 5
     - extracted
     - loadsteps.ripple_mv
   * - Undershoot, 0.1 to 20 mA in 1 us
     - 119.3
     - 119.3
     - 145.3
     - mV
     - at most 200
     - extracted
     - loadstep.undershoot_mv
   * - Overshoot, 20 to 0.1 mA in 1 us
     - 74.69
     - 95.49
     - 123
     - mV
     - at most 200
     - extracted
     - loadstep.overshoot_mv
   * - Undershoot, 0 to 20 mA in 1 us
     - 164.3
     - 172.5
     - 218.3
     - mV
     - 
     - extracted
     - loadstep.undershoot_0ma_mv
   * - Overshoot, 20 to 0 mA in 1 us
     - 113.9
     - 146
     - 185.5
     - mV
     - 
     - extracted
     - loadstep.overshoot_0ma_mv
   * - Switchover load (Mp2 carries 10%)
     - 0.3881
     - 0.4059
     - 0.4133
     - mA
     - 
     - extracted
     - stability.switch_ma
   * - Switchover load (Mp2 carries 10%)
     - 0.4187
     - 0.4714
     - 0.521
     - mA
     - 
     - model
     - model.switchover_model_ma
   * - Mp1 current at 20 mA
     - 1.132
     - 1.311
     - 1.335
     - mA
     - 
     - extracted
     - stability.mp1_20ma_ma
   * - Phase margin at 0.1 mA
     - 63.15
     - 64.88
     - 67.23
     - deg
     - at least 45
     - extracted
     - stability.pm_0p1ma_deg
   * - Phase margin at 2 mA
     - 51.06
     - 56.31
     - 59.69
     - deg
     - at least 45
     - extracted
     - stability.pm_2ma_deg
   * - Phase margin at 20 mA
     - 68.33
     - 74.5
     - 74.5
     - deg
     - at least 45
     - extracted
     - stability.pm_20ma_deg
   * - Phase margin, 0.7 to 2.5 x switchover and 1 mA
     - 47.15
     - 50.67
     - 53.28
     - deg
     - at least 45
     - extracted
     - stability.pm_switch_deg
   * - Phase margin with no load
     - 27.39
     - 30.39
     - 34.16
     - deg
     - 
     - extracted
     - stability.pm_noload_deg
   * - Loop-break phase margin at 0.1 mA
     - 63.15
     - 64.88
     - 67.23
     - deg
     - 
     - extracted
     - model.pm_transistors_0p1ma_deg
   * - Loop-break phase margin at 0.1 mA
     - 64.22
     - 65.97
     - 68.11
     - deg
     - 
     - model
     - model.pm_model_0p1ma_deg
   * - Loop-break phase margin at 2 mA
     - 83.85
     - 85.42
     - 88.68
     - deg
     - 
     - extracted
     - model.pm_transistors_2ma_deg
   * - Loop-break phase margin at 2 mA
     - 81.84
     - 84.02
     - 87.95
     - deg
     - 
     - model
     - model.pm_model_2ma_deg
   * - Loop-break phase margin at 20 mA
     - 105.7
     - 112
     - 117
     - deg
     - 
     - extracted
     - model.pm_transistors_20ma_deg
   * - Loop-break phase margin at 20 mA
     - 105.8
     - 110.8
     - 114.8
     - deg
     - 
     - model
     - model.pm_model_20ma_deg
   * - Unity-gain frequency at 0.1 mA
     - 4.092
     - 4.638
     - 5.281
     - MHz
     - 
     - extracted
     - model.ugf_transistors_0p1ma_mhz
   * - Unity-gain frequency at 0.1 mA
     - 3.955
     - 4.53
     - 5.216
     - MHz
     - 
     - model
     - model.ugf_model_0p1ma_mhz
   * - Unity-gain frequency at 2 mA
     - 26.16
     - 29.02
     - 31.94
     - MHz
     - 
     - extracted
     - model.ugf_transistors_2ma_mhz
   * - Unity-gain frequency at 2 mA
     - 25.84
     - 28.44
     - 30.92
     - MHz
     - 
     - model
     - model.ugf_model_2ma_mhz
   * - Unity-gain frequency at 20 mA
     - 89.9
     - 101.1
     - 109.3
     - MHz
     - 
     - extracted
     - model.ugf_transistors_20ma_mhz
   * - Unity-gain frequency at 20 mA
     - 93.79
     - 103.5
     - 109.8
     - MHz
     - 
     - model
     - model.ugf_model_20ma_mhz
   * - Model against transistors, unity-gain frequency at 0.1 mA
     - 1.235
     - 2.321
     - 3.364
     - %
     - at most 20
     - model
     - model.ugf_error_0p1ma_pct
   * - Model against transistors, unity-gain frequency at 20 mA
     - 0.4638
     - 2.395
     - 4.335
     - %
     - at most 20
     - model
     - model.ugf_error_20ma_pct
   * - Supply rejection at 10 kHz, 20 mA
     - 48.39
     - 52.36
     - 54.42
     - dB
     - at least 30
     - extracted
     - psr.psr_10k_db
   * - Supply rejection at 10 kHz, 20 mA
     - 47.03
     - 50.87
     - 52.97
     - dB
     - 
     - model
     - model.psr_model_10k_db
   * - Supply rejection at 1 MHz, 20 mA
     - 22.95
     - 34.39
     - 34.39
     - dB
     - at least 20 (stretch)
     - extracted
     - psr.psr_1m_db
   * - Supply rejection at 1 MHz, 20 mA
     - 22.95
     - 29.28
     - 32.2
     - dB
     - 
     - model
     - model.psr_model_1m_db
   * - Output noise, 10 kHz to 10 MHz, 20 mA
     - 291.9
     - 364.3
     - 476.1
     - uVrms
     - at most 500 (stretch)
     - extracted, .noise
     - noise.noise_uvrms
   * - Output noise, 10 kHz to 10 MHz, 20 mA
     - 284.4
     - 358
     - 470.8
     - uVrms
     - 
     - model, .noise
     - model.noise_model_uvrms
   * - Output noise, error amplifier share
     - 271.8
     - 343.1
     - 454.8
     - uVrms
     - 
     - model, .noise
     - model.noise_ea_uvrms
   * - Output noise, reference filter share
     - 38.73
     - 47.28
     - 57.05
     - uVrms
     - 
     - model, .noise
     - model.noise_reference_uvrms
   * - Output noise, divider share
     - 74.3
     - 90.65
     - 107.4
     - uVrms
     - 
     - model, .noise
     - model.noise_divider_uvrms
   * - Output error, systematic
     - -0.3063
     - 0.04217
     - 0.05533
     - %
     - 
     - model
     - model.error_systematic_pct
   * - Output error, EA offset share, 3 sigma
     - 1.137
     - 1.2
     - 1.339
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
     - 1.263
     - 1.263
     - 1.465
     - %
     - 
     - model
     - model.error_model_pct
   * - Start-up, enable to within 2%
     - 6.997
     - 8.431
     - 10.34
     - us
     - at most 20
     - extracted
     - startup.settle_us
   * - Start-up peak
     - 1.499
     - 1.501
     - 1.501
     - V
     - at most 1.6
     - extracted
     - startup.peak_v
   * - Output 20 us after enable falls
     - 2.954e-07
     - 5.55e-05
     - 0.0477
     - V
     - 
     - extracted
     - startup.off_v

Run: ``make datasheet`` on commit 568840c, each bench by ``signoff sim signoff/mustep.toml BENCH --corner CORNER --samples 0 -j 1 --out build/datasheet/CORNER/BENCH``; the mismatch samples of
loadsweep by the same command with ``--samples 30``. Min and max are over tt, ss_cold and ff_hot,
typ is tt, and a mismatch figure is the worst of its samples at each corner.
