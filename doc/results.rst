.. Written by doc/plots.py from the values.csv of the signoff run on commit 4f06673.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - sf
     - fs
   * - freq_trimmed
     - at least 15.76 and at most 16.24 MHz
     - 15.99
     - 
     - 
     - 
     - 
   * - freq_deviation
     - at most 4 %
     - 1.141
     - 2.451
     - 1.741
     - 1.722
     - 0.8576
   * - freq_deviation_2pct (stretch)
     - at most 2 %
     - 1.141
     - 2.451
     - 1.741
     - 1.722
     - 0.8576
   * - freq_sigma
     - at most 0.03
     - 0.01204
     - 
     - 
     - 
     - 
   * - untrimmed_spread (stretch)
     - at least 15.2 and at most 16.8 MHz
     - 16.09
     - 14.62
     - 17.66
     - 15.37
     - 16.65
   * - trim_reach_low
     - at most 16 MHz
     - 11.44
     - 10.27
     - 12.61
     - 10.92
     - 11.82
   * - trim_reach_high
     - at least 16 MHz
     - 28.3
     - 25.49
     - 30.96
     - 27.11
     - 29.26
   * - trim_step
     - at most 2 %
     - 1.115
     - 1.182
     - 1.296
     - 1.137
     - 1.128
   * - oscillates_tt
     - at least 14.4 and at most 17.6 MHz
     - 16.08
     - 
     - 
     - 
     - 
   * - full_swing
     - at least 90 %
     - 100
     - 100
     - 100
     - 100
     - 100
   * - duty_cycle
     - at least 45 and at most 55 %
     - 49.97
     - 49.97
     - 49.99
     - 50
     - 49.95
   * - startup
     - at most 2 us
     - 0.6314
     - 0.8256
     - 0.5218
     - 0.6474
     - 0.62
   * - supply_current
     - at most 80 uA
     - 77.16
     - 
     - 
     - 
     - 
   * - converter_pm
     - at least 55 deg
     - 77.48
     - 83.36
     - 67.17
     - 77.9
     - 77.1
   * - selfbias_startup
     - at most 1 us
     - 0.07649
     - 0.1083
     - 0.004252
     - 0.0796
     - 0.07415
   * - model_period
     - at most 2 %
     - 0.3146
     - 0.1627
     - 0.4918
     - 0.624
     - 0.3867
   * - logic_failures
     - at most 0
     - 0
     - 
     - 
     - 
     - 
   * - logic_checks
     - at least 10
     - 33
     - 
     - 
     - 
     - 
   * - logic_unknown
     - at most 0
     - 0
     - 
     - 
     - 
     - 
   * - flow_setup
     - at least 0 ns
     - 14.03
     - 
     - 
     - 
     - 
   * - flow_hold
     - at least 0 ns
     - 0.1263
     - 
     - 
     - 
     - 
   * - flow_drc
     - at most 0
     - 0
     - 
     - 
     - 
     - 
   * - flow_antenna
     - at most 0
     - 0
     - 
     - 
     - 
     - 
   * - last_pulse
     - at least 95 %
     - 99.94
     - 99.93
     - 99.95
     - 99.97
     - 99.9
   * - rs_ratio_drift
     - at most 0.2 %
     - 1.833
     - 1.314
     - 2.857
     - 1.64
     - 2.168
   * - clk_quiet_en_low
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - powerup_startup
     - at most 2 us
     - 0.4976
     - 0.7907
     - 0.6571
     - 0.5089
     - 0.4911
   * - first_period
     - at least 96 %
     - 99.81
     - 99.96
     - 98.39
     - 99.97
     - 99.74
   * - settle
     - at most 1 us
     - 0.6313
     - 0.8254
     - 0.7417
     - 0.6473
     - 0.6199
   * - en_low_current
     - at most 10 uA
     - 1.327
     - 0.7726
     - 8.002
     - 1.505
     - 1.316
   * - ready_count
     - at least 34 and at most 34
     - 34
     - 34
     - 34
     - 34
     - 34
   * - ready_after_settle
     - at least 0 us
     - 1.804
     - 2.295
     - 1.391
     - 1.954
     - 1.744
   * - ready_error
     - at most 0.5 %
     - 0.007225
     - 0.003846
     - 0.008744
     - 0.003661
     - 0.008863
   * - ready_quiet_en_low
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
