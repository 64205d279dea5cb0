Crossings
=========

This file is written by tools/crossings.py from the logs of ``make crossings``,
which runs the chain's benches (crossings/humanpulse.toml), the macro's two
AC benches on its whole extraction (crossings/hp_frontend.toml) and each drawn
cell's own bench (crossings/hp_tia.toml and so on) at the crossings below,
beyond the five sign-off corners. A row that the chain and the macro both
print carries the configuration's name. Each figure and verdict is the sign-off
tool's own, against the same limits as at the corners, on the netlists that
its runs name:

- hp_bank: Extracted netlists
- hp_frontend: Extracted netlists
- hp_gain: Extracted netlists
- hp_tia: Extracted netlists
- humanpulse: Configured netlists

These rows do not hold at the crossings:

- At ss_cold_low_rc, tz_wide (hp_frontend), tz_narrow (hp_frontend), tz_wide (humanpulse), tz_narrow (humanpulse), tran_tz, tran_tz_all, servo_noise missed.
- At ss_hot_low_rc, servo_noise missed.
- At ff_cold_high_rc, tran_tz, tran_tz_all missed.
- At ff_hot_high_rc, tz_wide (hp_frontend), tz_narrow (hp_frontend), tz_wide (humanpulse), tz_narrow (humanpulse), tran_tz, tran_tz_all missed.
- At ss_hot_1v98, tran_tz, tran_tz_all missed.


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
   * - tt_cold_1v62
     - tt, 1.62 V, -40 C, typical R and C
   * - ff_cold_1v62
     - ff, 1.62 V, -40 C, low R and C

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
     - tt_cold_1v62
     - ff_cold_1v62
   * - bank_span
     - 2.26
     - 2.259
     - 2.31
     - 2.224
     - 2.224
     - 2.184
     - 2.184
     - 2.243
     - 2.31
   * - tz_wide (hp_frontend)
     - 70.34 (missed)
     - 72.23
     - 72.76
     - 75.76
     - 76.06 (missed)
     - 75.17
     - 75.81
     - 73.17
     - 72.27
   * - tz_narrow (hp_frontend)
     - 70.32 (missed)
     - 72.22
     - 72.75
     - 75.73
     - 76.03 (missed)
     - 75.14
     - 75.79
     - 73.15
     - 72.26
   * - bw_wide (hp_frontend)
     - 122.7
     - 90.65
     - 83.32
     - 87.69
     - 73.94
     - 92.01
     - 78.79
     - 95.76
     - 103.1
   * - gain
     - 1.468
     - 1.419
     - 1.444
     - 1.745
     - 1.675
     - 1.708
     - 1.652
     - 1.552
     - 1.513
   * - ztia
     - 71.62
     - 71.77
     - 71.66
     - 74.19
     - 74.42
     - 74.15
     - 74.5
     - 72.99
     - 71.49
   * - tz_wide (humanpulse)
     - 70.34 (missed)
     - 72.23
     - 72.76
     - 75.76
     - 76.06 (missed)
     - 75.17
     - 75.81
     - 73.17
     - 72.27
   * - tz_narrow (humanpulse)
     - 70.32 (missed)
     - 72.22
     - 72.75
     - 75.73
     - 76.03 (missed)
     - 75.14
     - 75.79
     - 73.15
     - 72.26
   * - bw_wide (humanpulse)
     - 121.7
     - 90.01
     - 82.64
     - 86.7
     - 73.25
     - 91.03
     - 78.08
     - 94.89
     - 102.2
   * - bw_narrow_trim
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - pm_wide
     - 58.68
     - 61.74
     - 65.49
     - 66.73
     - 65.38
     - 64.62
     - 62.91
     - 64.28
     - 64.45
   * - pm_narrow
     - 56.5
     - 61.74
     - 65.95
     - 66.29
     - 65.2
     - 63.73
     - 62.38
     - 63.78
     - 64.53
   * - noise_narrow
     - 7.807
     - 8.967
     - 8.345
     - 5.35
     - 6.577
     - 5.868
     - 6.411
     - 6.841
     - 7.367
   * - quiescent
     - 0.81
     - 0.81
     - 0.81
     - 0.99
     - 0.99
     - 0.99
     - 0.99
     - 0.81
     - 0.81
   * - full_scale
     - 1.004
     - 1.026
     - 1.033
     - 1.306
     - 1.311
     - 1.295
     - 1.309
     - 1.059
     - 1.026
   * - tran_tz
     - 71.76 (missed)
     - 72.69
     - 72.99
     - 76.02 (missed)
     - 76.15 (missed)
     - 75.69
     - 76.09 (missed)
     - 73.96
     - 72.7
   * - tran_tz_all
     - 71.76 (missed)
     - 72.69
     - 72.99
     - 76.02 (missed)
     - 76.15 (missed)
     - 75.69
     - 76.09 (missed)
     - 73.96
     - 72.7
   * - startup
     - 1.105
     - 1.215
     - 1.036
     - 1.212
     - 1.359
     - 1.433
     - 1.621
     - 1.069
     - 0.9248
   * - power
     - 1.214
     - 1.343
     - 1.407
     - 1.696
     - 1.754
     - 1.622
     - 1.658
     - 1.318
     - 1.361
   * - off_current
     - 0.1845
     - 0.2589
     - 0.6396
     - 0.2062
     - 0.9754
     - 0.1991
     - 0.2852
     - 0.1868
     - 0.1888
   * - settle_2mv
     - 1.33
     - 1.29
     - 1.422
     - 1.267
     - 1.81
     - 1.612
     - 2.064
     - 2.38
     - 2.057
   * - out_min
     - -0.001366
     - -0.003391
     - -0.008727
     - -0.004293
     - -0.02094
     - -0.003954
     - -0.008836
     - -0.003222
     - -0.003614
   * - trim_overlap
     - 12.13
     - 11.73
     - 13.47
     - 5.97
     - 5.712
     - 4.25
     - 4.079
     - 8.529
     - 14.03
   * - trim_span_high
     - 80.25
     - 73.36
     - 71.49
     - 10.43
     - 5.328
     - 11.36
     - 6.528
     - 38.79
     - 79.92
   * - trim_span_low
     - 19.82
     - 22.89
     - 25.46
     - 50.21
     - 52.45
     - 48.8
     - 50.97
     - 37.82
     - 21.91
   * - trim_fast_low_supply
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
     - 2
   * - servo_noise
     - 3.943 (missed)
     - 3.713 (missed)
     - 2.029
     - 1.76
     - 2.302
     - 2.687
     - 1.576
     - 3.292
     - 3.075
