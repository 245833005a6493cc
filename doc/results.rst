.. Written by doc/plots.py from the values.csv of the signoff run on commit ad56737.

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
     - 1.071
     - 3.481
     - 2.104
     - 1.657
     - 0.7984
   * - freq_deviation_2pct (stretch)
     - at most 2 %
     - 1.071
     - 3.481
     - 2.104
     - 1.657
     - 0.7984
   * - freq_sigma
     - at most 0.03
     - 0.01453
     - 
     - 
     - 
     - 
   * - untrimmed_spread (stretch)
     - at least 15.2 and at most 16.8 MHz
     - 16.08
     - 14.62
     - 17.63
     - 15.35
     - 16.63
   * - trim_reach_low
     - at most 16 MHz
     - 11.43
     - 10.27
     - 12.61
     - 10.92
     - 11.81
   * - trim_reach_high
     - at least 16 MHz
     - 28.27
     - 25.46
     - 30.93
     - 27.09
     - 29.21
   * - trim_step
     - at most 2 %
     - 1.216
     - 1.028
     - 1.44
     - 1.184
     - 1.25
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
     - 49.98
     - 49.98
     - 50
     - 49.95
   * - startup
     - at most 2 us
     - 0.6467
     - 0.8253
     - 0.5384
     - 0.6633
     - 0.6359
   * - supply_current
     - at most 80 uA
     - 75.93
     - 
     - 
     - 
     - 
   * - converter_pm
     - at least 55 deg
     - 68.76
     - 72.62
     - 61.04
     - 68.57
     - 68.96
   * - selfbias_startup
     - at most 1 us
     - 0.07605
     - 0.1077
     - 0.003795
     - 0.07921
     - 0.07359
   * - model_period
     - at most 2 %
     - 0.305
     - 0.3359
     - 0.5606
     - 0.2926
     - 0.4112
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
     - 13.69
     - 
     - 
     - 
     - 
   * - flow_hold
     - at least 0 ns
     - 0.1235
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
     - 99.92
     - 99.95
     - 99.97
     - 99.9
   * - rs_ratio_drift
     - at most 0.2 %
     - 1.835
     - 1.316
     - 2.862
     - 1.643
     - 2.17
   * - clk_quiet_en_low
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - powerup_startup
     - at most 2 us
     - 0.5155
     - 0.783
     - 0.5951
     - 0.5247
     - 0.513
   * - first_period
     - at least 96 %
     - 100
     - 99.98
     - 99.73
     - 99.99
     - 99.99
   * - settle
     - at most 1 us
     - 0.6466
     - 0.8251
     - 0.5383
     - 0.6632
     - 0.6357
   * - supply_counting
     - at most 80 uA
     - 79.39
     - 
     - 
     - 
     - 
   * - settle_fine
     - at most 0.9 us
     - 0.6466
     - 0.8251
     - 0.7607
     - 0.6632
     - 0.6357
   * - settle_fine_long
     - at most 0.9 us
     - 0.6466
     - 0.8251
     - 0.7607
     - 0.6632
     - 0.6357
   * - window_shift
     - at least -0.05 and at most 0.05 %
     - -0.001626
     - -2.943e-05
     - -0.006278
     - -0.0008494
     - -0.0006808
   * - en_low_current
     - at most 10 uA
     - 1.341
     - 0.7911
     - 8.415
     - 1.527
     - 1.323
   * - ready_count
     - at least 34 and at most 34
     - 34
     - 34
     - 34
     - 34
     - 34
   * - ready_after_settle
     - at least 0 us
     - 1.991
     - 2.295
     - 1.617
     - 2.15
     - 1.986
   * - ready_error
     - at most 0.5 %
     - 0.004307
     - 0.03552
     - 0.003428
     - 0.006283
     - 0.01185
   * - ready_quiet_en_low
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
