.. Written by scripts/datasheet.py from CI run of commit 7057710. Edits are lost on the next run.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Typical
     - Worst
     - Where
     - Status
     - Source
   * - function_tt
     - 0.882 to 0.918 V
     - 0.9032 V (tt, 1 mA)
     - 0.9032 V
     - tt, 1 mA
     - met
     - extracted core
   * - function
     - 0.882 to 0.918 V
     - 0.9032 V (tt, 1 mA)
     - 0.9032 V
     - tt, 1 mA
     - met
     - extracted core
   * - vout_1ma
     - 0.882 to 0.918 V
     - 0.9032 V
     - 0.9032 V
     - tt
     - met
     - extracted core
   * - vout_1ma_mismatch
     - 0.882 to 0.918 V
     - 0.9052 V (tt, sample 9 of 10)
     - 0.9052 V
     - tt, sample 9 of 10
     - met
     - extracted core
   * - undershoot
     - at most 300 mV
     - 175.1 mV
     - 207.8 mV
     - ss_cold
     - met
     - extracted core
   * - settle_rise
     - at most 2 us
     - 0.3835 us
     - 1.032 us
     - ss_hot
     - met
     - extracted core
   * - overshoot
     - at most 200 mV
     - 158.4 mV
     - 180.5 mV
     - ff_hot
     - met
     - extracted core
   * - settle_fall
     - at most 2 us
     - 0.3714 us
     - 0.554 us
     - ff_hot
     - met
     - extracted core
   * - ground_current
     - at most 25 uA
     - 15 uA
     - 15 uA
     - tt, iload 100 uA
     - met
     - extracted core
   * - enable_time
     - at most 10 us
     - 1.822 us
     - 2.206 us
     - ss_cold
     - met
     - extracted core
   * - line
     - at most 10 mV
     - 3.084 mV
     - 3.995 mV
     - ss_hot
     - met
     - extracted core
   * - ripple
     - at most 10 mV
     - 3.476 mV (tt, iload 20 mA)
     - 5.291 mV
     - ss_hot, iload 20 mA
     - met
     - extracted core
   * - limit_cycle
     - at most 1 mV
     - 0.08711 mV (tt, iload 100 uA)
     - 1.956 mV
     - ss_cold, iload 100 uA
     - missed
     - extracted core
   * - phase_margin
     - at least 45 deg
     - 98.65 deg
     - no figure
     - no figure at ss_cold, iload 100 uA; ss_cold, iload 20 mA
     - missed
     - extracted core
   * - bias_startup
     - at most 2 us
     - 1.104 us
     - 1.132 us
     - ff_cold
     - met
     - extracted core
   * - model_undershoot
     - at most 15 %
     - 3.47 %
     - 8.63 %
     - ss_cold
     - met
     - model against extracted core
   * - logic_bench
     - at most 0
     - 0
     - 0
     - no corner
     - met
     - RTL
   * - logic_reset
     - at most 0
     - 0
     - 0
     - no corner
     - met
     - RTL
   * - flow_slack_slow
     - at least 0 ns
     - 0.3818 ns
     - 0.3818 ns
     - no corner
     - met
     - routed logic
   * - flow_slack_fast
     - at least 0 ns
     - 0.1535 ns
     - 0.1535 ns
     - no corner
     - met
     - routed logic
   * - flow_violations
     - at most 0
     - 0
     - 0
     - no corner
     - met
     - routed logic
   * - ground_current_stretch (stretch)
     - at most 12 uA
     - 15 uA
     - 15 uA
     - tt, iload 100 uA
     - stretch, missed
     - extracted core
   * - deadzone_mismatch (stretch)
     - at most 15 %
     - 51.57 % (tt, sample 9 of 10)
     - 51.57 %
     - tt, sample 9 of 10
     - stretch, missed
     - extracted core
   * - ripple_mid (own)
     - at most 10 mV
     - 3.592 mV (tt, iload 10 mA)
     - 5.597 mV
     - ss_hot, iload 10 mA
     - met
     - extracted core
   * - replica_settle (own)
     - at most 1 LSB
     - 0 LSB
     - 0 LSB
     - tt
     - met
     - extracted core
   * - overshoot_mid (own)
     - at most 200 mV
     - 98.39 mV (tt, ilow 1 mA)
     - 98.57 mV
     - ff_hot, ilow 1 mA
     - met
     - extracted core
   * - undershoot_mid (own)
     - at most 300 mV
     - 107.9 mV (tt, ilow 1 mA)
     - 160.3 mV
     - ss_hot, ilow 1 mA
     - met
     - extracted core
   * - settle_fall_mid (own)
     - at most 2 us
     - 0.4001 us (tt, ilow 5 mA)
     - 0.4846 us
     - ff_cold, ilow 1 mA
     - met
     - extracted core
   * - line_ramp (own)
     - at most 10 mV
     - 59.36 mV
     - 71.95 mV
     - ff_hot
     - missed
     - extracted core
   * - startup_peak (own)
     - at most 0.95 V
     - 0.903 V
     - 0.9073 V
     - ff_hot
     - met
     - extracted core
   * - calibrated_code (own)
     - 1 to 62
     - 19
     - 16
     - ff_hot
     - met
     - extracted core
   * - calibrated_code_mismatch (own)
     - 1 to 62
     - 7 (tt, sample 4 of 10)
     - 7
     - tt, sample 4 of 10
     - met
     - extracted core
   * - sense_ratio (own)
     - 120 to 280
     - 187.1
     - 187.1
     - tt
     - met
     - extracted core, block runs
