Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic at tt unless stated otherwise, from design runs of the block benches (``benches/core.sp``, ``benches/dline.sp``) and of the whole circuit while the failure stood. They are not repeated by CI, which runs the circuit as it is now.

Triangle generator too weak to reach the output devices
   A NAND or NOR built only from devices of the tap-load size (NMOS 1 um, PMOS 2 um) drove the output-device gates far too slowly. The triangle tips reached only 0.53 to 0.79 V and the pulse was 26 mV. Each tap now passes through an inverter of exactly the tap-load size and a second inverter of twice that size, and the window gate is formed last, directly on the output-device gate, so the logic is still NAND and NOR of the taps.

Skewed inverter chain lost the pulse at the slow corner
   An earlier generator (a NAND followed by four skewed inverters) reached 321 mV at tt but gave no pulse at ss, 1.08 V, -40 C. It was dropped for the structure above.

Pulse far too small at the slow corner
   With the present generator the slow corner gives 31 mV against the 200 mV row, because the gate triangles reach only 0.47 V (NAND) and 0.72 V (NOR) and the output devices barely turn on. Three times the gate drive gave 38 mV; longer tap chains gave 78 mV at 2.8 pJ in the generator and lobes of 0.94 of the stage delay at tt. This is open, and ``function`` and the spectrum and amplitude rows at slow stay pending.

Supply leg widens the delay spread instead of narrowing it
   About half of each line's reference comes from vdd through rsil, on the assumption that the stage delay follows vdd over the starving current. It does not: the delay follows the switching threshold over the current, and it falls with rising vdd even at a fixed current (76.0, 66.7 and 61.2 ps at 1.08, 1.2 and 1.32 V). With the leg the untrimmed delay moved +44% at slow and -22% at fast against a trim reach of about 10%. This is open, and the slow and fast codes still stand at the typical one.

Starving switches limited the current
   With switches of 2 um (NMOS) and 4 um (PMOS) the stage delay was 125 ps, set by the switches rather than the starving devices. They are now 4 um and 8 um.

Unequal tap delays from a plain dummy
   A gate-capacitance dummy after s4 left a spread of about 1 ps between the tap delays, and no dummy 4.6 ps. The dummy is now a copy of a starved stage with a loaded output, and the spread is 0.12 ps.

Alternating windows unbalanced the lobes
   In the whole circuit the NAND windows came to 76 ps and the NOR windows to 61 ps, because a stage whose output rises is slower than one whose output falls and the tap buffer's falling output was 5 ps slower than its rising one. The NAND lobes were then 1.4 times the NOR lobes, the pulse carried a net area, and the band below 3.1 GHz was only 6.6 dB under the peak. The tap NMOS was set to 1.05 um so that the tap asymmetry cancels the stage asymmetry, and the four windows now lie within 1 ps of each other.

Lobe amplitude follows the window steeply
   A 6 ps change of window moved a lobe by 40%, because an output device conducts only near the tip of its triangle. The NAND pull-downs were set (2.6 um and 5.2 um) so that the pushing and pulling lobes match with equal windows, and the second inverters of the NAND paths were made 1.3 times the NOR paths' to bring the skew at equal codes from 4.4 ps to under 2 ps.

Transients too slow for CI
   A time step of 1 ps limits ngspice's largest step to 1 ps, so 20 ns of idle bias settling cost as much as the pulse, and one pattern took 4.5 minutes. With 10 ps steps and the default truncation-error factor the amplitude read 2% low. Benches now use 10 ps steps with ``trtol=1``, which agrees with 2 ps steps within 0.3%.

Triangle tips timed by where the simulator put its points
   The skew bench first took each tip as the highest sample with a three-point parabola. The same circuit run twice moved a tip by 0.25 ps. The tip is now the vertex of a parabola fitted to every sample in the top tenth of the triangle, which repeats within 0.1 ps.

Confirming run did not repeat the searched times
   The skew bench confirms its best pair in a second ngspice run with the same seed. Its tips moved by up to 1 ps from the diagonal runs it was searched from, which first read as a mismatch draw not repeated. The cause is real coupling: the two lines share e, the bias block and the port, so path N moves slightly with trim_p. The confirming run now repeats one diagonal run first, which matches to the femtosecond, and prints the coupling as ``path_coupling_ps``. The printed skew is the confirmed pair's own.

Typical code at the slow end of the trim
   With the typical code at 010, two of 30 mismatch samples had a line faster than 67 ps even at code 000, and the skew bench found no pair. The line's bias diode was widened from 0.82 um to 0.95 um, which brings the typical delay (68.7 ps) to code 100, in the middle of the word.

Jitter operating point did not converge
   With a stage's input held at its switching point, the stages after it were also near their thresholds, and the operating point of the whole chain failed to converge. The output of the next stage (and of the tap buffer on the same node) is now held at the level it has before the edge reaches it.
