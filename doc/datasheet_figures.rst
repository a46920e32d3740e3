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
     - 0.837
     - 1.032
     - 1.168
     - %
     - at most 2
     - extracted
     - loadsweep.error_pct
   * - Quiescent current, no load, ibias included
     - 26.7
     - 27.41
     - 28.15
     - uA
     - at most 30
     - extracted
     - iq.iq_ua
   * - Dropout at 20 mA
     - 182
     - 182.2
     - 187.6
     - mV
     - at most 200
     - extracted
     - dropout.dropout_mv
   * - Load regulation, 0.1 to 20 mA
     - -2.13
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
     - -0.5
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
     - 5.7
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
     - 0.2955
     - %
     - at most 1
     - extracted
     - loadsteps.settled_error_pct
   * - Ripple at the end of every dwell
     - 0.002
     - 0.002
     - 0.031
     - mV
     - at most 5
     - extracted
     - loadsteps.ripple_mv
   * - Undershoot, 0.1 to 20 mA in 1 us
     - 117.3
     - 117.3
     - 144
     - mV
     - at most 200
     - extracted
     - loadstep.undershoot_mv
   * - Overshoot, 20 to 0.1 mA in 1 us
     - 73.79
     - 94.4
     - 121.6
     - mV
     - at most 200
     - extracted
     - loadstep.overshoot_mv
   * - Undershoot, 0 to 20 mA in 1 us
     - 162.5
     - 168.2
     - 212.9
     - mV
     - 
     - extracted
     - loadstep.undershoot_0ma_mv
   * - Overshoot, 20 to 0 mA in 1 us
     - 113
     - 144.9
     - 184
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
     - 63.01
     - 64.7
     - 66.94
     - deg
     - at least 45
     - extracted
     - stability.pm_0p1ma_deg
   * - Phase margin at 2 mA
     - 51.31
     - 56.51
     - 59.87
     - deg
     - at least 45
     - extracted
     - stability.pm_2ma_deg
   * - Phase margin at 20 mA
     - 68.51
     - 76.35
     - 76.35
     - deg
     - at least 45
     - extracted
     - stability.pm_20ma_deg
   * - Phase margin, 0.7 to 2.5 x switchover and 1 mA
     - 47.5
     - 50.99
     - 53.58
     - deg
     - at least 45
     - extracted
     - stability.pm_switch_deg
   * - Phase margin with no load
     - 28
     - 30.7
     - 34.48
     - deg
     - 
     - extracted
     - stability.pm_noload_deg
   * - Loop-break phase margin at 0.1 mA
     - 63.01
     - 64.7
     - 66.94
     - deg
     - 
     - extracted
     - model.pm_transistors_0p1ma_deg
   * - Loop-break phase margin at 0.1 mA
     - 64.19
     - 65.83
     - 67.86
     - deg
     - 
     - model
     - model.pm_model_0p1ma_deg
   * - Loop-break phase margin at 2 mA
     - 83.51
     - 85.04
     - 88.26
     - deg
     - 
     - extracted
     - model.pm_transistors_2ma_deg
   * - Loop-break phase margin at 2 mA
     - 81.47
     - 83.61
     - 87.51
     - deg
     - 
     - model
     - model.pm_model_2ma_deg
   * - Loop-break phase margin at 20 mA
     - 105.6
     - 111.8
     - 116.8
     - deg
     - 
     - extracted
     - model.pm_transistors_20ma_deg
   * - Loop-break phase margin at 20 mA
     - 105.7
     - 110.7
     - 114.7
     - deg
     - 
     - model
     - model.pm_model_20ma_deg
   * - Unity-gain frequency at 0.1 mA
     - 4.198
     - 4.756
     - 5.412
     - MHz
     - 
     - extracted
     - model.ugf_transistors_0p1ma_mhz
   * - Unity-gain frequency at 0.1 mA
     - 4.055
     - 4.642
     - 5.338
     - MHz
     - 
     - model
     - model.ugf_model_0p1ma_mhz
   * - Unity-gain frequency at 2 mA
     - 26.31
     - 29.17
     - 32.09
     - MHz
     - 
     - extracted
     - model.ugf_transistors_2ma_mhz
   * - Unity-gain frequency at 2 mA
     - 25.97
     - 28.58
     - 31.05
     - MHz
     - 
     - model
     - model.ugf_model_2ma_mhz
   * - Unity-gain frequency at 20 mA
     - 90.12
     - 101.3
     - 109.6
     - MHz
     - 
     - extracted
     - model.ugf_transistors_20ma_mhz
   * - Unity-gain frequency at 20 mA
     - 94.02
     - 103.8
     - 110.1
     - MHz
     - 
     - model
     - model.ugf_model_20ma_mhz
   * - Model against transistors, unity-gain frequency at 0.1 mA
     - 1.36
     - 2.406
     - 3.426
     - %
     - at most 20
     - model
     - model.ugf_error_0p1ma_pct
   * - Model against transistors, unity-gain frequency at 20 mA
     - 0.4731
     - 2.395
     - 4.326
     - %
     - at most 20
     - model
     - model.ugf_error_20ma_pct
   * - Supply rejection at 10 kHz, 20 mA
     - 31.82
     - 52.78
     - 52.78
     - dB
     - at least 30
     - extracted
     - psr.psr_10k_db
   * - Supply rejection at 10 kHz, 20 mA
     - 31.3
     - 51.32
     - 51.32
     - dB
     - 
     - model
     - model.psr_model_10k_db
   * - Supply rejection at 1 MHz, 20 mA
     - 21.77
     - 34.63
     - 34.63
     - dB
     - at least 20 (stretch)
     - extracted
     - psr.psr_1m_db
   * - Supply rejection at 1 MHz, 20 mA
     - 23.68
     - 30.96
     - 30.96
     - dB
     - 
     - model
     - model.psr_model_1m_db
   * - Output noise, 10 kHz to 10 MHz, 20 mA
     - 292.9
     - 365.4
     - 477.3
     - uVrms
     - at most 500 (stretch)
     - extracted, .noise
     - noise.noise_uvrms
   * - Output noise, 10 kHz to 10 MHz, 20 mA
     - 285.1
     - 358.8
     - 471.5
     - uVrms
     - 
     - model, .noise
     - model.noise_model_uvrms
   * - Output noise, error amplifier share
     - 272.5
     - 343.8
     - 455.5
     - uVrms
     - 
     - model, .noise
     - model.noise_ea_uvrms
   * - Output noise, reference filter share
     - 38.77
     - 47.33
     - 57.09
     - uVrms
     - 
     - model, .noise
     - model.noise_reference_uvrms
   * - Output noise, divider share
     - 74.49
     - 90.84
     - 107.5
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
     - 6.896
     - 8.325
     - 10.22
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
     - 2.864e-07
     - 5.548e-05
     - 0.0477
     - V
     - 
     - extracted
     - startup.off_v

Run: ``make datasheet`` on commit 8084f62, each bench by ``signoff sim signoff/mustep.toml BENCH --corner CORNER --samples 0 -j 1 --out build/datasheet/CORNER/BENCH``; the mismatch samples of
loadsweep by the same command with ``--samples 30``. Min and max are over tt, ss_cold and ff_hot,
typ is tt, and a mismatch figure is the worst of its samples at each corner.
