Stage-delay window
==================

Written by ``python3 -m mintx.window`` from ``make window`` on commit e97d04e: the dline bench on the schematic,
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
     - 437
     - 2.59
     - 6.67
     - 4.6
     - 0.39
   * - 001
     - 80.28
     - 422
     - 3.14
     - 8.21
     - 10.5
     - 0.38
   * - 010
     - 69.33
     - 398
     - 3.59
     - 9.51
     - 15.1
     - 0.38
   * - 011
     - 62.04
     - 373
     - 3.94
     - 10.60
     - 15.8
     - 0.40
   * - 100
     - 56.48
     - 347
     - 4.21
     - 11.55
     - 16.8
     - 0.43
   * - 101
     - 52.73
     - 325
     - 4.42
     - 12.32
     - 17.3
     - 0.45
   * - 110
     - 49.83
     - 305
     - 4.60
     - 12.99
     - 17.4
     - 0.47
   * - 111
     - 47.53
     - 287
     - 4.76
     - 13.50
     - 15.6
     - 0.49

Window 62.05 (closed) to 76.78 ps (closed), empty less one LSB. Code 010 is nearest its centre.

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
     - 5.29
     - 0.6
     - 0.58
   * - 001
     - 103.11
     - 370
     - 2.42
     - 6.35
     - 3.2
     - 0.66
   * - 010
     - 90.98
     - 340
     - 2.71
     - 7.23
     - 6.0
     - 0.73
   * - 011
     - 82.87
     - 312
     - 2.94
     - 7.94
     - 8.3
     - 0.78
   * - 100
     - 76.65
     - 286
     - 3.12
     - 8.60
     - 10.2
     - 0.84
   * - 101
     - 72.42
     - 265
     - 3.28
     - 9.09
     - 11.8
     - 0.89
   * - 110
     - 69.08
     - 248
     - 3.40
     - 9.48
     - 12.9
     - 0.94
   * - 111
     - 66.42
     - 233
     - 3.51
     - 9.83
     - 13.7
     - 1.00

Window 66.42 (open) to 71.89 ps (closed), empty less one LSB. Code 110 is nearest its centre.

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
     - 485
     - 2.77
     - 7.15
     - 6.4
     - 0.15
   * - 001
     - 72.47
     - 472
     - 3.53
     - 9.20
     - 15.7
     - 0.15
   * - 010
     - 60.53
     - 450
     - 4.14
     - 10.97
     - 16.3
     - 0.15
   * - 011
     - 52.75
     - 424
     - 4.63
     - 12.47
     - 16.7
     - 0.16
   * - 100
     - 47.05
     - 397
     - 5.06
     - 13.83
     - 17.1
     - 0.18
   * - 101
     - 43.23
     - 372
     - 5.38
     - 15.01
     - 16.9
     - 0.19
   * - 110
     - 40.33
     - 349
     - 5.66
     - 15.89
     - 15.1
     - 0.20
   * - 111
     - 38.07
     - 328
     - 5.87
     - 16.77
     - 13.1
     - 0.21

Window 63.01 (closed) to 80.09 ps (closed), empty less one LSB. Code 001 is nearest its centre.
