MINTX impulse-radio UWB pulse generator
=======================================

MINTX turns every one of a 1 Gb/s return-to-zero on-off keyed stream into a single pulse close to a fifth-derivative Gaussian, driven straight into a 50 ohm antenna port with no filter. It is built on IHP SG13G2 from sg13_lv MOS devices at 1.2 V, rsil resistors and cap_cmim capacitors. The pulse is the sum of four lobes (positive, negative, positive, negative) from four output devices. Each device is switched by a triangle that a NAND or NOR gate forms from two taps of a current-starved delay line, so the lobe spacing is one stage delay of that line. Two lines, one for the pushing lobes (A, C) and one for the pulling lobes (B, D), are biased from a bench current and each has a 3-bit trim word, so the stage delay, and with it the pulse's spectrum, is held over process, supply and temperature.

Block diagram
-------------

::

                                          iref_n   trim_n2..0
                                             ▼        ▼
   data ──▶ mintx_edge ──e──┬──(55 ohm)──▶ mintx_dline (N) ──bn0..bn4──┐
                            │                                          ├──▶ mintx_core ──out──┬── pad
                            └────────────▶ mintx_dline (P) ──bp0..bp4──┘    NAND A, NOR B,     ├── mintx_outbias
                                             ▲        ▲                     NAND C, NOR D,     └── 50 ohm port
                                          iref_p   trim_p2..0               output stage
                                                                                 ▲ iq_p, iq_n
   ibias ──▶ mintx_bias ──▶ iref_n and iref_p to the lines, iq_p and iq_n to the core

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - block
     - function
   * - mintx_edge
     - Two inverters that square the data edge and drive both lines.
   * - mintx_bias
     - Cascoded PMOS mirror from ``ibias`` to each line's reference (57 uA a line at tt) and to the replica currents ``iq_p`` and ``iq_n``.
   * - mintx_dline
     - Five current-starved stages and a dummy, each tapped by an inverting buffer. The trim word switches three binary-weighted starving legs beside a fixed base, in both polarities.
   * - mintx_core
     - NAND A and C and NOR B and D, each with two tap inverters, and the output stage. Each output gate is coupled to its NAND or NOR through cap_cmim and held near threshold by a diode-connected replica finger of its device, fed from ``iq_p`` or ``iq_n`` through a long-channel isolation device. Drawn in Magic and simulated extracted.
   * - mintx_outbias
     - Holds ``out`` at half the supply through about 1 kohm, decoupled by cap_cmim.

The 55 ohm rsil at the input of line N delays the pushing lobes by 3.7 ps, which centres the skew between the two paths at tt.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - data
     - in
     - RZ-OOK data at 1 Gb/s, full swing, a one lasting half the bit
   * - ibias
     - in
     - bias current, 20 uA into the pin
   * - trim_n2..trim_n0
     - in
     - trim word of line N (lobes A and C); a larger code gives a shorter stage delay
   * - trim_p2..trim_p0
     - in
     - trim word of line P (lobes B and D)
   * - out
     - out
     - antenna port, AC-coupled to 50 ohm, idle at half the supply

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - supply
     - temperature
     - passives
     - trim code (both lines)
   * - tt
     - typical
     - 1.20 V
     - 27 C
     - typical
     - 010
   * - slow
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - 110
   * - fast
     - ff
     - 1.32 V
     - 85 C
     - bcs
     - 001

The load is the bench's antenna port: a 150 fF pad, 100 pF of AC coupling and 50 ohm. The data source is 0 V to vdd behind 50 ohm with 50 ps edges, and the bias is 20 uA. The codes of each corner are set in ``spice/trim.spice``. Each lies nearest the centre of its corner's stage-delay window, found by sweeping the code and holding the pulse rows (the stage-delay window document).

Every figure below comes from the CI run, ``.ci/run`` in a clean clone of commit 0aab57a on 2026-12-21, unless it names another run. The benches simulate the whole circuit with mintx_core extracted (Magic, capacitance only) and the other blocks as schematics with estimated wire loads.

.. include:: characteristics.rst

Trim
----

.. image:: trim_curve.png

The stage delay falls with the code because each code bit switches in a binary-weighted starving leg of each polarity. It goes as the inverse of the starving current, so one step moves it by 4 to 21%, most at the low codes. The slow-to-fast spread at one code is 1.33 to 1.74, and each corner's code leaves one code spare at its end of the word. The table of stage delays above gives the curve's points (``make window`` on commit b3c52c6, schematic lines).

Pulse and spectrum
------------------

.. image:: pulse_corners.png

The plot is of the CI run's pulse bench at each corner's code. The -10 dB band lies inside 3.1 to 10.6 GHz at every corner. The outer lobes are 0.56 of the inner ones at tt, which puts a null near 2.7 GHz and holds the band below 3.1 GHz more than 12 dB down.

PRBS spectrum
-------------

.. image:: prbs_psd.png

The plot is of the CI run's model bench at each corner. The real-number model (``model/mintx_model.sv``, run in Verilator with 1 ps steps) sums the four lobes of output current and passes them through the single pole of the out node. Each lobe is a power of a half cosine with its own delay, rise and fall half-widths, amplitude and exponent. The model bench takes them, at each corner, from mintx_core driven by the whole circuit's own tap waveforms, with the output devices' idle current taken off, and takes the pole from a fit of i = v/R + C dv/dt at out. It then runs the specification's 1024-bit PRBS and removes the mean pulse. A 1024-bit record is not a whole PRBS-10 period, so the highest 1 MHz bin, which the row binds, lies above the mean continuous PSD. Near 1.5 GHz the continuous PSD rises 9 to 14 dB over the indoor emission mask, and the mean pulse's lines at 1 to 3 GHz lie between -42 and -37 dBm. The specification binds neither, and both are recorded in the model figures.

Crossings
---------

Each block's shortest bench also ran at five crossings of the supply, temperature and passive ranges, on commit 4062542 (``make crossings``). The table shows the better of two codes, the nearest corner's and the one whose stage delay lies nearest 69 ps. Three crossings hold every pulse row and two miss.

.. list-table::
   :header-rows: 1

   * - crossing
     - code
     - stage delay (ps)
     - amplitude (mV)
     - low band (dB)
     - pulse rows
   * - ss, 1.08 V, 85 C, wcs
     - 110
     - 71.6
     - 206
     - 6.0
     - missed
   * - ff, 1.32 V, -40 C, bcs
     - 001
     - 69.4
     - 553
     - 10.2
     - missed
   * - ff, 1.08 V, 85 C, bcs
     - 010
     - 70.5
     - 316
     - 14.6
     - met
   * - ss, 1.08 V, -40 C, bcs
     - 110
     - 69.4
     - 240
     - 13.0
     - met
   * - ff, 1.32 V, 85 C, wcs
     - 001
     - 72.6
     - 486
     - 15.4
     - met

At slow and hot the pulling lobes fall behind, so the pulse is small and push-heavy, and the core alone gives 195 mV. A line's even and odd windows differ there by 6.4 ps, against 3.3 ps at tt and -0.9 ps at fast and cold (dline bench). At fast and cold the band below 3.1 GHz stays 10.2 dB down at code 001, and code 010 (57.7 ps) gives 9.7 dB with the upper edge at 11.5 GHz (``signoff sim`` of the pulse bench at that crossing, commit 7fdedfa).

Area
----

The drawn core measures 64.7 by 66.3 um (4291 um², the sign-off area figure). It is DRC clean and matches its schematic. The other blocks are not drawn. Counting each MOS device twice over (channel and junctions) for spacing and wiring, and each cap_cmim at 1.2 times its plate, their netlists give about 8.9 thousand um² a line, 2.7 thousand um² for mintx_bias, 4.1 thousand um² for mintx_outbias and 0.1 thousand um² for mintx_edge. The whole generator is then about 0.029 mm², three fifths of it in the two lines.

.. image:: mintx_core_layout.png

Open items
----------

The skew row is out of reach in this design. Over 30 samples the skew at each sample's best code is -0.55 ps ± 7.3 ps at 3σ, against 5 ps. The line switches and the core's tap inverters and stacks set it, and halving the switch share needs four times the lines' switch area and current (design failures, line mismatch). Two crossings outside the specification's corners miss the pulse rows (slow and hot, and fast and cold). The pushing lobes take a line's even windows and the pulling lobes its odd ones, and the difference between the two drifts by about 7 ps from the cold crossing to the hot one, which the steep lobes turn into a push-heavy pulse when hot and a pull-heavy one when cold (design failures, push against pull). The BPSK polarity input and the pulse-position mode are later work.
