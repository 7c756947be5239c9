Design review
=============

The plan was reviewed before any circuit existed, by reading and by arithmetic on ideal waveforms. A second reading of the plan and the specification later added R1 and R2. The first transistor-level cut was then read from its netlists and from its pulse, dline and core benches at tt, slow and fast, and the plan was changed. R3 to R13 are the failing cases of that reading. Each case below gives the failing case found, its severity, the fix now in the design, and the bench or test of this project that covers it. Figures in the failing cases of DR1 to R2 are the reviewers' arithmetic on ideal waveforms, not simulations, and those of R3 to R13 are schematic runs of the first cut. Figures in the last column are from the sign-off run quoted in the README.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1 tap-ramps
     - Gates fed straight from starved ramps switch at their own thresholds, so the windows came to 35 to 57 ps instead of one stage delay, and lobe A (started by the sharp edge) was deeper than C.
     - high
     - Every gate input is the output of an identical inverting tap buffer on a starved stage. No window starts on the edge itself. Each line has five starved stages and a dummy after the last.
     - ``benches/dline.sp`` prints each stage delay and tap delay.
   * - DR2 line-loads
     - NAND and NOR inputs of unequal capacitance loaded the two lines differently (16 fF against 10 fF a tap), so the lines ran at different delays for the same code.
     - high
     - Every NAND and NOR input presents the same gate area (NMOS 1 um, PMOS 2 um), and the unused taps bn4 and bp0 carry a dummy gate of the same size in the top level.
     - ``benches/dline.sp`` with real tap loads, and the skew bench's untrimmed skew.
   * - DR3 model-widths
     - A model taking lobe widths at the output-stage gates put its spectral peak 7 to 14% below the transistors'.
     - high
     - The model takes each lobe's delay, rise and fall half-widths, amplitude and shape from the core's current into the real load, with the output devices' idle current taken off, on the tap waveforms of the whole circuit at that corner.
     - The model bench at tt, slow and fast (``fpk_error_pct``), the model test against the transistor pulse it was built from, and the PSD-code test on a cusp-shaped lobe (``tests/test_psd.py``).
   * - DR4 spectrum-box
     - Ranges that passed each spectrum row alone failed them together (74 ps with outer/inner 0.4, or 64 ps with narrow lobes).
     - high
     - The box is set on the lobes at the load: stage delay 67 to 71 ps, lobe half-width 0.6 to 0.8 of it, outer/inner 0.5 to 0.6. The pulse bench prints the lobe half-widths and ratio.
     - ``pulse`` bench, and the pulse-code tests on analytic pulses.
   * - DR5 amplitude
     - 3 mA into 50 ohm beside the feed gave 240 to 258 mV at typical and about 160 mV at slow.
     - high
     - Inner output devices sized for about 3.8 mA and outer for about 2 mA against about 235 fF at the port.
     - ``amplitude`` at every corner on the whole circuit with the extracted core, and the crossings (``doc/crossings.rst``).
   * - DR6 extra-pulses
     - A falling-edge lobe late in a one's bit went uncounted by a judge that only looked for the expected pulse.
     - medium
     - Each one is judged in a window around its expected centre, and the rest of its bit must stay quiet.
     - ``func`` bench, the judge's tests, and the planted fault ``nor_b_taps`` that must fail ``function_typical``.
   * - DR7 trim-reach
     - With a fixed bench current the stage delay followed the supply by -14% and +14% at the slow and fast corners, beyond the reach of a 3-bit trim.
     - medium
     - Superseded by R4: the supply leg anti-tracked and was removed. Each corner has its own code.
     - ``dline`` bench at codes 000, the corner's and 111 at every corner.
   * - DR8 skew-steps
     - With equal LSBs one code step moves the skew by 4 to 6 ps, so residuals split near +/-3 ps.
     - medium
     - Superseded by R10 and R11: skew is held by matching, and the LSB (about 11% of the stage delay) is far too coarse to trim it, so no vernier is built.
     - ``skew`` bench, 30 samples.
   * - DR9 search-time
     - An 8 by 8 code search on 30 samples is 1,920 transients.
     - medium
     - Path N depends only on trim_n and path P only on trim_p, so eight transients with both words stepped together give all 64 pairs, and one more run confirms the best.
     - ``skew`` bench, which logs its CPU time; the pair search has its own tests.
   * - DR10 jitter
     - Bias nodes of gate capacitance only, with noise common to all stages, gave 0.4 to 0.55 ps.
     - medium
     - cap_cmim of 2 pF on each line's bias nodes, and starved nodes loaded by wide switches and tap buffers, with several times the first cut's current. Data starts 20 ns into every run.
     - ``jitter`` bench with its parts.
   * - DR11 prbs-record
     - A 1024-bit record is not a whole PRBS-10 period, so its highest 1 MHz bin reads about 5 dB over the mean PSD.
     - low
     - The 1024 bits are kept (conservative) and the 5 dB is budgeted.
     - PSD-code test on a full period of ideal pulses against the analytic PSD, and the model test of a Hann lobe's PRBS spectrum (``tests/test_model.py``).
   * - R1 skew-band
     - The smallest skew of all 64 pairs can sit at a pair with both lines near 61 ps, where the pulse leaves its band while the skew row passes.
     - medium
     - The search keeps only pairs whose line delays, taken from each line's taps b0 and b4, both lie inside the typical corner's stage-delay window (``skew_tau_lo`` and ``skew_tau_hi`` in ``spice/trim.spice``, from ``make window``).
     - Pair-search tests (a smaller skew outside the window is not chosen, the lines' own delays bound the search) and the ``skew`` bench.
   * - R2 dc-shift
     - Unequal push and pull charge in long runs of ones shifts the AC-coupled port away from mid-supply through the bias network, and no bench runs long enough to show it.
     - medium
     - Push and pull charge are balanced by sizing, and the divider resistance is kept low.
     - ``pulse_ones`` bench and its ``ones_*`` rows at every corner (see R6).
   * - R3 slow-lobes
     - The core alone gave 37 mV at slow (272 mV at tt), because the rail-to-rail gate triangles stopped just past threshold. The whole circuit gave 147 mV at slow.
     - high
     - Each output gate is coupled to its NAND or NOR through cap_cmim and held near threshold by a diode-connected replica finger of its device, isolated from the gate by a long-channel device. The tap inverters stay, because without them the coupled swing at slow was too small.
     - ``core_amplitude`` on the extracted core at every corner (the core's own configuration), and ``amplitude`` and ``function`` on the whole circuit at every corner with each corner's code.
   * - R4 rsil-leg
     - The rsil leg from vdd anti-tracked, so the untrimmed stage delay moved +42% and -21% at slow and fast and both corners ran at the typical code.
     - high
     - Legs removed. The trim's LSB is about 11% of the stage delay, and each corner has its own code in ``spice/trim.spice``.
     - ``dline`` bench at codes 000, the corner's and 111 at every corner, and the spectrum rows at slow and fast.
   * - R5 line-reference
     - The line reference diode, the vbp mirror and the bias outputs were a few um2 each, for an untrimmed skew of +/-35 ps at 3 sigma.
     - high
     - The bias outputs that feed the two lines are 416 um2 each, and each line's reference diode and vbp mirror are stacks of sixteen 18.4/0.5 um devices.
     - ``skew`` bench, 30 samples, with ``skew_untrimmed`` reported.
   * - R6 net-charge
     - The core's pulse carried 41% net charge at tt, which a run of ones drives through the feed and divider and which moves out by 0.2 to 0.35 V.
     - high
     - Push and pull are sized by unit count for equal charge, and their idle currents are equal by the replica ratios. The ``pulse_ones`` bench feeds the core's mean current in a run of ones as DC, so out and vmid sit at their settled levels.
     - ``net_charge`` row on the core bench, and the ``ones_*`` rows on the ``pulse_ones`` bench, at every corner.
   * - R7 jitter-path
     - Eleven stages of 0.12 to 0.22 ps gave 0.60 ps at tt and 0.77 ps at slow.
     - medium
     - Line stages with several times the first cut's current and capacitance, and an edge conditioner four times larger. The two tap inverters stay (see R3).
     - ``jitter`` bench at every corner, with each stage's part printed.
   * - R8 rail-droop
     - A shared rail for the NAND pull-ups would have supplied every push gate's charge and moved the idle current with the data.
     - high
     - No shared rail. Each gate's charge comes from its NAND or NOR through the coupling capacitor, and the replica only sets the gate's mean level.
     - ``core`` bench: each gate's level and out at the end of a run of 36 ones, at every corner.
   * - R9 release-drive
     - Pull-ups fed from a shared rail would release a gate in nanoseconds at slow.
     - high
     - The NAND and NOR drive each gate rail to rail on both edges.
     - ``core`` bench release times at every corner, and ``ringing`` and ``function`` at slow.
   * - R10 skew-weights
     - Skew taken from the data edge weighs a line-common error by 3.5 and a per-stage error by 2.5, for about 4.2 ps of sigma at the old budget.
     - high
     - Device areas set from the rebuilt budget (R5), and the search keeps only pairs inside the typical corner's stage-delay window. A 55 ohm rsil at line N's input centres the skew at tt. The line-common share is now small, and the line switches and the core's gates set the skew, which stays over the row (out of reach after three designs, see the design failures).
     - ``skew`` bench, 30 samples, and the pair-search tests.
   * - R11 trim-reach
     - The untrimmed slow-to-fast ratio (1.65) exceeded a 3-bit reach of about 1.36.
     - high
     - Strongly inverted 0.5 um starving devices, short wide switches, no cap_cmim on the starved nodes, and an LSB near 11%.
     - ``dline`` bench at codes 000, the corner's and 111 at every corner, the window sweep (``make window``, ``doc/tau_window.rst``) and the crossings (``make crossings``, ``doc/crossings.rst``).
   * - R12 jitter-energy
     - Halving the jitter needs about twice the current and capacitance on every stage, some 3 pJ more.
     - medium
     - Energy recorded against the 8 pJ row, and the 4 pJ stretch row reported.
     - ``jitter`` bench parts and the ``energy`` row.
   * - R13 divider-energy
     - The 6.1 kohm divider draws 0.2 mA, 0.24 pJ a pulse.
     - low
     - Budgeted.
     - ``energy`` row.

Polarity and modulator change
-----------------------------

The later work (a BPSK polarity input and a pulse-position mode with a synthesised modulator) was reviewed by reading and by arithmetic on ideal waveforms and the kit's Liberty figures, and by trials on copies of the drawn design's schematic netlists. A first answer, a second gate set in one core (R14, R15, R19), was built and drawn and missed its rows (see the design failures, two-set polarity core). Its replacement makes the polarity by line: pol picks the line that a rising data edge enters, line N drives the drawn core as before, and line P drives a second instance of the same drawn core whose gates read line P's taps in reverse slot order. R20 to R25 are the cases of that change. The modulator's cases (R16, R18, R21) are covered by its own benches: ``logic`` (mintx_mod driving the real-number model), ``reset`` (Icarus) and ``flow`` (the stock OpenROAD flow). Its run on transistors (mintx_tx) is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 12 30 8 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14 chain-jitter
     - A second polarity adds a second eleven-stage path beside the path to lobe D.
     - medium
     - The jitter bench estimates the path to the last lobe of each polarity (lobe D of core 0 through line N, lobe A of core 1 through line P) and the row takes the worse.
     - ``jitter`` bench at every corner, both polarities printed.
   * - R15 enable-stack
     - An enable as a third series device in each window stack cuts the lobe current at slow to 0.45 to 0.75 of its value.
     - high
     - No enable in any window path. The idle line never moves, so its core's gates rest at their idle levels.
     - ``core_amplitude`` on the extracted core (the core's own configuration), and ``amplitude`` and ``neg_amplitude`` at every corner.
   * - R16 bpsk-entry
     - With the negative pulse on a falling data edge, a first BPSK zero after reset found data already low, and a BPSK one that did not return left data high for the next OOK one.
     - medium
     - Every pulse is an RZ one on a rising data edge, and pol only has to settle before data rises, so BPSK needs no idle bit on entry.
     - ``func_bpsk`` from bench sources at every corner, and the ``logic`` bench, which starts each mode from reset, sends runs of equal and alternating BPSK bits and crosses every mode change, with ones and zeros on both sides of it, and checks that pol moves only while data is low in the second half of a slot.
   * - R17 bpsk-psd
     - A BPSK record carries 6 dB more continuous PSD than OOK at the same pulse, so the fast corner's pulse must come down to about 400 mV.
     - medium
     - The fast pulse held at or under about 400 mV with at least 220 mV at slow.
     - Not yet: the model's BPSK and PPM records are not built (``signoff/pending``).
   * - R18 half-cycle
     - A return made by a falling-edge flip-flop from a rising-edge register has about 0.02 ns of slack at the slow Liberty corner under the 5% derate.
     - medium
     - Each return is a transparent-low latch fed directly from a rising-edge register.
     - ``flow`` bench: setup and hold slack at the slow and fast Liberty corners with the 5% derate (logic_setup_slow and the other slack rows).
   * - R19 window-kind
     - Windows of one kind held push against pull but moved the lobe spacing by 21 to 32 ps over the corners.
     - high
     - Dropped. A NAND window is a rising-output stage and a NOR window a falling-output stage on either line, so both pulses keep the same balance of push against pull.
     - ``pulse`` and ``pulse_neg`` at every corner, and ``make crossings`` on both polarities.
   * - R20 two-set
     - The two-set core's chains of different kinds drifted apart over the corners, its extracted chain outputs came 30 to 40 ps late, a pol change kicked out by 2.1 to 2.9% of the pulse, and the negative pulse came 25 to 30 ps late at slow.
     - high
     - One line a polarity and two instances of the drawn core, core 1 on line P's taps in reverse slot order. pol is held in mintx_edge by a latch that is open while the edge is low. 6 fF of cap_cmim on line P's tap 4 balances core 1's push against pull.
     - ``pulse_neg`` (its rows and ``pol_match``) and ``pol_step`` at every corner, ``func_bpsk``, and the planted fault ``core1_forward`` (core 1 wired in forward order), which must fail ``pol_match``.
   * - R21 pol-sdc
     - pol launched by a transparent-low latch at the falling clock edge and constrained 0.1 ns before the next rising edge leaves negative slack behind one port buffer.
     - high
     - data is the XOR of a toggling register and a latch that follows it, and pol's output delay comes from mintx_edge's latch setup less data's own delay.
     - ``pol_setup`` bench at every corner for the latch setup, and the ``flow`` bench's slack rows, which time pol against data at the same Liberty corner.
   * - R22 lf-window
     - The stage-delay window came from the first cut's low-band margin, and a schematic trial of core 0 left only 0.6 dB at tt.
     - medium
     - Each line's window and code come from a sweep of its own polarity with the extracted core.
     - ``make window`` on both lines (``doc/tau_window.rst``), and the low-band rows of ``pulse`` and ``pulse_neg`` at slow.
   * - R23 skew-budget
     - The core's 1.63 ps skew share was only partly placed, 1.24 ps of it unknown.
     - medium
     - The skew bench takes each polarity's own triangles in slot order and reports the worse polarity. Resizing for skew is later work.
     - ``skew`` bench, 30 samples, both polarities printed (``signoff/pending`` while it misses).
   * - R24 ci-time
     - Skew on two polarities at nine transients a sample would double the bench's CPU time.
     - medium
     - A transient holds a positive and a negative pulse, and each sample runs only the codes whose stage delay lies in the typical window.
     - The skew bench's CPU time in its log, and CI's wall time in the README.
   * - R25 energy
     - The energy budget read 3.5 pJ, against about 3.9 pJ for one line and one core switching.
     - low
     - Budgeted at about 4.2 pJ, with the stretch row close but not expected.
     - ``energy`` row at tt, and the BPSK record of ``energy_bpsk``.
   * - R26 datasheet
     - The datasheet put PPM's unsampled edge at the second slot and claimed the trim held over supply and temperature.
     - medium
     - The unsampled edge starts the first slot. A code serves one corner, and supply, decoupling and start-up are stated.
     - ``logic`` bench for PPM sampling and ``make crossings`` for the codes. Supply inductance and start-up are not characterised.
   * - R27 range-corners
     - At seven corners of the supply and temperature ranges the pulse rows fail: line windows drift with temperature, the core's push against pull with supply and process.
     - high
     - None found in three recorded trials. Listed as out of reach, codes in the trim table.
     - ``make crossings`` (``doc/crossings.rst``), ``signoff/pending``.
