Crossings
=========

Written by ``benches/crossings.py`` from ``make crossings`` on commit 41d7652, outside CI, with the extracted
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
     - 205
     - 0.00
     - 9.03
     - 5.9
     - 0.93
     - 195
     - -7.3
     - missed
   * - slow_hot (ss, 1.08 V, 85 C, wcs)
     - 111 (own)
     - 68.75
     - 193
     - 0.00
     - 9.33
     - 5.0
     - 0.95
     - 195
     - -7.3
     - missed
   * - fast_cold (ff, 1.32 V, -40 C, bcs)
     - 001 (nearest)
     - 69.38
     - 554
     - 3.82
     - 9.59
     - 10.2
     - 0.14
     - 568
     - -2.6
     - missed
   * - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - 001 (nearest)
     - 81.36
     - 338
     - 3.09
     - 8.09
     - 9.9
     - 0.36
     - 324
     - -18.5
     - missed
   * - fast_hot_low (ff, 1.08 V, 85 C, bcs)
     - 010 (own)
     - 70.52
     - 317
     - 3.54
     - 9.37
     - 15.0
     - 0.37
     - 324
     - -18.5
     - met
   * - ss_bcs (ss, 1.08 V, -40 C, bcs)
     - 110 (nearest)
     - 69.43
     - 239
     - 3.46
     - 9.50
     - 13.9
     - 0.94
     - 240
     - -2.0
     - met
   * - ff_wcs (ff, 1.32 V, 85 C, wcs)
     - 001 (nearest)
     - 72.61
     - 488
     - 3.56
     - 9.15
     - 14.7
     - 0.15
     - 494
     - -5.7
     - met
