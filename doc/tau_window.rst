Stage-delay window
==================

Written by ``python3 -m mintx.window`` from ``make window`` on commit b3c52c6: the dline bench on the schematic,
the pulse bench on the whole circuit with the extracted core. Both lines run at one code.
The stage delay is the mean of the two lines', from the dline bench. A window edge marked open
is the last code swept, where every pulse row still passed.

tt
--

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
     - 97.77
     - 438
     - 2.60
     - 6.66
     - 4.6
     - 0.38
   * - 001
     - 80.28
     - 422
     - 3.17
     - 8.21
     - 10.9
     - 0.37
   * - 010
     - 69.33
     - 399
     - 3.63
     - 9.51
     - 14.3
     - 0.37
   * - 011
     - 62.04
     - 373
     - 4.00
     - 10.60
     - 14.6
     - 0.39
   * - 100
     - 56.48
     - 346
     - 4.28
     - 11.57
     - 15.1
     - 0.41
   * - 101
     - 52.73
     - 323
     - 4.52
     - 12.35
     - 15.2
     - 0.43
   * - 110
     - 49.83
     - 303
     - 4.73
     - 13.02
     - 15.1
     - 0.45
   * - 111
     - 47.53
     - 286
     - 4.91
     - 13.54
     - 14.6
     - 0.47

Window 62.08 (closed) to 76.66 ps (closed), empty less one LSB. Code 010 is nearest its centre.

slow
----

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
     - 122.38
     - 397
     - 2.05
     - 5.28
     - 0.6
     - 0.57
   * - 001
     - 103.11
     - 370
     - 2.43
     - 6.35
     - 3.2
     - 0.65
   * - 010
     - 90.98
     - 339
     - 2.73
     - 7.23
     - 6.1
     - 0.72
   * - 011
     - 82.87
     - 311
     - 2.97
     - 7.95
     - 8.6
     - 0.77
   * - 100
     - 76.65
     - 285
     - 3.17
     - 8.62
     - 10.8
     - 0.83
   * - 101
     - 72.42
     - 264
     - 3.33
     - 9.12
     - 12.6
     - 0.88
   * - 110
     - 69.08
     - 247
     - 3.47
     - 9.53
     - 13.9
     - 0.94
   * - 111
     - 66.42
     - 231
     - 3.58
     - 9.89
     - 14.0
     - 0.99

Window 66.42 (open) to 73.81 ps (closed), less one LSB 69.08 to 69.57 ps. Code 110 is nearest its centre.

fast
----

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
     - 91.67
     - 486
     - 2.79
     - 7.14
     - 6.5
     - 0.14
   * - 001
     - 72.47
     - 473
     - 3.56
     - 9.19
     - 15.1
     - 0.14
   * - 010
     - 60.53
     - 451
     - 4.19
     - 10.96
     - 15.0
     - 0.15
   * - 011
     - 52.75
     - 425
     - 4.71
     - 12.47
     - 14.9
     - 0.15
   * - 100
     - 47.05
     - 397
     - 5.18
     - 13.83
     - 14.9
     - 0.17
   * - 101
     - 43.23
     - 371
     - 5.54
     - 15.03
     - 14.5
     - 0.18
   * - 110
     - 40.33
     - 348
     - 5.85
     - 15.91
     - 13.9
     - 0.19
   * - 111
     - 38.07
     - 328
     - 6.10
     - 16.82
     - 12.6
     - 0.20

Window 62.96 (closed) to 79.36 ps (closed), empty less one LSB. Code 001 is nearest its centre.
