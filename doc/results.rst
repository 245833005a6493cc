.. Written by doc/plots.py from the values.csv of the signoff run on commit f7de2a7.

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
     - 1.1
     - 3.468
     - 2.146
     - 1.653
     - 0.798
   * - freq_deviation_2pct (stretch)
     - at most 2 %
     - 1.1
     - 3.468
     - 2.146
     - 1.653
     - 0.798
   * - freq_sigma
     - at most 0.03
     - 0.01471
     - 
     - 
     - 
     - 
   * - untrimmed_spread (stretch)
     - at least 15.2 and at most 16.8 MHz
     - 16.08
     - 14.62
     - 17.63
     - 15.36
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
     - 28.29
     - 25.48
     - 30.94
     - 27.1
     - 29.23
   * - trim_step
     - at most 2 %
     - 1.202
     - 0.9942
     - 1.441
     - 1.168
     - 1.249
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
     - 49.98
     - 49.98
     - 49.98
     - 50
     - 49.95
   * - startup
     - at most 2 us
     - 0.6466
     - 0.8253
     - 0.5381
     - 0.6633
     - 0.6358
   * - supply_current
     - at most 80 uA
     - 75.96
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
     - 0.07643
     - 0.1082
     - 0.004241
     - 0.07952
     - 0.07408
   * - model_period
     - at most 2 %
     - 0.2993
     - 0.4325
     - 0.4879
     - 0.3448
     - 0.398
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
     - 0.5153
     - 0.783
     - 0.5947
     - 0.5245
     - 0.513
   * - first_period
     - at least 96 %
     - 100
     - 99.99
     - 99.73
     - 99.99
     - 100
   * - settle
     - at most 1 us
     - 0.6465
     - 0.8251
     - 0.538
     - 0.6632
     - 0.6357
   * - supply_counting
     - at most 80 uA
     - 79.44
     - 
     - 
     - 
     - 
   * - settle_fine
     - at most 0.9 us
     - 0.6465
     - 0.8251
     - 0.7603
     - 0.6632
     - 0.6357
   * - settle_fine_long
     - at most 0.9 us
     - 0.6465
     - 0.8251
     - 0.7603
     - 0.6632
     - 0.6357
   * - window_shift
     - at least -0.05 and at most 0.05 %
     - -0.002538
     - -0.01121
     - -0.008273
     - 0.001359
     - -0.0004183
   * - en_low_current
     - at most 10 uA
     - 1.342
     - 0.7917
     - 8.679
     - 1.529
     - 1.325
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
     - 2.296
     - 1.616
     - 2.15
     - 1.985
   * - ready_error
     - at most 0.5 %
     - 0.007797
     - 0.01557
     - 0.004162
     - 0.01834
     - 0.00789
   * - ready_quiet_en_low
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
