Stage-delay window
==================

Written by ``python3 -m mintx.window`` from ``make window`` (schematic). Both lines run at one code.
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
     - 96.78
     - 456
     - 2.60
     - 6.73
     - 4.8
     - 0.28
   * - 001
     - 79.49
     - 435
     - 3.15
     - 8.32
     - 10.6
     - 0.29
   * - 010
     - 68.66
     - 404
     - 3.59
     - 9.64
     - 16.3
     - 0.31
   * - 011
     - 61.46
     - 373
     - 3.93
     - 10.75
     - 17.6
     - 0.33
   * - 100
     - 55.98
     - 342
     - 4.18
     - 11.70
     - 14.7
     - 0.35
   * - 101
     - 52.28
     - 317
     - 4.39
     - 12.49
     - 12.2
     - 0.37
   * - 110
     - 49.41
     - 295
     - 4.57
     - 13.12
     - 10.3
     - 0.38
   * - 111
     - 47.15
     - 276
     - 0.00
     - 13.62
     - 8.7
     - 0.40

Window 62.46 (closed) to 76.88 ps (closed), empty less one LSB. Code 010 is nearest its centre.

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
     - 121.44
     - 411
     - 2.05
     - 5.35
     - 0.7
     - 0.43
   * - 001
     - 102.30
     - 375
     - 2.41
     - 6.45
     - 3.3
     - 0.51
   * - 010
     - 90.24
     - 338
     - 2.69
     - 7.33
     - 5.9
     - 0.60
   * - 011
     - 82.19
     - 306
     - 2.91
     - 8.07
     - 8.0
     - 0.66
   * - 100
     - 76.03
     - 278
     - 3.09
     - 8.72
     - 9.9
     - 0.70
   * - 101
     - 71.82
     - 255
     - 3.25
     - 9.20
     - 11.6
     - 0.75
   * - 110
     - 68.52
     - 237
     - 3.37
     - 9.59
     - 12.9
     - 0.79
   * - 111
     - 65.88
     - 221
     - 3.47
     - 9.93
     - 12.7
     - 0.83

Window 65.88 (open) to 70.76 ps (closed), empty less one LSB. Code 110 is nearest its centre.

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
     - 90.47
     - 508
     - 2.80
     - 7.20
     - 6.6
     - 0.10
   * - 001
     - 71.61
     - 492
     - 3.56
     - 9.29
     - 15.9
     - 0.11
   * - 010
     - 59.84
     - 465
     - 4.17
     - 11.10
     - 16.5
     - 0.12
   * - 011
     - 52.19
     - 434
     - 4.66
     - 12.64
     - 16.5
     - 0.13
   * - 100
     - 46.59
     - 401
     - 5.09
     - 14.01
     - 14.4
     - 0.14
   * - 101
     - 42.84
     - 371
     - 5.41
     - 15.21
     - 11.6
     - 0.15
   * - 110
     - 39.99
     - 346
     - 0.41
     - 16.09
     - 9.6
     - 0.16
   * - 111
     - 37.77
     - 323
     - 0.00
     - 16.97
     - 7.9
     - 0.17

Window 63.07 (closed) to 79.55 ps (closed), empty less one LSB. Code 001 is nearest its centre.
