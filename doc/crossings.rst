Crossings
=========

Written by ``benches/crossings.py`` from ``make crossings`` on commit cb4ca87, outside CI, with the extracted
core and the other leaves as schematics. The crossings are every corner of the supply and temperature
ranges for typical, slow and fast transistors, with the passives following the transistors, and two
with the passives against the transistors. Each crossing runs the dline bench at every code and the
core bench with its taps one stage delay apart. For each line its own pulse bench (pulse for line N,
pulse_neg for line P) runs at the nearest corner's code and at the codes around the one whose stage
delay on that line lies nearest 69 ps. Both lines run at one code. The verdict holds each pulse to the
specification's pulse rows, and the negative pulse to pol_match as well. A line's best code is the
passing code nearest 69 ps, or where none passes, the code whose worst row misses by the least share
of its limit.

Best code of each line
----------------------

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
     - pulse rows
   * - tt_low_cold (tt, 1.08 V, -40 C)
     - N
     - 010
     - 78.81
     - 342
     - 0.00
     - 8.31
     - 8.1
     - 0.52
     -
     - missed
   * - tt_low_cold (tt, 1.08 V, -40 C)
     - P
     - 100
     - 65.56
     - 287
     - 3.64
     - 9.83
     - 11.3
     - 0.57
     - 0.879
     - missed
   * - tt_high_cold (tt, 1.32 V, -40 C)
     - N
     - 001
     - 73.55
     - 522
     - 3.55
     - 8.96
     - 10.6
     - 0.27
     -
     - missed
   * - tt_high_cold (tt, 1.32 V, -40 C)
     - P
     - 010
     - 62.28
     - 492
     - 4.06
     - 10.62
     - 13.3
     - 0.30
     - 0.944
     - missed
   * - tt_low_hot (tt, 1.08 V, 85 C)
     - N
     - 100
     - 66.91
     - 241
     - 3.55
     - 9.71
     - 13.1
     - 0.66
     -
     - met
   * - tt_low_hot (tt, 1.08 V, 85 C)
     - P
     - 011
     - 72.65
     - 256
     - 3.27
     - 8.93
     - 10.6
     - 0.59
     - 0.945
     - missed
   * - tt_high_hot (tt, 1.32 V, 85 C)
     - N
     - 010
     - 64.33
     - 406
     - 3.85
     - 10.14
     - 15.1
     - 0.33
     -
     - met
   * - tt_high_hot (tt, 1.32 V, 85 C)
     - P
     - 010
     - 64.59
     - 396
     - 3.80
     - 10.10
     - 12.7
     - 0.34
     - 0.967
     - met
   * - slow_hot (ss, 1.08 V, 85 C, wcs)
     - N
     - 110
     - 71.51
     - 194
     - 0.00
     - 8.97
     - 4.8
     - 0.88
     -
     - missed
   * - slow_hot (ss, 1.08 V, 85 C, wcs)
     - P
     - 110
     - 71.34
     - 179
     - 0.00
     - 8.95
     - 1.5
     - 0.82
     - 0.611
     - missed
   * - ss_high_cold (ss, 1.32 V, -40 C, wcs)
     - N
     - 010
     - 67.39
     - 478
     - 3.76
     - 9.67
     - 13.4
     - 0.35
     -
     - met
   * - ss_high_cold (ss, 1.32 V, -40 C, wcs)
     - P
     - 010
     - 67.69
     - 469
     - 3.69
     - 9.67
     - 15.6
     - 0.37
     - 0.991
     - met
   * - ss_high_hot (ss, 1.32 V, 85 C, wcs)
     - N
     - 010
     - 70.56
     - 381
     - 3.43
     - 9.21
     - 10.9
     - 0.46
     -
     - missed
   * - ss_high_hot (ss, 1.32 V, 85 C, wcs)
     - P
     - 001
     - 81.95
     - 401
     - 2.99
     - 7.92
     - 8.9
     - 0.44
     - 0.942
     - missed
   * - fast_cold (ff, 1.32 V, -40 C, bcs)
     - N
     - 000
     - 88.14
     - 556
     - 0.45
     - 7.48
     - 8.7
     - 0.24
     -
     - missed
   * - fast_cold (ff, 1.32 V, -40 C, bcs)
     - P
     - 001
     - 69.38
     - 539
     - 3.78
     - 9.70
     - 10.8
     - 0.23
     - 0.876
     - missed
   * - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - N
     - 010
     - 70.07
     - 304
     - 3.54
     - 9.37
     - 15.3
     - 0.39
     -
     - met
   * - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - P
     - 010
     - 70.24
     - 300
     - 3.50
     - 9.34
     - 14.8
     - 0.38
     - 0.974
     - met
   * - ff_low_cold (ff, 1.08 V, -40 C, bcs)
     - N
     - 001
     - 79.44
     - 383
     - 0.00
     - 8.23
     - 7.7
     - 0.37
     -
     - missed
   * - ff_low_cold (ff, 1.08 V, -40 C, bcs)
     - P
     - 001
     - 79.72
     - 384
     - 0.00
     - 8.30
     - 9.5
     - 0.39
     - 0.836
     - missed
   * - ss_bcs (ss, 1.08 V, -40 C, bcs)
     - N
     - 110
     - 69.40
     - 226
     - 3.51
     - 9.48
     - 13.5
     - 0.94
     -
     - met
   * - ss_bcs (ss, 1.08 V, -40 C, bcs)
     - P
     - 110
     - 69.20
     - 219
     - 3.34
     - 9.31
     - 12.1
     - 0.83
     - 0.985
     - met
   * - ff_wcs (ff, 1.32 V, 85 C, wcs)
     - N
     - 001
     - 71.98
     - 474
     - 3.57
     - 9.17
     - 14.3
     - 0.22
     -
     - met
   * - ff_wcs (ff, 1.32 V, 85 C, wcs)
     - P
     - 001
     - 72.33
     - 471
     - 3.54
     - 9.17
     - 14.8
     - 0.22
     - 0.968
     - met

Every code run
--------------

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
   * - tt_low_cold (tt, 1.08 V, -40 C)
     - N
     - 010 (nearest)
     - 78.81
     - 342
     - 0.00
     - 8.31
     - 8.1
     - 0.52
     -
     - 329
     - -13.3
     - missed
   * - tt_low_cold (tt, 1.08 V, -40 C)
     - N
     - 011 (around)
     - 71.35
     - 313
     - 0.00
     - 9.21
     - 7.4
     - 0.52
     -
     - 329
     - -13.3
     - missed
   * - tt_low_cold (tt, 1.08 V, -40 C)
     - N
     - 100 (around)
     - 65.60
     - 286
     - 0.00
     - 9.97
     - 7.4
     - 0.55
     -
     - 329
     - -13.3
     - missed
   * - tt_low_cold (tt, 1.08 V, -40 C)
     - P
     - 010 (nearest)
     - 78.95
     - 341
     - 3.12
     - 8.27
     - 10.3
     - 0.52
     - 0.880
     - 329
     - -13.3
     - missed
   * - tt_low_cold (tt, 1.08 V, -40 C)
     - P
     - 011 (around)
     - 71.40
     - 313
     - 3.40
     - 9.11
     - 10.8
     - 0.54
     - 0.873
     - 329
     - -13.3
     - missed
   * - tt_low_cold (tt, 1.08 V, -40 C)
     - P
     - 100 (around)
     - 65.56
     - 287
     - 3.64
     - 9.83
     - 11.3
     - 0.57
     - 0.879
     - 329
     - -13.3
     - missed
   * - tt_high_cold (tt, 1.32 V, -40 C)
     - N
     - 000 (around)
     - 92.23
     - 540
     - 2.83
     - 7.09
     - 6.7
     - 0.35
     -
     - 539
     - -0.9
     - missed
   * - tt_high_cold (tt, 1.32 V, -40 C)
     - N
     - 001 (around)
     - 73.55
     - 522
     - 3.55
     - 8.96
     - 10.6
     - 0.27
     -
     - 539
     - -0.9
     - missed
   * - tt_high_cold (tt, 1.32 V, -40 C)
     - N
     - 010 (nearest)
     - 61.98
     - 494
     - 4.15
     - 10.57
     - 10.5
     - 0.24
     -
     - 539
     - -0.9
     - missed
   * - tt_high_cold (tt, 1.32 V, -40 C)
     - P
     - 000 (around)
     - 92.69
     - 538
     - 2.80
     - 7.15
     - 6.5
     - 0.28
     - 0.902
     - 539
     - -0.9
     - missed
   * - tt_high_cold (tt, 1.32 V, -40 C)
     - P
     - 001 (around)
     - 73.94
     - 520
     - 3.49
     - 9.03
     - 12.6
     - 0.32
     - 0.928
     - 539
     - -0.9
     - missed
   * - tt_high_cold (tt, 1.32 V, -40 C)
     - P
     - 010 (nearest)
     - 62.28
     - 492
     - 4.06
     - 10.62
     - 13.3
     - 0.30
     - 0.944
     - 539
     - -0.9
     - missed
   * - tt_low_hot (tt, 1.08 V, 85 C)
     - N
     - 010 (nearest)
     - 80.05
     - 287
     - 3.04
     - 8.16
     - 9.4
     - 0.62
     -
     - 263
     - -14.2
     - missed
   * - tt_low_hot (tt, 1.08 V, 85 C)
     - N
     - 011 (around)
     - 72.59
     - 264
     - 3.32
     - 9.03
     - 12.6
     - 0.63
     -
     - 263
     - -14.2
     - met
   * - tt_low_hot (tt, 1.08 V, 85 C)
     - N
     - 100 (around)
     - 66.91
     - 241
     - 3.55
     - 9.71
     - 13.1
     - 0.66
     -
     - 263
     - -14.2
     - met
   * - tt_low_hot (tt, 1.08 V, 85 C)
     - N
     - 101 (around)
     - 62.91
     - 223
     - 3.74
     - 10.29
     - 11.5
     - 0.68
     -
     - 263
     - -14.2
     - missed
   * - tt_low_hot (tt, 1.08 V, 85 C)
     - P
     - 010 (nearest)
     - 80.19
     - 281
     - 3.01
     - 8.09
     - 9.0
     - 0.55
     - 0.962
     - 263
     - -14.2
     - missed
   * - tt_low_hot (tt, 1.08 V, 85 C)
     - P
     - 011 (around)
     - 72.65
     - 256
     - 3.27
     - 8.93
     - 10.6
     - 0.59
     - 0.945
     - 263
     - -14.2
     - missed
   * - tt_low_hot (tt, 1.08 V, 85 C)
     - P
     - 100 (around)
     - 66.90
     - 231
     - 0.00
     - 9.62
     - 8.3
     - 0.61
     - 0.912
     - 263
     - -14.2
     - missed
   * - tt_low_hot (tt, 1.08 V, 85 C)
     - P
     - 101 (around)
     - 62.86
     - 212
     - 0.00
     - 10.20
     - 6.8
     - 0.64
     - 0.879
     - 263
     - -14.2
     - missed
   * - tt_high_hot (tt, 1.32 V, 85 C)
     - N
     - 001 (around)
     - 75.59
     - 434
     - 3.34
     - 8.69
     - 13.2
     - 0.35
     -
     - 440
     - -1.2
     - met
   * - tt_high_hot (tt, 1.32 V, 85 C)
     - N
     - 010 (nearest)
     - 64.33
     - 406
     - 3.85
     - 10.14
     - 15.1
     - 0.33
     -
     - 440
     - -1.2
     - met
   * - tt_high_hot (tt, 1.32 V, 85 C)
     - N
     - 011 (around)
     - 56.94
     - 376
     - 4.24
     - 11.40
     - 13.8
     - 0.32
     -
     - 440
     - -1.2
     - missed
   * - tt_high_hot (tt, 1.32 V, 85 C)
     - P
     - 001 (around)
     - 75.95
     - 428
     - 3.30
     - 8.67
     - 12.3
     - 0.35
     - 0.983
     - 440
     - -1.2
     - met
   * - tt_high_hot (tt, 1.32 V, 85 C)
     - P
     - 010 (nearest)
     - 64.59
     - 396
     - 3.80
     - 10.10
     - 12.7
     - 0.34
     - 0.967
     - 440
     - -1.2
     - met
   * - tt_high_hot (tt, 1.32 V, 85 C)
     - P
     - 011 (around)
     - 57.12
     - 362
     - 0.72
     - 11.34
     - 9.8
     - 0.34
     - 0.934
     - 440
     - -1.2
     - missed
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
     - 111 (around)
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
     - 111 (around)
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
   * - ss_high_cold (ss, 1.32 V, -40 C, wcs)
     - N
     - 001 (around)
     - 79.11
     - 507
     - 3.25
     - 8.28
     - 12.1
     - 0.37
     -
     - 507
     - 4.3
     - met
   * - ss_high_cold (ss, 1.32 V, -40 C, wcs)
     - N
     - 010 (around)
     - 67.39
     - 478
     - 3.76
     - 9.67
     - 13.4
     - 0.35
     -
     - 507
     - 4.3
     - met
   * - ss_high_cold (ss, 1.32 V, -40 C, wcs)
     - N
     - 011 (around)
     - 59.74
     - 445
     - 4.16
     - 10.89
     - 13.7
     - 0.35
     -
     - 507
     - 4.3
     - missed
   * - ss_high_cold (ss, 1.32 V, -40 C, wcs)
     - N
     - 110 (nearest)
     - 47.20
     - 354
     - 5.02
     - 13.52
     - 13.1
     - 0.38
     -
     - 507
     - 4.3
     - missed
   * - ss_high_cold (ss, 1.32 V, -40 C, wcs)
     - P
     - 001 (around)
     - 79.49
     - 501
     - 3.20
     - 8.31
     - 11.2
     - 0.37
     - 0.984
     - 507
     - 4.3
     - missed
   * - ss_high_cold (ss, 1.32 V, -40 C, wcs)
     - P
     - 010 (around)
     - 67.69
     - 469
     - 3.69
     - 9.67
     - 15.6
     - 0.37
     - 0.991
     - 507
     - 4.3
     - met
   * - ss_high_cold (ss, 1.32 V, -40 C, wcs)
     - P
     - 011 (around)
     - 59.96
     - 433
     - 4.08
     - 10.85
     - 14.8
     - 0.37
     - 0.990
     - 507
     - 4.3
     - missed
   * - ss_high_cold (ss, 1.32 V, -40 C, wcs)
     - P
     - 110 (nearest)
     - 47.23
     - 336
     - 0.00
     - 13.44
     - 8.2
     - 0.38
     - 0.927
     - 507
     - 4.3
     - missed
   * - ss_high_hot (ss, 1.32 V, 85 C, wcs)
     - N
     - 001 (around)
     - 81.62
     - 411
     - 3.02
     - 7.95
     - 9.1
     - 0.49
     -
     - 397
     - 2.7
     - missed
   * - ss_high_hot (ss, 1.32 V, 85 C, wcs)
     - N
     - 010 (around)
     - 70.56
     - 381
     - 3.43
     - 9.21
     - 10.9
     - 0.46
     -
     - 397
     - 2.7
     - missed
   * - ss_high_hot (ss, 1.32 V, 85 C, wcs)
     - N
     - 011 (around)
     - 63.23
     - 351
     - 0.00
     - 10.18
     - 8.4
     - 0.45
     -
     - 397
     - 2.7
     - missed
   * - ss_high_hot (ss, 1.32 V, 85 C, wcs)
     - N
     - 110 (nearest)
     - 51.03
     - 279
     - 0.00
     - 12.34
     - 3.2
     - 0.47
     -
     - 397
     - 2.7
     - missed
   * - ss_high_hot (ss, 1.32 V, 85 C, wcs)
     - P
     - 001 (around)
     - 81.95
     - 401
     - 2.99
     - 7.92
     - 8.9
     - 0.44
     - 0.942
     - 397
     - 2.7
     - missed
   * - ss_high_hot (ss, 1.32 V, 85 C, wcs)
     - P
     - 010 (around)
     - 70.78
     - 365
     - 0.00
     - 9.13
     - 8.2
     - 0.45
     - 0.887
     - 397
     - 2.7
     - missed
   * - ss_high_hot (ss, 1.32 V, 85 C, wcs)
     - P
     - 011 (around)
     - 63.37
     - 331
     - 0.00
     - 10.10
     - 5.6
     - 0.45
     - 0.811
     - 397
     - 2.7
     - missed
   * - ss_high_hot (ss, 1.32 V, 85 C, wcs)
     - P
     - 110 (nearest)
     - 51.02
     - 251
     - 0.00
     - 12.28
     - 0.5
     - 0.46
     - 0.515
     - 397
     - 2.7
     - missed
   * - fast_cold (ff, 1.32 V, -40 C, bcs)
     - N
     - 000 (around)
     - 88.14
     - 556
     - 0.45
     - 7.48
     - 8.7
     - 0.24
     -
     - 568
     - -2.6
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
     - N
     - 010 (around)
     - 57.25
     - 509
     - 0.00
     - 11.47
     - 9.0
     - 0.15
     -
     - 568
     - -2.6
     - missed
   * - fast_cold (ff, 1.32 V, -40 C, bcs)
     - P
     - 000 (around)
     - 88.53
     - 556
     - 2.97
     - 7.55
     - 8.4
     - 0.23
     - 0.851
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
   * - fast_cold (ff, 1.32 V, -40 C, bcs)
     - P
     - 010 (around)
     - 57.55
     - 511
     - 4.46
     - 11.59
     - 10.7
     - 0.20
     - 0.886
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
     - 010 (around)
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
     - N
     - 011 (around)
     - 62.85
     - 280
     - 3.91
     - 10.40
     - 15.2
     - 0.41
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
     - 010 (around)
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
   * - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - P
     - 011 (around)
     - 62.96
     - 275
     - 3.84
     - 10.34
     - 15.1
     - 0.39
     - 0.976
     - 322
     - -18.9
     - met
   * - ff_low_cold (ff, 1.08 V, -40 C, bcs)
     - N
     - 001 (nearest)
     - 79.44
     - 383
     - 0.00
     - 8.23
     - 7.7
     - 0.37
     -
     - 399
     - -13.9
     - missed
   * - ff_low_cold (ff, 1.08 V, -40 C, bcs)
     - N
     - 010 (around)
     - 68.69
     - 353
     - 0.00
     - 9.50
     - 6.4
     - 0.34
     -
     - 399
     - -13.9
     - missed
   * - ff_low_cold (ff, 1.08 V, -40 C, bcs)
     - N
     - 011 (around)
     - 61.58
     - 324
     - 0.00
     - 10.58
     - 5.3
     - 0.33
     -
     - 399
     - -13.9
     - missed
   * - ff_low_cold (ff, 1.08 V, -40 C, bcs)
     - P
     - 001 (nearest)
     - 79.72
     - 384
     - 0.00
     - 8.30
     - 9.5
     - 0.39
     - 0.836
     - 399
     - -13.9
     - missed
   * - ff_low_cold (ff, 1.08 V, -40 C, bcs)
     - P
     - 010 (around)
     - 68.89
     - 355
     - 0.00
     - 9.54
     - 8.4
     - 0.37
     - 0.810
     - 399
     - -13.9
     - missed
   * - ff_low_cold (ff, 1.08 V, -40 C, bcs)
     - P
     - 011 (around)
     - 61.70
     - 329
     - 0.00
     - 10.57
     - 7.6
     - 0.36
     - 0.782
     - 399
     - -13.9
     - missed
   * - ss_bcs (ss, 1.08 V, -40 C, bcs)
     - N
     - 101 (around)
     - 72.76
     - 243
     - 3.36
     - 9.07
     - 13.3
     - 0.88
     -
     - 239
     - -1.8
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
     - N
     - 111 (around)
     - 66.72
     - 212
     - 3.63
     - 9.82
     - 13.6
     - 0.99
     -
     - 239
     - -1.8
     - met
   * - ss_bcs (ss, 1.08 V, -40 C, bcs)
     - P
     - 101 (around)
     - 72.59
     - 236
     - 3.22
     - 8.91
     - 11.1
     - 0.78
     - 0.986
     - 239
     - -1.8
     - missed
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
   * - ss_bcs (ss, 1.08 V, -40 C, bcs)
     - P
     - 111 (around)
     - 66.49
     - 204
     - 3.44
     - 9.65
     - 12.8
     - 0.87
     - 0.982
     - 239
     - -1.8
     - met
   * - ff_wcs (ff, 1.32 V, 85 C, wcs)
     - N
     - 000 (around)
     - 91.33
     - 492
     - 2.80
     - 7.12
     - 6.5
     - 0.27
     -
     - 493
     - -5.9
     - missed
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
     - N
     - 010 (around)
     - 60.05
     - 447
     - 4.19
     - 10.94
     - 14.3
     - 0.20
     -
     - 493
     - -5.9
     - missed
   * - ff_wcs (ff, 1.32 V, 85 C, wcs)
     - P
     - 000 (around)
     - 91.80
     - 491
     - 2.78
     - 7.13
     - 6.4
     - 0.21
     - 0.944
     - 493
     - -5.9
     - missed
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
   * - ff_wcs (ff, 1.32 V, 85 C, wcs)
     - P
     - 010 (around)
     - 60.33
     - 441
     - 4.16
     - 10.92
     - 14.7
     - 0.20
     - 0.975
     - 493
     - -5.9
     - missed
