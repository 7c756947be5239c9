MINTX impulse-radio UWB pulse generator
=======================================

MINTX turns every rising data edge of a 1 Gb/s return-to-zero stream into a single pulse close to a fifth-derivative Gaussian, driven straight into a 50 ohm antenna port with no filter. A polarity input (pol) selects a positive or a negative pulse, so the same generator serves on-off keying and BPSK. It is built on IHP SG13G2 from sg13_lv MOS devices at 1.2 V, rsil resistors and cap_cmim capacitors. The pulse is the sum of four lobes from four output devices. Each device is switched by a triangle that a NAND or NOR gate forms from two taps of a current-starved delay line, so the lobe spacing is one stage delay of that line. Each polarity has its own line, biased from a bench current and trimmed by its own 3-bit word. The word sets the line's stage delay for one corner of process, supply and temperature, and nothing in the circuit tracks supply or temperature, so the word must be chosen for the die's corner from the trim table. A word held while the supply and the temperature move does not hold the spectrum.

Block diagram
-------------

::

                                          iref_n   trim_n2..0
                                             ▼        ▼
   data ──▶ mintx_edge ──e_n (pol low)──▶ mintx_dline (N) ──bn0..bn4──▶ mintx_core 0 ──┐
   pol  ──▶    (latch)  └─e_p (pol high)─▶ mintx_dline (P) ──bp0..bp4──▶ mintx_core 1 ──┤ out
                                             ▲        ▲                                  ├── pad
                                          iref_p   trim_p2..0                           ├── mintx_outbias
                                                                                         └── 50 ohm port
   ibias ──▶ mintx_bias ──▶ iref_n and iref_p to the lines, iq_p0 and iq_n0 to core 0, iq_p1 and iq_n1 to core 1

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - block
     - function
   * - mintx_edge
     - Two inverters that square the data edge, a latch that holds pol while the edge is high, a pass gate enabled while pol is low that gives line N its rising edge (held low otherwise), and a NAND with pol that gives line P its falling edge (held high otherwise). The pass gate and the NAND track each other over the corners.
   * - mintx_bias
     - Cascoded PMOS mirror from ``ibias`` to each line's reference (57 uA a line at tt) and to each core's replica currents (``iq_p0``, ``iq_n0``, ``iq_p1``, ``iq_n1``).
   * - mintx_dline
     - Five current-starved stages and a dummy, each tapped by an inverting buffer. The trim word switches three binary-weighted starving legs beside a fixed base, in both polarities. 80 fF of cap_cmim on stage 0's NMOS-side drain node makes a sharp rising and falling input start the line alike.
   * - mintx_core
     - NAND A and C and NOR B and D, each with two tap inverters, and the output stage. Each output gate is coupled to its NAND or NOR through cap_cmim and held near threshold by a diode-connected replica finger of its device, fed from ``iq_p`` or ``iq_n`` through a long-channel isolation device. Drawn in Magic, simulated extracted, and placed twice.
   * - mintx_outbias
     - Holds ``out`` at half the supply through about 1 kohm, decoupled by cap_cmim.

Core 0 reads line N's taps in slot order and gives the positive pulse. Line P falls on a rising data edge, so its windows open in the same stage order with NOR and NAND exchanged, and core 1 reads its taps in reverse slot order. The negative pulse is then the positive one reversed in time, which for an odd pulse is its negative.

.. list-table::
   :header-rows: 1

   * - slot
     - taps
     - pol low: line N, core 0
     - pol high: line P, core 1
   * - 1
     - 0 and 1
     - NAND A, MPa, push (outer)
     - NOR D, MNd, pull (outer)
   * - 2
     - 1 and 2
     - NOR B, MNb, pull (inner)
     - NAND C, MPc, push (inner)
   * - 3
     - 2 and 3
     - NAND C, MPc, push (inner)
     - NOR B, MNb, pull (inner)
   * - 4
     - 3 and 4
     - NOR D, MNd, pull (outer)
     - NAND A, MPa, push (outer)

A NAND window is a stage whose output rises and a NOR window a stage whose output falls, on either line, so both pulses keep the same balance of push against pull. The return edge of either line opens no window, and the idle line's core rests with its gates at their idle levels. Core 1's last push lobe follows the wide pull lobe B, so line P's tap 4 carries 6 fF more than line N's and its tap 0 2 fF more, both of cap_cmim (the design failures, one line a polarity).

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
     - RZ data at 1 Gb/s, full swing, high in the first half of every pulsed bit
   * - pol
     - in
     - polarity, low for a positive pulse and high for a negative one, latched while data is high
   * - ibias
     - in
     - bias current, 20 uA into the pin
   * - trim_n2..trim_n0
     - in
     - trim word of line N (the positive pulse); a larger code gives a shorter stage delay
   * - trim_p2..trim_p0
     - in
     - trim word of line P (the negative pulse)
   * - out
     - out
     - antenna port, AC-coupled to 50 ohm, idle at half the supply

pol must settle before data rises, by 130 ps at slow, 90 ps at tt and 70 ps at fast. With less lead the data edge reaches its line late (``make pol-setup``, which moves pol ever closer to the data edge in both directions and takes the shortest lead that keeps the edge's delay to its line within 1 ps). ``func_bpsk`` changes pol 0.15, 0.25 and 0.4 ns before its data edges. A pol change while data is high takes effect after data falls, and a pol change with no data edge moves ``out`` by less than 1% of the pulse (``pol_step``).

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

The load is the bench's antenna port: a 150 fF pad, 100 pF of AC coupling and 50 ohm. The data and pol sources are 0 V to vdd behind 50 ohm with 50 ps edges, and the bias is 20 uA. vdd comes from a source behind 1 ohm, and the figures hold with that supply. Inductance in the supply must be decoupled near the generator, because it lowers the band below 3.1 GHz at slow.

The codes of each corner are set in ``spice/trim.spice``, and the trim section says how a code is chosen for a corner that the table does not name. Each lies nearest the centre of its line's stage-delay window at that corner, found by sweeping the code and holding line N's pulse to the pulse rows and line P's to the negative pulse's rows and pol_match (the stage-delay window document, ``make window`` on commit d2730a5). Both lines take the same code at each sign-off corner.

Every whole-circuit bench starts from the DC operating point and sends its first data edge about 20 ns later, so no figure includes start-up. Pulses sent soon after power-up, or soon after ibias returns from an interruption, can be missing, late or outside the spectrum rows while the bias nodes and their cap_cmim settle. The time to wait has not been characterised.

Every figure below comes from the sign-off run, ``make signoff`` on commit 9e5e306 on 2026-12-21, unless it names another run. The benches simulate the whole circuit with both instances of mintx_core extracted (Magic, capacitance only) and the other blocks as schematics with estimated wire loads.

.. include:: characteristics.rst

Trim
----

.. image:: trim_curve.png

The stage delay falls with the code because each code bit switches in a binary-weighted starving leg of each polarity. It goes as the inverse of the starving current, so one step moves it by 4 to 21%, most at the low codes. The slow-to-fast spread at one code is 1.33 to 1.74, and each sign-off corner's code leaves one code spare at its end of the word. The table of stage delays above gives the curve's points, the mean of the two lines (``make window`` on commit d2730a5, schematic lines). Each line's own window at each corner is in the stage-delay window document.

A code holds only at the corner it was chosen for. For a process, supply and temperature that the table does not name, each line takes the code whose stage delay on that line, in the dline bench at that corner, lies nearest 69 ps, the centre of the typical window. That code and its neighbours are then held to the pulse rows in the pulse and pulse_neg benches at that corner, as ``make crossings`` does. Where the supply or the temperature of a die moves in use, its codes must move with them.

The codes of each line at every corner of the ranges follow. The first three are the sign-off corners (sign-off run), the rest come from ``make crossings`` on commit cb4ca87, where a line whose pulse misses a row is given the code that misses by the least share of its limit.

.. list-table::
   :header-rows: 1

   * - corner
     - trim_n2..0
     - trim_p2..0
     - pulse rows
   * - tt, 1.20 V, 27 C (tt)
     - 010
     - 010
     - held
   * - ss, 1.08 V, -40 C, wcs (slow)
     - 110
     - 110
     - held
   * - ff, 1.32 V, 85 C, bcs (fast)
     - 001
     - 001
     - held
   * - tt, 1.08 V, -40 C
     - 010
     - 100
     - fail
   * - tt, 1.32 V, -40 C
     - 001
     - 010
     - fail
   * - tt, 1.08 V, 85 C
     - 100
     - 011
     - held by the positive pulse, fail for the negative
   * - tt, 1.32 V, 85 C
     - 010
     - 010
     - held
   * - ss, 1.08 V, 85 C, wcs
     - 110
     - 110
     - fail
   * - ss, 1.32 V, -40 C, wcs
     - 010
     - 010
     - held
   * - ss, 1.32 V, 85 C, wcs
     - 010
     - 001
     - fail
   * - ff, 1.32 V, -40 C, bcs
     - 000
     - 001
     - fail
   * - ff, 1.08 V, 85 C, bcs
     - 010
     - 010
     - held
   * - ff, 1.08 V, -40 C, bcs
     - 001
     - 001
     - fail
   * - ss, 1.08 V, -40 C, bcs
     - 110
     - 110
     - held
   * - ff, 1.32 V, 85 C, wcs
     - 001
     - 001
     - held

Pulse and spectrum
------------------

.. image:: pulse_corners.png

The plot is of the sign-off run's pulse bench at each corner's code. The -10 dB band lies inside 3.1 to 10.6 GHz at every corner. The outer lobes are 0.56 of the inner ones at tt, which puts a null near 2.7 GHz and holds the band below 3.1 GHz more than 12 dB down. The negative pulse (``pulse_neg``) is the same pulse reversed in time. It correlates with the negated positive pulse, each taken from its own data edge with no shift, by 0.983 to 0.987, and its band below 3.1 GHz is 12.7 dB down at slow, the least margin of any spectrum row.

.. image:: pulse_neg_corners.png

PRBS spectrum
-------------

.. image:: prbs_psd.png

The plot is of the sign-off run's model bench at each corner. The real-number model (``model/mintx_model.sv``, run in Verilator with 1 ps steps) sums the four lobes of output current and passes them through the single pole of the out node. Each lobe is a power of a half cosine with its own delay, rise and fall half-widths, amplitude and exponent. The model bench takes them, at each corner, from mintx_core driven by the whole circuit's own tap waveforms, with the output devices' idle current taken off, and takes the pole from a fit of i = v/R + C dv/dt at out. It then runs the specification's 1024-bit PRBS and removes the mean pulse. A 1024-bit record is not a whole PRBS-10 period, so the highest 1 MHz bin, which the row binds, lies above the mean continuous PSD. Near 1.5 GHz the continuous PSD rises over the indoor emission mask (14.3 dB at fast), and the mean pulse's lines at 1 and 2 GHz reach -36.3 and -37.2 dBm at fast. The specification binds neither, and both are recorded in the model figures. The model fires on each rising data edge, and pol as sampled at that edge selects one of two lobe sets. The positive set comes from core 0 driven by line N's tap waveforms and the negative set from core 1 driven by line P's, each with the other line held idle, from a whole-circuit run that fires one pulse of each polarity. The negative pulse's peak frequency agrees with the transistors' as closely as the positive pulse's (the project's own row model_agreement_neg). The model's BPSK and PPM records are not built yet.

Modulator
---------

mintx_mod (``rtl/mintx_mod.sv``) turns a 1 GHz bit clock and NRZ data into data and pol for the generator. It is synthesisable SystemVerilog, placed and routed on the kit's standard cells by the stock OpenROAD flow (``make flow``). Every slot is 1 ns, one clock cycle. A pulsed slot has data high in its first half, and pol moves only in the second half of the slot before a pulse, while data is low, so mintx_edge has about half a slot to latch it.

.. list-table::
   :header-rows: 1

   * - mode1, mode0
     - mode
     - symbol
     - data
     - pol
   * - 00
     - OOK
     - one slot, 1 Gb/s
     - high in the first half of the slot for a one
     - low
   * - 01
     - BPSK
     - one slot, 1 Gb/s
     - high in the first half of every slot
     - low for a one (positive pulse), high for a zero
   * - 10
     - PPM
     - two slots, 500 Mb/s
     - high in the first half of the first slot for a zero, of the second slot for a one
     - low
   * - 11
     - off
     - one slot
     - low
     - low

din and the mode are sampled at the rising clock edge that starts the last slot before a symbol, and the symbol's first slot starts at the next rising edge. In PPM the edge that starts a symbol's first slot samples nothing, and the edge that starts its second slot samples din and the mode for the next symbol, because that slot is the last before it. A mode change therefore takes effect at the next symbol start, and a PPM symbol's din is taken once, at the edge that starts the last slot before the symbol. A PPM one followed by a zero puts two pulses 1 ns apart, as two OOK ones. rst_n clears every register and both latches at once, so data and pol are low under reset. Its release is timed like din's.

.. list-table::
   :header-rows: 1

   * - register
     - cell
     - timing
     - function
   * - fire
     - sg13g2_dfrbpq_1
     - rising edge
     - the next slot carries a pulse
   * - pol_next
     - sg13g2_dfrbpq_1
     - rising edge
     - the next slot's polarity
   * - second
     - sg13g2_dfrbpq_1
     - rising edge
     - the next slot is the second of a PPM symbol
   * - late
     - sg13g2_dfrbpq_1
     - rising edge, loaded at a PPM symbol's start
     - the PPM symbol's pulse is in its second slot
   * - toggle
     - sg13g2_dfrbpq_1
     - rising edge
     - toggles at the start of each pulsed slot
   * - follow
     - sg13g2_dllrq_1
     - transparent while clk is low
     - follows toggle in the second half of the slot; data is toggle XOR follow
   * - pol_held
     - sg13g2_dllrq_1
     - transparent while clk is low
     - drives pol, taking pol_next in the second half of the slot before its pulse

toggle and follow never change in the same half cycle, so their XOR is free of glitches, and no clock reaches an output.

.. image:: modulator_modes.png

The plot is of the sign-off run's logic bench: five OOK symbols, five BPSK symbols and five PPM symbols from the first pass over the mode changes, with pol rising in the second half of the slot before each BPSK zero.

.. list-table::
   :header-rows: 1

   * - edge
     - launched by
     - path
     - at the pin, slow (ns)
     - at the pin, fast (ns)
   * - data rises
     - the rising edge that starts a pulsed slot
     - clock tree, toggle, XOR
     - 0.75 to 0.89
     - 0.31 to 0.37
   * - data falls
     - the falling edge of that slot
     - clock tree, follow, XOR
     - 0.81 at most, after the falling edge
     - 0.34 at most, after the falling edge
   * - pol moves
     - the falling edge of the slot before the pulse
     - clock tree, pol_held
     - 1.14 at most, after the rising edge before
     - 0.77 at most, after the rising edge before

The times are OpenSTA's on the routed block at each Liberty corner alone (sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C), with a 5% derate. data and pol drive mintx_edge beside the block without port buffers.

mintx_edge latches pol when data rises. pol must reach the pins 130 ps before data at slow, 90 ps at tt and 70 ps at fast, which is the shortest lead that keeps the data edge's delay to its line within 1 ps of a long lead's (``make pol-setup`` with the pol_setup bench of commit 9e5e306, whole circuit with the core extracted, leads stepped by 20 to 40 ps). The constraint gives pol an output delay of that setup less data's earliest rise at the same Liberty corner, against the rising clock edge, because pol is judged against data's next rise and not against the clock. At slow pol then leads data's next rise by 0.60 ns, and at fast by 0.54 ns. Each of data's edges must reach its pin within one slot of the clock edge that launched it.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - setup slack (ns)
     - 0.033
     - 0.340
   * - hold slack (ns)
     - 0.067
     - 0.141
   * - routing violations
     - 0
     -
   * - logic cells, area
     - 29 cells, 535 um²
     -

The worst setup path at slow is inside the block, from second through the PPM slot logic to late. The flow runs on a 120 by 120 um die with an 80 by 80 um core, which the stock power grid needs.

The ``logic`` bench drives the real-number model from mintx_mod, built together in Verilator with the model's tt lobes, and decodes every slot from the model's output: a pulse by its correlation with the model's own positive pulse (at least 0.9 in magnitude, its sign giving the polarity, and at least half the reference's peak-to-peak), a quiet slot by staying under 15% of it. It sends every mode from reset, a PRBS in each, runs of equal and of alternating BPSK bits, PPM ones followed by zeros, and every mode change with random bits and with ones and zeros on both sides, 447 symbols in 579 slots, and checks that pol moves only while data and clk are low and that data's edges fall on the clock's. Every symbol decoded right, and the negative pulses correlated with the positive reference by -0.985. The ``reset`` bench runs an Icarus testbench on the RTL and on a yosys netlist of the kit's cells (17 cells, the kit's Verilog models), with din and the mode toggling under reset and resets asserted with clk high and with clk low in the middle of BPSK. It found no unknown output under or after reset, and no difference between the RTL and the netlist.

Crossings
---------

The pulse rows were also run at every corner of the supply and temperature ranges for typical, slow and fast devices, with the passives following the devices, and with the passives against the devices at two corners (``make crossings`` on commit cb4ca87, whole circuit with the core extracted, recorded in the crossings document). Each line's pulse ran at the nearest sign-off corner's code and at the codes around the one whose stage delay lies nearest 69 ps, and the trim table gives each line's best code.

The pulse rows hold in both polarities at tt at 1.32 V and 85 C, ss at 1.32 V and -40 C, ff at 1.08 V and 85 C, and at the two passive crossings. At the seven corners below they fail. The table gives each line's best code and the rows it misses there: the band below 3.1 GHz is the peak over the level below 3.1 GHz, against 12 dB, and an edge is the -10 dB edge that leaves 3.1 to 10.6 GHz.

.. list-table::
   :header-rows: 1

   * - corner
     - code N
     - positive pulse
     - code P
     - negative pulse
   * - tt, 1.08 V, -40 C
     - 010
     - 8.1 dB, lower edge at DC
     - 100
     - 11.3 dB, pol_match 0.879
   * - tt, 1.32 V, -40 C
     - 001
     - 10.6 dB
     - 010
     - upper edge at 10.62 GHz, pol_match 0.944
   * - tt, 1.08 V, 85 C
     - 100
     - met
     - 011
     - 10.6 dB, pol_match 0.945
   * - ss, 1.08 V, 85 C, wcs
     - 110
     - 194 mV, 4.8 dB, lower edge at DC
     - 110
     - 179 mV, 1.5 dB, lower edge at DC, pol_match 0.611
   * - ss, 1.32 V, 85 C, wcs
     - 010
     - 10.9 dB
     - 001
     - 8.9 dB, lower edge at 2.99 GHz, pol_match 0.942
   * - ff, 1.32 V, -40 C, bcs
     - 000
     - 8.7 dB, lower edge at 0.45 GHz
     - 001
     - 10.8 dB, pol_match 0.876
   * - ff, 1.08 V, -40 C, bcs
     - 001
     - 7.7 dB, lower edge at DC
     - 001
     - 9.5 dB, lower edge at DC, pol_match 0.836

The cause is push against pull. A line's windows alternate between stages whose output rises (the NAND windows) and stages whose output falls (the NOR windows). At the NAND and NOR inputs, the NAND windows run 9 ps shorter than the NOR windows at -40 C and 13 ps longer at 85 C (tt, 1.08 V, code 010, the pulse_neg deck with the core extracted and the line and core nodes saved, run outside CI on commit c120fbe), so the pulse is pull-heavy when cold and push-heavy when hot. The core itself, driven with equal windows on its own bench, is pull-heavy by 13 to 19% of the pulse's charge at 1.08 V with typical and fast devices, against 2 to 7% with slow devices and at most 6% either way at 1.32 V (the core bench of the same crossings run). The sign-off corners pair slow devices with cold and fast devices with hot, where these drifts partly cancel. A code moves the stage delay only, so no code restores the balance at the corners above, and they stand in ``signoff/pending`` as out of reach (design failures, push against pull over the ranges).

Area
----

The drawn core measures 64.7 by 66.3 um (4291 um², the sign-off area figure), and the generator places it twice. It is DRC clean and matches its schematic. The other blocks are not drawn. Counting each MOS device twice over (channel and junctions) for spacing and wiring, and each cap_cmim at 1.2 times its plate, their netlists gave about 8.9 thousand um² a line (now with 0.1 thousand more for the balancing cap), 2.7 thousand um² for mintx_bias, 4.1 thousand um² for mintx_outbias and 0.1 thousand um² for mintx_edge on the earlier design. The pol latch, pass gate and NAND add about 0.1 thousand um² to mintx_edge (the same count), so the whole generator is about 0.034 mm², half of it in the two lines.

.. image:: mintx_core_layout.png

Open items
----------

The skew row is open. With one line a polarity the line switches no longer take part, and each polarity alone spreads by 1.74 ps (positive) and 1.78 ps (negative) over 30 samples. The positive pulse keeps a mean of 3.9 ps, the difference of its NOR and NAND paths, and the row, which takes the worse polarity of each sample, spans -8.9 to 14.0 ps at 3σ against 5 ps. Most of the mismatch is in the core's first tap inverters (design failures, skew of each polarity on its own line). The pulse rows fail at seven corners of the supply and temperature ranges that are not sign-off corners, in one polarity at tt at 1.08 V and 85 C and in both at the other six (the crossings above). The modes on transistors (mintx_tx, the modulator's routed netlist in front of the generator, with func_bpsk and func_ppm run from it) and the model's BPSK and PPM records are not built yet, so function_ppm stands in ``signoff/pending``.
