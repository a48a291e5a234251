.. Written by scripts/datasheet.py from CI run of commit 5fc5582. Edits are lost on the next run.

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
     - 0.8962 V (tt, 1 mA)
     - 0.8962 V
     - tt, 1 mA
     - met
     - extracted core
   * - function
     - 0.882 to 0.918 V
     - 0.8962 V (tt, 1 mA)
     - 1.039 V
     - ff_cold, 1 mA
     - missed
     - extracted core
   * - vout_1ma
     - 0.882 to 0.918 V
     - 0.8962 V
     - 1.039 V
     - ff_cold
     - missed
     - extracted core
   * - vout_1ma_mismatch
     - 0.882 to 0.918 V
     - 0.8913 V (tt, sample 6 of 10)
     - 0.8913 V
     - tt, sample 6 of 10
     - met
     - extracted core
   * - undershoot
     - at most 300 mV
     - 329.4 mV
     - 385.4 mV
     - ss_hot
     - missed
     - extracted core
   * - settle_rise
     - at most 2 us
     - 0.5242 us
     - 1.104 us
     - ss_cold
     - met
     - extracted core
   * - overshoot
     - at most 200 mV
     - 291.1 mV
     - 385.6 mV
     - ff_hot
     - missed
     - extracted core
   * - settle_fall
     - at most 2 us
     - 1.889 us
     - 2.128 us
     - ss_hot
     - missed
     - extracted core
   * - ground_current
     - at most 25 uA
     - 14.56 uA
     - 14.56 uA
     - tt, iload 100 uA
     - met
     - extracted core
   * - enable_time
     - at most 10 us
     - 1.909 us
     - no figure
     - no figure at ff_cold
     - missed
     - extracted core
   * - line
     - at most 10 mV
     - 4.251 mV
     - 10.47 mV
     - ss_hot
     - missed
     - extracted core
   * - ripple
     - at most 10 mV
     - 2.235 mV (tt, iload 20 mA)
     - 8.458 mV
     - ff_cold, iload 100 uA
     - met
     - extracted core
   * - limit_cycle
     - at most 1 mV
     - 1.847 mV (tt, iload 20 mA)
     - 8.453 mV
     - ff_cold, iload 100 uA
     - missed
     - extracted core
   * - phase_margin
     - at least 45 deg
     - 16.27 deg
     - no figure
     - no figure at tt, iload 20 mA; ss_cold, iload 100 uA; ss_cold, iload 20 mA; ff_cold, iload 100 uA; ff_cold, iload 20 mA
     - missed
     - extracted core
   * - bias_startup
     - at most 2 us
     - 1.07 us
     - no figure
     - no figure at ff_cold
     - missed
     - extracted core
   * - model_undershoot
     - at most 15 %
     - 4.19 %
     - 8.19 %
     - ff_cold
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
     - 14.56 uA
     - 14.56 uA
     - tt, iload 100 uA
     - stretch, missed
     - extracted core
   * - deadzone_mismatch (stretch)
     - at most 15 %
     - 826.7 % (tt, sample 1 of 10)
     - 826.7 %
     - tt, sample 1 of 10
     - stretch, missed
     - extracted core
   * - ripple_mid (own)
     - at most 10 mV
     - 4.308 mV (tt, iload 2 mA)
     - 440.8 mV
     - ff_cold, iload 2 mA
     - missed
     - extracted core
   * - replica_settle (own)
     - at most 1 LSB
     - 0 LSB
     - 1 LSB
     - ss_cold
     - met
     - extracted core
   * - overshoot_mid (own)
     - at most 200 mV
     - 228 mV (tt, ilow 1 mA)
     - 364.6 mV
     - ff_cold, ilow 1 mA
     - missed
     - extracted core
   * - settle_fall_mid (own)
     - at most 2 us
     - 0.624 us
     - no figure
     - no figure at ff_cold, ilow 1 mA; ff_cold, ilow 5 mA
     - missed
     - extracted core
   * - line_ramp (own)
     - at most 10 mV
     - 47.25 mV
     - 52.08 mV
     - ff_hot
     - missed
     - extracted core
   * - startup_peak (own)
     - at most 0.95 V
     - 1.18 V
     - 1.317 V
     - ff_hot
     - missed
     - extracted core
   * - calibrated_code (own)
     - 1 to 62
     - 18
     - 16
     - ff_hot
     - met
     - extracted core
   * - calibrated_code_mismatch (own)
     - 1 to 62
     - 14 (tt, sample 10 of 10)
     - 14
     - tt, sample 10 of 10
     - met
     - extracted core
   * - sense_ratio (own)
     - 120 to 280
     - 187.1
     - 187.1
     - tt
     - met
     - extracted core, block runs
