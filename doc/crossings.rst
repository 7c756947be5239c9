Crossings
=========

Written by ``benches/crossings.py`` from ``make crossings`` on commit 4062542, outside CI, with the extracted
core and the other leaves as schematics. Each crossing runs
the dline bench at every code, the pulse bench at the nearest corner's code and at the code whose stage
delay lies nearest 69 ps, and the core bench with its taps one stage delay apart. Both lines run at one
code. The verdict holds the pulse figures to the specification's pulse rows.

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - tau (ps)
     - vpp (mV)
     - f10 low (GHz)
     - f10 high (GHz)
     - low band (dB)
     - ringing (%)
     - core vpp (mV)
     - core net charge (%)
     - pulse rows
   * - slow_hot (ss, 1.08 V, 85 C, wcs)
     - 110 (nearest)
     - 71.56
     - 206
     - 0.00
     - 8.98
     - 6.0
     - 0.95
     - 195
     - -7.3
     - missed
   * - slow_hot (ss, 1.08 V, 85 C, wcs)
     - 111 (own)
     - 68.75
     - 194
     - 0.00
     - 9.28
     - 5.1
     - 0.97
     - 195
     - -7.3
     - missed
   * - fast_cold (ff, 1.32 V, -40 C, bcs)
     - 001 (nearest)
     - 69.38
     - 553
     - 3.80
     - 9.60
     - 10.2
     - 0.14
     - 568
     - -2.6
     - missed
   * - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - 001 (nearest)
     - 81.36
     - 337
     - 3.06
     - 8.09
     - 9.6
     - 0.37
     - 324
     - -18.5
     - missed
   * - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - 010 (own)
     - 70.52
     - 316
     - 3.49
     - 9.37
     - 14.6
     - 0.38
     - 324
     - -18.5
     - met
   * - ss_bcs (ss, 1.08 V, -40 C, bcs)
     - 110 (nearest)
     - 69.43
     - 240
     - 3.41
     - 9.46
     - 13.0
     - 0.95
     - 240
     - -2.0
     - met
   * - ff_wcs (ff, 1.32 V, 85 C, wcs)
     - 001 (nearest)
     - 72.61
     - 486
     - 3.52
     - 9.16
     - 15.4
     - 0.15
     - 494
     - -5.7
     - met
