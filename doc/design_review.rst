Design review
=============

The plan was reviewed before any circuit existed, by reading and by arithmetic on ideal waveforms. A second reading of the plan and the specification later added R1 and R2. Each case below gives the failing case found, its severity, the fix now in the design, and the bench or test of this project that covers it. "Not yet" names the part still to be built, which also stands in ``signoff/pending``. Figures in the failing cases are the reviewers' arithmetic on ideal waveforms, not simulations. Figures in the last column are from the sign-off run quoted in the README.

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
     - The model is to take each lobe's delay, half-width and amplitude from the output device's current into the real load.
     - Not yet: the model bench (``mintx:spec:model_agreement``).
   * - DR4 spectrum-box
     - Ranges that passed each spectrum row alone failed them together (74 ps with outer/inner 0.4, or 64 ps with narrow lobes).
     - high
     - The box is set on the lobes at the load: stage delay 67 to 71 ps, lobe half-width 0.6 to 0.8 of it, outer/inner 0.5 to 0.6. The pulse bench prints the lobe half-widths and ratio.
     - ``pulse`` bench, and the pulse-code tests on analytic pulses.
   * - DR5 amplitude
     - 3 mA into 50 ohm beside the feed gave 240 to 258 mV at typical and about 160 mV at slow.
     - high
     - Inner output devices sized for about 3.8 mA and outer for about 2 mA against about 235 fF at the port.
     - ``pulse`` bench ``vpp_mv`` at typical; slow and the crossings not yet.
   * - DR6 extra-pulses
     - A falling-edge lobe late in a one's bit went uncounted by a judge that only looked for the expected pulse.
     - medium
     - Each one is judged in a window around its expected centre, and the rest of its bit must stay quiet.
     - ``func`` bench, the judge's tests, and the planted fault ``nor_b_taps`` that must fail ``function_typical``.
   * - DR7 trim-reach
     - With a fixed bench current the stage delay followed the supply by -14% and +14% at the slow and fast corners, beyond the reach of a 3-bit trim.
     - medium
     - About half of each line's reference current comes from vdd through rsil, so the line current follows the supply.
     - ``benches/dline.sp`` at codes 000, typical and 111; slow and fast codes not yet chosen.
   * - DR8 skew-steps
     - With equal LSBs one code step moves the skew by 4 to 6 ps, so residuals split near +/-3 ps.
     - medium
     - Open: both lines are one cell with one LSB, so the vernier of unequal LSBs is not built. The skew bench reports the residual.
     - ``skew`` bench (30 samples: sigma 1.94 ps, 3 sigma 5.8 ps, over the row); the vernier is not yet built.
   * - DR9 search-time
     - An 8 by 8 code search on 30 samples is 1,920 transients.
     - medium
     - Path N depends only on trim_n and path P only on trim_p, so eight transients with both words stepped together give all 64 pairs, and one more run confirms the best.
     - ``skew`` bench, which logs its CPU time; the pair search has its own tests.
   * - DR10 jitter
     - Bias nodes of gate capacitance only, with noise common to all stages, gave 0.4 to 0.55 ps.
     - medium
     - cap_cmim of at least 2 pF on each line's bias nodes, starved nodes of 30 to 40 fF. Data starts 20 ns into every run.
     - ``jitter`` bench with its parts.
   * - DR11 prbs-record
     - A 1024-bit record is not a whole PRBS-10 period, so its highest 1 MHz bin reads about 5 dB over the mean PSD.
     - low
     - The 1024 bits are kept (conservative) and the 5 dB is budgeted.
     - PSD-code test on a full period of ideal pulses against the analytic PSD.
   * - R1 skew-band
     - The smallest skew of all 64 pairs can sit at a pair with both lines near 61 ps, where the pulse leaves its band while the skew row passes.
     - medium
     - The search keeps only pairs whose line delays, taken from each line's taps b0 and b4, both lie within 67 to 71 ps. Smaller LSBs to suit the shorter reach are not built yet.
     - Pair-search tests (a smaller skew outside the window is not chosen, the lines' own delays bound the search) and the ``skew`` bench.
   * - R2 dc-shift
     - Unequal push and pull charge in long runs of ones shifts the AC-coupled port away from mid-supply through the bias network, and no bench runs long enough to show it.
     - medium
     - Push and pull charge are balanced by sizing, and the divider resistance is kept low.
     - Not yet: a corner run with the port preset to its settled all-ones level (``dc_shift`` in the pending list).
