Stage-delay window
==================

Written by ``python3 -m mintx.window`` from ``make window`` on commit d2730a5: the dline bench on the schematic,
and the pulse and pulse_neg benches on the whole circuit with the extracted core. Both lines run at one
code. Line N times the positive pulse (pulse bench, pol low) and line P the negative pulse (pulse_neg
bench, pol high), so each line's window comes from its own pulse and its own stage delay. A code lies
in line P's window only where pol_match holds as well. A window edge marked open is the last code
swept, where every row still passed.

.. list-table::
   :header-rows: 1

   * - corner
     - line
     - window (ps)
     - less one LSB (ps)
     - code
     - tau at the code (ps)
   * - tt
     - N
     - 61.61 to 76.40
     - empty
     - 010
     - 68.89
   * - tt
     - P
     - 61.35 to 76.94
     - empty
     - 010
     - 69.11
   * - slow
     - N
     - 66.43 to 75.30
     - 69.07 to 71.08
     - 110
     - 69.07
   * - slow
     - P
     - 66.19 to 71.05
     - empty
     - 110
     - 68.86
   * - fast
     - N
     - 62.55 to 78.34
     - empty
     - 001
     - 71.94
   * - fast
     - P
     - 62.88 to 79.29
     - empty
     - 001
     - 72.31

tt
--

Line N, positive pulse (pulse bench):

.. list-table::
   :header-rows: 1

   * - code
     - tau (ps)
     - vpp (mV)
     - f10 low (GHz)
     - f10 high (GHz)
     - low band (dB)
     - ringing (%)
   * - 000
     - 97.32
     - 429
     - 2.61
     - 6.67
     - 4.6
     - 0.46
   * - 001
     - 79.78
     - 409
     - 3.18
     - 8.21
     - 11.0
     - 0.42
   * - 010
     - 68.89
     - 383
     - 3.64
     - 9.50
     - 14.1
     - 0.40
   * - 011
     - 61.67
     - 355
     - 4.01
     - 10.59
     - 14.5
     - 0.41
   * - 100
     - 56.21
     - 327
     - 4.30
     - 11.55
     - 14.8
     - 0.42
   * - 101
     - 52.52
     - 303
     - 4.54
     - 12.32
     - 14.6
     - 0.44
   * - 110
     - 49.66
     - 282
     - 4.75
     - 12.98
     - 14.4
     - 0.46
   * - 111
     - 47.41
     - 265
     - 4.94
     - 13.50
     - 13.9
     - 0.47

Window 61.61 (closed) to 76.40 ps (closed), empty less one LSB, code 010 at 68.89 ps.

Line P, negative pulse (pulse_neg bench):

.. list-table::
   :header-rows: 1

   * - code
     - tau (ps)
     - vpp (mV)
     - f10 low (GHz)
     - f10 high (GHz)
     - low band (dB)
     - ringing (%)
     - pol match
   * - 000
     - 97.73
     - 427
     - 2.58
     - 6.69
     - 4.6
     - 0.35
     - 0.966
   * - 001
     - 80.10
     - 405
     - 3.13
     - 8.22
     - 10.4
     - 0.40
     - 0.981
   * - 010
     - 69.11
     - 377
     - 3.57
     - 9.47
     - 16.0
     - 0.41
     - 0.987
   * - 011
     - 61.81
     - 347
     - 3.91
     - 10.52
     - 15.4
     - 0.42
     - 0.988
   * - 100
     - 56.27
     - 317
     - 4.21
     - 11.46
     - 13.1
     - 0.42
     - 0.979
   * - 101
     - 52.54
     - 292
     - 4.45
     - 12.21
     - 11.1
     - 0.43
     - 0.966
   * - 110
     - 49.65
     - 270
     - 0.55
     - 12.88
     - 9.5
     - 0.45
     - 0.949
   * - 111
     - 47.36
     - 252
     - 0.00
     - 13.42
     - 8.0
     - 0.46
     - 0.927

Window 61.35 (closed) to 76.94 ps (closed), empty less one LSB, code 010 at 69.11 ps.

slow
----

Line N, positive pulse (pulse bench):

.. list-table::
   :header-rows: 1

   * - code
     - tau (ps)
     - vpp (mV)
     - f10 low (GHz)
     - f10 high (GHz)
     - low band (dB)
     - ringing (%)
   * - 000
     - 122.24
     - 391
     - 2.06
     - 5.29
     - 0.6
     - 0.53
   * - 001
     - 103.01
     - 362
     - 2.44
     - 6.36
     - 3.2
     - 0.64
   * - 010
     - 90.88
     - 329
     - 2.75
     - 7.23
     - 6.1
     - 0.71
   * - 011
     - 82.80
     - 300
     - 2.99
     - 7.93
     - 8.7
     - 0.75
   * - 100
     - 76.60
     - 273
     - 3.21
     - 8.60
     - 11.3
     - 0.82
   * - 101
     - 72.38
     - 251
     - 3.38
     - 9.11
     - 13.5
     - 0.87
   * - 110
     - 69.07
     - 233
     - 3.52
     - 9.51
     - 13.5
     - 0.93
   * - 111
     - 66.43
     - 219
     - 3.64
     - 9.85
     - 13.6
     - 0.98

Window 66.43 (open) to 75.30 ps (closed), less one LSB 69.07 to 71.08 ps, code 110 at 69.07 ps.

Line P, negative pulse (pulse_neg bench):

.. list-table::
   :header-rows: 1

   * - code
     - tau (ps)
     - vpp (mV)
     - f10 low (GHz)
     - f10 high (GHz)
     - low band (dB)
     - ringing (%)
     - pol match
   * - 000
     - 122.63
     - 386
     - 2.02
     - 5.28
     - 0.7
     - 0.51
     - 0.964
   * - 001
     - 103.21
     - 355
     - 2.39
     - 6.30
     - 3.2
     - 0.59
     - 0.971
   * - 010
     - 90.91
     - 322
     - 2.68
     - 7.13
     - 5.8
     - 0.62
     - 0.978
   * - 011
     - 82.75
     - 292
     - 2.90
     - 7.81
     - 8.0
     - 0.68
     - 0.983
   * - 100
     - 76.47
     - 265
     - 3.10
     - 8.45
     - 10.0
     - 0.73
     - 0.986
   * - 101
     - 72.20
     - 243
     - 3.26
     - 8.93
     - 11.6
     - 0.79
     - 0.986
   * - 110
     - 68.86
     - 226
     - 3.39
     - 9.33
     - 12.7
     - 0.83
     - 0.985
   * - 111
     - 66.19
     - 210
     - 3.50
     - 9.66
     - 12.3
     - 0.87
     - 0.982

Window 66.19 (open) to 71.05 ps (closed), empty less one LSB, code 110 at 68.86 ps.

fast
----

Line N, positive pulse (pulse bench):

.. list-table::
   :header-rows: 1

   * - code
     - tau (ps)
     - vpp (mV)
     - f10 low (GHz)
     - f10 high (GHz)
     - low band (dB)
     - ringing (%)
   * - 000
     - 91.37
     - 477
     - 2.80
     - 7.16
     - 6.6
     - 0.25
   * - 001
     - 71.94
     - 459
     - 3.57
     - 9.21
     - 14.7
     - 0.20
   * - 010
     - 59.98
     - 432
     - 4.19
     - 10.98
     - 14.7
     - 0.18
   * - 011
     - 52.24
     - 403
     - 4.71
     - 12.48
     - 14.6
     - 0.18
   * - 100
     - 46.62
     - 372
     - 5.17
     - 13.81
     - 14.3
     - 0.19
   * - 101
     - 42.88
     - 345
     - 5.52
     - 14.99
     - 13.5
     - 0.19
   * - 110
     - 40.05
     - 321
     - 5.82
     - 15.87
     - 12.5
     - 0.20
   * - 111
     - 37.85
     - 300
     - 6.06
     - 16.75
     - 10.7
     - 0.21

Window 62.55 (closed) to 78.34 ps (closed), empty less one LSB, code 001 at 71.94 ps.

Line P, negative pulse (pulse_neg bench):

.. list-table::
   :header-rows: 1

   * - code
     - tau (ps)
     - vpp (mV)
     - f10 low (GHz)
     - f10 high (GHz)
     - low band (dB)
     - ringing (%)
     - pol match
   * - 000
     - 91.81
     - 476
     - 2.78
     - 7.18
     - 6.5
     - 0.21
     - 0.970
   * - 001
     - 72.31
     - 456
     - 3.54
     - 9.23
     - 15.1
     - 0.22
     - 0.983
   * - 010
     - 60.26
     - 427
     - 4.15
     - 10.98
     - 14.9
     - 0.20
     - 0.985
   * - 011
     - 52.45
     - 395
     - 4.67
     - 12.47
     - 13.8
     - 0.19
     - 0.978
   * - 100
     - 46.77
     - 361
     - 5.12
     - 13.80
     - 11.5
     - 0.19
     - 0.958
   * - 101
     - 42.98
     - 332
     - 0.54
     - 14.96
     - 9.3
     - 0.20
     - 0.935
   * - 110
     - 40.11
     - 306
     - 0.00
     - 15.85
     - 7.6
     - 0.20
     - 0.903
   * - 111
     - 37.88
     - 284
     - 0.00
     - 16.72
     - 6.0
     - 0.21
     - 0.865

Window 62.88 (closed) to 79.29 ps (closed), empty less one LSB, code 001 at 72.31 ps.
