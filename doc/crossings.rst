Crossings
=========

Each block's shortest benches were run once, outside CI, at three corners that the
specification's ranges allow beyond the locked five (crossings/ldo_crossings.toml), with
``make crossings`` on commit e3d9b53. Every figure comes from the schematic with estimated wire
loads. ss at -40 C and 1.08 V with typical-side passives is the locked ss_cold corner itself, so
it is not repeated here.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS, supply, temperature
     - Resistors and capacitors
   * - ss_cold_bcs
     - ss, 1.08 V, -40 C
     - bcs, against the MOS corner
   * - ff_hot_low
     - ff, 1.08 V, 85 C
     - bcs
   * - ff_hot_low_wcs
     - ff, 1.08 V, 85 C
     - wcs, against the MOS corner

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure (row, limit)
     - ss_cold_bcs
     - ff_hot_low
     - ff_hot_low_wcs
   * - ``t_enable_us`` (enable_time, 10 us)
     - 1.73
     - 1.31
     - 2.20
   * - ``t_bias_us`` (bias_startup, 2 us)
     - 0.78
     - 0.93
     - 0.51
   * - ``vout_peak_v`` (startup_peak, 0.95 V)
     - 1.023
     - 1.076
     - 1.076
   * - ``pp_mv`` at 100 uA / 20 mA (ripple, 10 mV)
     - 1.49 / 1.71
     - 0.04 / 0.03
     - 0.02 / 0.10
   * - ``cycle_mv`` at 100 uA / 20 mA (limit_cycle, 1 mV)
     - 0.003 / 0.00005
     - 0.0000001 / 0.0000001
     - 0.0000003 / 0.0000001
   * - ``ignd_ua`` at 100 uA (ground_current, 25 uA)
     - 15.0
     - 15.7
     - 13.1
   * - ``undershoot_mv`` (undershoot, 300 mV)
     - 390
     - 289
     - 297
   * - ``overshoot_mv`` (overshoot, 200 mV)
     - 170
     - 190
     - 186
   * - ``settle_up_us`` / ``settle_down_us`` (2 us each)
     - 0.99 / 0.79
     - 0.49 / 2.85
     - 0.12 / 1.28
   * - ``settle_down_us`` from 20 to 5 mA (settle_fall_mid, 2 us)
     - 0.65
     - 3.57
     - 1.56

Misses
------

- Undershoot at ss_cold_bcs (390 mV): the slow pull-down decision of ss_cold with a faster bias
  resistor corner. It is the same cause as the locked undershoot row at ss_hot and stands in
  signoff/pending with it.
- Settling after the heavy-to-light step at ff_hot_low (2.85 us, and 3.57 us to 5 mA): the light
  hold rings by 2.7 mV (49.8 mV at 5 mA) before it settles. Not mended; listed in
  signoff/pending as ``crossings``.
- The start-up peak exceeds 0.95 V at every crossing, as at the locked corners
  (``startup_peak``).
