Crossings
=========

This file is written by tools/crossings.py from the logs of ``make crossings``,
which runs the chain's benches (crossings/humanpulse.toml) and each drawn
cell's own bench (crossings/hp_tia.toml and so on) at the crossings below,
beyond the five sign-off corners. Each figure and verdict is the sign-off
tool's own, against the same limits as at the corners, on the netlists that
its runs name:

- hp_bank: Extracted netlists
- hp_gain: Extracted netlists
- hp_tia: Extracted netlists
- humanpulse: Schematic of hp_ctrl, hp_bias, hp_buffer


.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - ss_cold_low_rc
     - ss, 1.62 V, -40 C, low R and C
   * - ss_hot_low_rc
     - ss, 1.62 V, 85 C, low R and C
   * - ff_hot_1v62
     - ff, 1.62 V, 85 C, low R and C
   * - ff_cold_high_rc
     - ff, 1.98 V, -40 C, high R and C
   * - ff_hot_high_rc
     - ff, 1.98 V, 85 C, high R and C
   * - ss_cold_1v98
     - ss, 1.98 V, -40 C, high R and C
   * - ss_hot_1v98
     - ss, 1.98 V, 85 C, high R and C

Figures, with any verdict other than met in parentheses:

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold_low_rc
     - ss_hot_low_rc
     - ff_hot_1v62
     - ff_cold_high_rc
     - ff_hot_high_rc
     - ss_cold_1v98
     - ss_hot_1v98
   * - bank_span
     - 2.26
     - 2.259
     - 2.31
     - 2.224
     - 2.224
     - 2.184
     - 2.184
   * - gain
     - 1.422
     - 1.357
     - 1.385
     - 1.723
     - 1.636
     - 1.679
     - 1.613
   * - ztia
     - 71.62
     - 71.77
     - 71.66
     - 74.19
     - 74.42
     - 74.15
     - 74.5
   * - tz_wide
     - 72.56
     - 72.6
     - 72.43
     - 75.46
     - 75.47
     - 75.46
     - 75.63
   * - tz_narrow
     - 72.56
     - 72.6
     - 72.42
     - 75.43
     - 75.44
     - 75.45
     - 75.61
   * - bw_wide
     - 133.4
     - 98.64
     - 82.77
     - 89.41
     - 67.97
     - 97.71
     - 81.55
   * - bw_narrow_trim
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - pm_wide
     - 56.22
     - 58.97
     - 67.06
     - 66.1
     - 69.95
     - 63
     - 62.04
   * - pm_narrow
     - 54.91
     - 58.97
     - 67.76
     - 66
     - 70.61
     - 62.33
     - 61.8
   * - noise_narrow
     - 5.978
     - 7.971
     - 8.305
     - 5.21
     - 6.475
     - 5.116
     - 6.299
   * - quiescent
     - 0.9857
     - 0.8827
     - 0.7323
     - 0.8789
     - 0.7747
     - 1.042
     - 0.9279
   * - full_scale
     - 1.206
     - 1.102
     - 0.9503
     - 1.188
     - 1.086
     - 1.352
     - 1.242
   * - tran_tz
     - 72.88
     - 72.86
     - 72.79
     - 75.83
     - 75.89
     - 75.83
     - 75.96
   * - tran_tz_all
     - 72.88
     - 72.86
     - 72.79
     - 75.83
     - 75.89
     - 75.83
     - 75.96
   * - startup
     - 0.8024
     - 1.251
     - 1.769
     - 1.694
     - 2.188
     - 0.7201
     - 1.546
   * - power
     - 1.118
     - 1.236
     - 1.297
     - 1.548
     - 1.589
     - 1.492
     - 1.535
   * - trim_overlap
     - 12.35
     - 11.76
     - 13.41
     - 5.796
     - 5.547
     - 4.146
     - 3.956
   * - trim_span_high
     - 84.42
     - 75.5
     - 72.78
     - 10.43
     - 5.309
     - 12.24
     - 6.971
   * - trim_span_low
     - 18.07
     - 21.92
     - 24.93
     - 50.21
     - 52.49
     - 48.41
     - 50.79
   * - trim_fast_low_supply
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2

Every row was met at every crossing.
