Crossings
=========

Written by ``benches/crossings.py`` from ``make crossings`` on commit 8e017df, outside CI, with the extracted
core and the other leaves as schematics. Each crossing runs the dline bench at every code, the core
bench with its taps one stage delay apart, and for each line its own pulse bench (pulse for line N,
pulse_neg for line P) at the nearest corner's code and at the code whose stage delay on that line lies
nearest 69 ps. Both lines run at one code. The verdict holds each pulse to the specification's pulse
rows, and the negative pulse to pol_match as well.

.. list-table::
   :header-rows: 1

   * - crossing
     - line
     - code
     - tau (ps)
     - vpp (mV)
     - f10 low (GHz)
     - f10 high (GHz)
     - low band (dB)
     - ringing (%)
     - pol match
     - core vpp (mV)
     - core net charge (%)
     - pulse rows
   * - slow_hot (ss, 1.08 V, 85 C, wcs)
     - N
     - 110 (nearest)
     - 71.51
     - 194
     - 0.00
     - 8.97
     - 4.8
     - 0.88
     -
     - 195
     - -7.3
     - missed
   * - slow_hot (ss, 1.08 V, 85 C, wcs)
     - N
     - 111 (own)
     - 68.73
     - 182
     - 0.00
     - 9.28
     - 3.9
     - 0.90
     -
     - 195
     - -7.3
     - missed
   * - slow_hot (ss, 1.08 V, 85 C, wcs)
     - P
     - 110 (nearest)
     - 71.34
     - 179
     - 0.00
     - 8.95
     - 1.5
     - 0.82
     - 0.611
     - 195
     - -7.3
     - missed
   * - slow_hot (ss, 1.08 V, 85 C, wcs)
     - P
     - 111 (own)
     - 68.53
     - 166
     - 0.00
     - 9.28
     - 0.7
     - 0.85
     - 0.548
     - 195
     - -7.3
     - missed
   * - fast_cold (ff, 1.32 V, -40 C, bcs)
     - N
     - 001 (nearest)
     - 69.02
     - 538
     - 0.00
     - 9.60
     - 9.6
     - 0.18
     -
     - 568
     - -2.6
     - missed
   * - fast_cold (ff, 1.32 V, -40 C, bcs)
     - P
     - 001 (nearest)
     - 69.38
     - 539
     - 3.78
     - 9.70
     - 10.8
     - 0.23
     - 0.876
     - 568
     - -2.6
     - missed
   * - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - N
     - 001 (nearest)
     - 80.82
     - 328
     - 3.09
     - 8.10
     - 9.9
     - 0.40
     -
     - 322
     - -18.9
     - missed
   * - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - N
     - 010 (own)
     - 70.07
     - 304
     - 3.54
     - 9.37
     - 15.3
     - 0.39
     -
     - 322
     - -18.9
     - met
   * - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - P
     - 001 (nearest)
     - 81.10
     - 325
     - 3.07
     - 8.09
     - 9.7
     - 0.37
     - 0.968
     - 322
     - -18.9
     - missed
   * - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - P
     - 010 (own)
     - 70.24
     - 300
     - 3.50
     - 9.34
     - 14.8
     - 0.38
     - 0.974
     - 322
     - -18.9
     - met
   * - ss_bcs (ss, 1.08 V, -40 C, bcs)
     - N
     - 110 (nearest)
     - 69.40
     - 226
     - 3.51
     - 9.48
     - 13.5
     - 0.94
     -
     - 239
     - -1.8
     - met
   * - ss_bcs (ss, 1.08 V, -40 C, bcs)
     - P
     - 110 (nearest)
     - 69.20
     - 219
     - 3.34
     - 9.31
     - 12.1
     - 0.83
     - 0.985
     - 239
     - -1.8
     - met
   * - ff_wcs (ff, 1.32 V, 85 C, wcs)
     - N
     - 001 (nearest)
     - 71.98
     - 474
     - 3.57
     - 9.17
     - 14.3
     - 0.22
     -
     - 493
     - -5.9
     - met
   * - ff_wcs (ff, 1.32 V, 85 C, wcs)
     - P
     - 001 (nearest)
     - 72.33
     - 471
     - 3.54
     - 9.17
     - 14.8
     - 0.22
     - 0.968
     - 493
     - -5.9
     - met
