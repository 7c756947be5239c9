Design failures
===============

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic at tt unless stated otherwise, from design runs of the block benches (``benches/core.sp``, ``benches/dline.sp``) and of the whole circuit while the failure stood. They are not repeated by CI, which runs the circuit as it is now.

Triangle generator too weak to reach the output devices
   A NAND or NOR built only from devices of the tap-load size (NMOS 1 um, PMOS 2 um) drove the output-device gates far too slowly. The triangle tips reached only 0.53 to 0.79 V and the pulse was 26 mV. Each tap now passes through an inverter of exactly the tap-load size and a second inverter of twice that size, and the window gate is formed last, directly on the output-device gate, so the logic is still NAND and NOR of the taps.

Skewed inverter chain lost the pulse at the slow corner
   An earlier generator (a NAND followed by four skewed inverters) reached 321 mV at tt but gave no pulse at ss, 1.08 V, -40 C. It was dropped for the structure above.

Pulse far too small at the slow corner
   With rail-to-rail gates directly on the output devices the slow corner gave 31 mV against the 200 mV row, because the gate triangles reached only 0.47 V (NAND) and 0.72 V (NOR) and the output devices barely turned on. Three times the gate drive gave 38 mV, and longer tap chains 78 mV at 2.8 pJ in the generator. Each output gate is now coupled to its NAND or NOR through cap_cmim and held near threshold by a replica finger, so the triangle adds overdrive only. The core bench then gave 433, 289 and 503 mV at tt, slow and fast.

Supply leg widens the delay spread instead of narrowing it
   About half of each line's reference comes from vdd through rsil, on the assumption that the stage delay follows vdd over the starving current. It does not: the delay follows the switching threshold over the current, and it falls with rising vdd even at a fixed current (76.0, 66.7 and 61.2 ps at 1.08, 1.2 and 1.32 V). With the leg the untrimmed delay moved +44% at slow and -22% at fast against a trim reach of about 10%. The legs were removed, and the trim's LSB was raised to about 11% of the stage delay so that each corner has its own code.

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

Replica diode on the coupled gate pinned the average current
   With the diode-connected replica directly on the output gate, the coupling capacitor carries no DC, so over a run of ones the replica's mean current stays at its mirror current and the output device's mean current at its finger count times that. A lobe of several femtocoulombs a bit exceeds it, and the gate drifts off. At tt the pulse fell from 210 mV (isolated) to 102 mV after 36 ones, with ga moving from 0.756 V to 1.10 V. A long-channel device now isolates each replica from its gate, with a cap_cmim holding the replica node, so the replica sets the gate's mean voltage instead. The gates then move by 15 to 30 mV over a run of ones and the pulse holds (430 mV at the end of 36 ones at tt). An rsil resistor would have served, but tens of kilohms of rsil are millimetres long.

Taps straight onto the window gates gave too little swing at slow
   With the NAND and NOR inputs on the taps, the tap edges slowed to about 100 ps under the gate load and the NAND output swung about 0.5 V at slow, for 99 to 152 mV over every sizing tried. The two inverters between each tap and its gate stay, which gave 266 to 293 mV at slow.

Closing input at the output of the stack
   Putting the input that ends the window at the output side of the NAND or NOR stack precharged the stack's inner node and gave 61 to 79 mV at slow. The input that opens the window is at the output, and a small hold device on it keeps its Miller kick off the ramp, which raised slow from 191 mV to 266 mV.

Wider second inverter on the NAND paths
   A 4/8 um second inverter on the NAND paths moved the skew at equal codes to -11.5 ps at tt and -17.9 ps at slow and cut slow to 263 mV. The NAND paths keep 3/6 um (scaled with the gate for lobe A), and a 3/6 um second inverter on the NOR paths brought the skew at tt from -4.5 ps to -0.9 ps.

Long reference diodes did not track short starving devices
   A long line reference diode (62.4/15 um) mirrored into 0.5 um starving devices gave a mirror ratio of 0.66 at slow and 1.20 at fast, and a slow-to-fast delay ratio of 2.5. The reference diode and its mirror are now stacks of sixteen devices of the starving devices' own length (0.5 um), which match a single short diode within 1%. Weakly inverted starving devices (168/0.5 um) gave a ratio of 1.92 and 1 um starving devices 1.56, so the starving devices stay strongly inverted at 0.5 um.

Bias block out of headroom at slow
   The NMOS cascode that feeds the PMOS reference had only 0.2 V at slow, so the line current fell to 43.8 uA against 48.4 uA at tt. Doubling the PMOS reference and widening the cascodes brought it to 48.3 uA. The iq_n sink first gave 3.16 uA, because its reference was drawn in fingers of another width, and gives 3.97 uA with fingers of equal width.

Long tap buffers added jitter
   Tap buffers of 3.2/0.65 um and 5/0.42 um, sized for matching, made tap4's jitter part 0.342 ps and the total 0.631 ps. Shorter, wider tap buffers brought them to 0.133 ps and 0.505 ps.

Tap buffer trip point alternated the windows
   With a 6/0.35 um tap pull-down, the tap buffers switched well below mid-supply on the slow starved ramps, so a tap's rising output came 19 ps later than its falling one. The windows of line N came to 52 ps and those of line P to 89 ps, and the whole circuit's spectrum was 0.7 dB down at 3.1 GHz. A 3.5/0.35 um pull-down brought the windows to 64.8 and 64.6 ps at tt, 64.3 and 63.2 ps at fast and 75.2 and 68.7 ps at slow.

Jitter bench took lobe B for lobe D
   The jitter bench placed the output stage's operating point at the deepest negative lobe on the load, which is lobe B, not lobe D. With coupled gates this put the coupling network's part at an instant where gd sits idle and flat, and the part came to 0.88 ps at tt. Lobe D is now the load's low point nearest the peak of gd, and the part is 0.014 ps.

Edge conditioner dominated the jitter at slow
   The two edge inverters (2/1 um and 6/3 um) drive both lines' first switches, and at slow they gave 0.234 ps and 0.249 ps of the 0.543 ps total. Four times larger inverters brought them to 0.110 ps and 0.062 ps, and the total to 0.452 ps.

Corner codes at the ends of the trim
   With 96 um line outputs in the bias block, the slow corner met the low-band row only at code 111, with no code to spare, and the fast corner's only passing code (001, 73.5 ps) failed ``function``: lobe A rose to 79 mV before the judge's window, against 74 mV allowed. Outputs of 110 um (57 uA a line) moved slow to code 110 and brought fast to 71.6 ps at 001, where every bit is right.

Extraction unbalanced push against pull at slow
   The extracted core carries 9 to 16 fF of wiring on the NAND and NOR outputs against 2 fF estimated, and the NOR's series PMOS stack loses most at slow. The net charge of a pulse went from 9.6% (schematic) to 26.8% (extracted) at slow, and was 12.7% at tt. Raising the pull replicas' current to 6 and 8 uA left it at 24.9%, because the idle level barely moves the lobes. Wider NOR stacks (16 and 10.5 um) made the corners track (-8.9%, -10.1% and -14.4% at tt, slow and fast), and cutting the pull devices from 20 and 13 units to 17 and 11 centred them at 0.8%, -3.1% and -4.1% (core bench, extracted).

Line mismatch larger than its budget
   The first cut gave a skew sigma of 1.94 ps over 30 samples. The second design, whose 30 samples in the sign-off run of commit 41d7652 gave a mean of 3.16 ps and a sigma of 2.59 ps, kept code 010 or 011 on both lines in every sample, because one code moves the skew by far more than the mismatch. A third round measured the sources apart. Each block, or group of devices, was given its mismatch alone (the kit's ``mm_ok`` off everywhere else) over eight seeds at code 010, tt, with the extracted core (scratch ngspice runs of the skew bench's deck on commit 5807547's netlists, schematic except the core). The skew sigma came to 1.90 ps from the line switches, 1.63 ps from the core (its first tap inverters 0.78 ps, second inverters 0.53 ps and NAND and NOR stacks 0.49 ps on the schematic), 0.45 ps from the tap buffers, 0.37 ps from the starving devices, 0.20 ps from the reference stacks and 0.14 ps from the bias block. With the kit's length and width spreads set to zero the switch share stayed at 2.09 ps, so threshold and mobility set it. A stage's delay follows its switch's threshold on a starved input ramp, and a larger switch loads that ramp as much as it lowers the threshold spread, so only more current for each unit of area helps. Switches of twice the width with 1.45 times the current (stage delay back at 69 ps) gave 2.29 ps, and first tap inverters of twice the width gave 1.09 ps against 1.15 ps. Halving the switch share needs four times the switch area and four times the lines' current. The round did fix the mean. Line N now starts through a 55 ohm rsil deskew resistor, which takes the skew at nominal from 3.74 ps to near zero, and 30 samples then gave a mean of -0.55 ps and a sigma of 2.43 ps (-7.8 to 6.7 ps, ``signoff sim`` of the skew bench on the commit that adds the resistor). The row stays open as out of reach with this figure.

Push against pull drifts with temperature at the crossings
   In ``make crossings`` on commit 4062542, at ss, 1.08 V and 85 C the pulling lobes fall behind (B -84 mV and D -32 mV against C +122 mV, whole circuit at code 110), so the pulse is push-heavy and the band below 3.1 GHz is only 6.0 dB down. At ff, 1.32 V and -40 C the pulling lobes are the wide ones (68 and 62 ps against 50 and 43 ps), and the band is 10.2 dB down. The cause is in the windows. A and C take the windows that start on an even tap and B and D those that start on an odd tap, and a line's two kinds of window differ by 3.3 ps at tt, 6.4 ps at the hot crossing and -0.9 ps at the cold one (dline bench). Three trials were run with ``signoff sim``. A shorter stage delay at the cold crossing (code 010, 57.7 ps, commit 7fdedfa) gave 9.7 dB with the upper edge at 11.5 GHz. The other two each changed one netlist in a copy of commit 345277a. PMOS starving devices 5% wider moved the difference at tt by only 0.2 ps, so the starving currents do not carry it. A tap pull-down of 5 um instead of 3.5 um took it to 0.9 ps at tt, 4.1 ps hot and -2.7 ps cold, so the tap buffers set it, but the drift of about 7 ps over temperature stayed, and at tt the pulse turned pull-heavy (B -215 mV and C +162 mV, 3.7 dB below 3.1 GHz). The lobes are so steep in their windows that 2.4 ps of window moves push against pull by a quarter, and the output devices were balanced with the 3.3 ps in place. Holding both crossings needs windows of one kind for every lobe or lobes far less steep in their windows, which is a new core and line, so both crossings stay open as out of reach with the figures of commit 4062542. The trial changes were not kept.

Model lobes with a cusp at the tip
   The model's first lobe was a power of a triangle, the current of a device driven past threshold by an ideal triangle. Fitted to the core's current into out at tt, its sharp tips left 5.5% rms error against the rounded current. A first fit with free widths up to 300 ps and delays free by 50 ps also let lobe D slide onto lobe C's time. A power of a half cosine, rounded at its tip, fits to 2.4% on that record (design run on the tt model bench record of commit 7fdedfa, 2.7% in the CI run), and the fit now starts from each lobe's own half-height times with widths up to 150 ps and delays free by 25 ps. The model's peak frequency is then within 0.2% of the transistors' at tt.

Second fault too weak at m=2
   The planted bias fault first gave the mirror's reference m=2, which halves the lines' current. The model's PSD at fast rose only to -41.85 dBm/MHz, under the -41.3 limit, so the fault would not have been caught (design run on a scratch copy of the bias netlist, commit 7fdedfa). The planted fault uses m=3, which gave -39.6 dBm/MHz there.

Jitter parts counted twice
   ngspice lists each device's total output noise beside each of its noise sources in a ``.noise`` rawfile, and the jitter bench added every column of a device. The device columns of one stage's rawfile add up to exactly twice ``onoise_spectrum``, so every part, and the jitter figures quoted before, read 1.41 times high (0.401, 0.441 and 0.456 ps at tt, slow and fast in the CI run at commit 0aab57a). The bench now counts each device's total once and fails where the devices do not add up to ``onoise_spectrum`` within 1%.

Two-set polarity core
---------------------

The entries below were met on the two-set triangle generator for the polarity input, which commits 08cd680 to 71fc52d hold with its drawing and benches. It never became the product. The polarity now comes from the line that a rising data edge enters, with two instances of the drawn OOK core (below).

Series pull-ups in the opener of the polarity sets
   The first two-set triangle generator shared each tap's first inverter between the sets and gated each set in a NOR2 or NAND2 second stage. The NAND openers then rose through two PMOS in series, and at slow lobe C's window closed almost as it opened (core bench, schematic: 177 mV at slow, 323 mV at tt). Each tap now drives two identical first-stage NAND2s, one for each set, and the NAND openers are gated there, so every critical edge runs through a single PMOS or an NMOS pair.

Enable devices on the gate node
   Putting each set's hold and release behind its own enable PMOS (or NMOS) left the disabled set's release on, because its inputs sit at the closed level, and that hung the enable device's drain on the gate node. Every release slowed to about half its speed and lobe D fell to -75 mV at tt. The closer of each set now drives two second stages, one for the stack, held at the closed level, and one for the release gate, held off, so a disabled set's release is off and no enable device is needed. The holds of the two sets are in series.

Release gate too slow to turn off
   With a 0.5 um pull-up in the release-gate NAND2 of lobe C, the release gate took 0.5 ns to rise after the return edge, so the release still conducted at the next window and lobe C fell to 123 mV at slow. The pull-up is 3 um again.

Drawn polarity core slower than its schematic
   The first drawing of the two-set core (74.5 by 134 um, DRC clean, LVS matched) put 13 to 25 fF of wire on the chain outputs, against a few femtofarads of gate. In its extracted netlist the NOR openers came 30 to 40 ps late and the NAND closers 40 ps late, lobe D fell to -17 mV at tt, and the core bench gave 306, 164 and 405 mV at tt, slow and fast with the net charge at +88% at tt (``signoff run signoff/mintx_core.toml``). The second stages must be sized against the extracted wire, or the rows laid so that the chain outputs are short, before the core can replace the drawn OOK core.

pol buffer too weak for a pol change with a trigger edge
   A 2/1 um inverter pair drove the 90 um of static gate on each of polb and pold, so pol took about 500 ps to reach the chains. A pol change at the same bit start as a trigger edge then lost the pulse (func_bpsk at tt: 10 bit errors; pol needed 0.3 to 0.5 ns of setup before the data edge). Inverters of 24/12 um, polb straight from pol, brought func_bpsk at tt to 0 errors (schematic).

Unequal tap wires in the drawn two-set core
   The first drawings ran taps that feed both bands across the cell and the end taps only to one band, so the taps carried 4.5 to 23 fF of wire. The windows moved by up to 40 ps; the same loads added to the schematic took the core bench's net charge from -3% to +44% at tt and +89% at slow, while equal loads of 22 fF on every tap kept all four lobes. A redrawing put each end tap's dummy first stage in the other band and gave every tap the same route (8.6 to 9.2 fF), but it moved the first stages away from their second stages, whose outputs then carried 6 to 16 fF, unequally, and the pulse stayed unbalanced (187 mV at slow extracted).

NAND and NOR chains drift apart at slow
   In the whole circuit at slow (schematic) the band below 3.1 GHz was only 7 to 9 dB down for both polarities over every resizing tried (NOR stacks, closers, openers), with lobe spacings of 89, 80 and 40 ps. Each window is the difference of an opener chain and a closer chain whose stages differ in kind and fanout (a gated NAND2 and an inverter against an ungated NAND2 and a NOR2 beside a release-gate NAND2), so their delays do not track over process, supply and temperature. A trial of dual chains (the NAND sets gated in a first NAND2 and the NOR sets in a first NOR2, each followed by an inverter) made both polarities alike but moved the core bench's net charge from +82% at slow to +7% at fast, or from -38% to -14% with wider first stages, because the NOR2's series PMOS and the NAND2's series NMOS drift apart over the corners. The single-NAND2 chains of the design above held the core bench within 7 points over tt, slow and fast (-2.8%, +2.1% and -6.7% at pol 0), so the next design keeps one kind of first stage on both lines and matches the opener and closer chains stage by stage in fanout, and the layout gives every tap and every first-stage output equal wire.

pol change kicks the output
   With data idle, a pol change moved the output by 2.1 to 2.9% of the pulse's peak-to-peak at tt, slow and fast (schematic, pol_step bench, against 2%). The gate nodes dipped by about 0.1 V when one set's chains moved to the closed level and the other's left it, and the output gates' replicas took about a nanosecond to restore them.

Negative pulse late at slow
   The negative pulse starts on line P and the positive on line N behind the deskew rsil, so they differ by one rising against one falling stage and by the edge conditioner's rising against falling delay. At slow the negative pulse came 25 to 30 ps after the positive one (schematic), and negative bits correlated with the positive reference by only -0.58 to -0.64 in func_bpsk. The two polarities must be aligned within a few picoseconds at every corner.

One line a polarity
-------------------

The entries below were met on the design in which pol picks line N or line P and line P drives a second instance of the drawn core in reverse slot order. Figures are whole-circuit runs of the ``pulse`` and ``pulse_neg`` benches with the drawn core extracted in both instances (``signoff sim``), at each corner's code.

End-tap loads from the schematic trial left the negative pulse short at slow
   The first cut carried 8 fF on line P's tap 4 and 2 fF on its tap 0, the loads that balanced core 1 in a trial with the schematic core. With the extracted core the negative pulse's band below 3.1 GHz was then only 12.2 dB down at slow. The load on tap 0 delays the opener of lobe D, the first pull lobe, and narrows it, and 4 fF there (with 8 fF on tap 4) gave 11.4 dB. With tap 0 left as line N's and 4, 6 and 7 fF on tap 4, slow gave 11.3, 13.2 and 13.1 dB. 6 fF on tap 4 alone gave 15.2, 13.2 and 14.5 dB at tt, slow and fast with pol_match at 0.981, 0.984 and 0.977, and 2 fF came back on tap 0 for the entry below.

pol latch too slow at slow
   The first edge conditioner drove pol_h, which carries about 50 um of gate (the pass gate's PMOS, the hold-down and the NAND), from a 1/0.5 um latch inverter and a 6/3 um buffer. pol took about 265 ps to reach pol_h at slow, so a pol change 0.15 ns before the data edge was still under way when e rose, and those pulses of func_bpsk came 23 to 42 ps late (3 bit errors at slow, 1 at fast). The latch's pass gate is now 2/4 um and its inverter 6/3 um, whose output pol_b also drives the pass gate's NMOS, and a 12/6 um buffer drives pol_h. At slow pol_b then follows pol by 95 ps and pol_h by 155 ps (197 ps to 90%), and with pol raised 0.15 ns before data the negative pulse keeps pol_match at 0.985 (``pulse_neg`` at slow with its pol edge moved, a design run).

Negative pulse's leading lobe ahead of its window at fast
   func's judge opens a bit's pulse window 0.15 ns before the expected centre, the data edge plus the positive reference's latency, and allows 15% of the reference's peak-to-peak outside it. The negative pulse leads with lobe D, the larger outer lobe, so its energy centre lies 13 ps ahead of the positive pulse's at every corner although the two waveforms match (pol_match 0.98). At fast three negative bits that followed a negative bit read 15.1 to 15.4% at 0.266 ns into the bit (func_bpsk, 3 bit errors), because core 1's gd had not quite returned to idle 1 ns after the previous pulse. 2 fF of cap_cmim on line P's tap 0 delays D's opener and narrows it, which brought func_bpsk at fast to 0 errors with 14.2% and cost the negative pulse's low band at slow 0.5 dB (12.7 dB). A NAND of 12 um devices for e_p, which delays the whole negative pulse instead, also gave 0 errors (14.3%) but took the worst correlation from 0.977 to 0.936.

Skew of each polarity on its own line
   With one line a polarity the line switches fall out of the skew, as planned, and 30 samples at tt gave a sigma of 1.74 ps for the positive pulse and 1.78 ps for the negative (``make signoff`` on commit 8e017df). The positive pulse keeps a mean of 3.93 ps, the difference of the NOR and NAND paths from tap to tip, which the 55 ohm deskew resistor took out between two lines and which only the core can take out now. The negative pulse has a mean of -1.83 ps. The row takes the worse polarity of each sample, so its samples fall in two groups, and their 3σ spans -8.9 to 14.0 ps against 5 ps. The mismatch was then given to one group of devices at a time, at code 010 with the extracted core, over 8 to 16 seeds (scratch decks of the skew bench's transient). For the positive and negative pulse the skew sigma came to 1.00 and 1.46 ps from the core's first tap inverters, 0.49 and 0.81 ps from its second tap inverters, 0.31 and 0.27 ps from its NAND and NOR stacks, 0.39 and 0.37 ps from the lines' tap buffers, 0.45 and 0.33 ps from the line switches, 0.24 and 0.23 ps from mintx_edge and mintx_bias, and under 0.15 ps from the output devices, the starving devices and everything else. The core's share is therefore placed, and most of it is the first tap inverters (1/0.13 um and 2/0.13 um), which the plan's skew budget already resizes to four times their area. That resizing, and a core redrawn with it and with the NOR and NAND paths matched, is the next skew design.

Planted fault left the negative pulse with no figures
   With core 1 wired in forward order (the planted fault ``core1_forward``), core 1 fires on line P's return edge, 0.85 to 1.1 ns after the data edge. The pulse post sought lobes only in the 1 ns after the edge, found two, and exited with an error, so ``pol_match`` had no value and the sign-off's fault check, which needs a row to go from pass to fail, did not count the fault as caught (``make signoff`` on commit 8e017df). Lobes are now sought to the end of the spectrum window, 1.5 ns after the edge. On the faulty waveform the post then gives pol_match 0.008 and lobe signs of the wrong order.

Crossings in both polarities
   ``make crossings`` on commit 8e017df ran each line's own pulse at five crossings. Three hold every row in both polarities. At slow and hot the positive pulse gives 194 mV with the band below 3.1 GHz 4.8 dB down (206 mV and 6.0 dB on the two-line design) and the negative one 179 mV with 1.5 dB and pol_match 0.61, and at fast and cold the band is 9.6 and 10.8 dB down. Both come from the drift of a line's even against its odd windows (push against pull, above), which the negative pulse follows as well, and both crossings stay listed as out of reach.

Push against pull over the ranges
   ``make crossings`` on commit cb4ca87 ran every corner of the supply and temperature ranges. Seven corners miss the pulse rows: tt at 1.08 V and -40 C (band below 3.1 GHz 8.1 dB down at best), tt at 1.32 V and -40 C (10.6 dB), the negative pulse at tt, 1.08 V and 85 C (10.6 dB), ss at 1.08 V and 85 C (194 mV, 4.8 dB), ss at 1.32 V and 85 C (10.9 and 8.9 dB), ff at 1.32 V and -40 C (8.7 dB) and ff at 1.08 V and -40 C (7.7 dB). Two causes add. At tt, 1.08 V and code 010 the NAND windows at the NAND and NOR inputs run 9.2 ps shorter than the NOR windows at -40 C and 13.2 ps longer at 85 C, of which 3.3 ps comes from the stages, 11.4 ps from the tap buffers, whose trip point sits on the slow ramps, and 7.7 ps from the core's tap chains on the slow falling tap edges (the pulse_neg deck with the core extracted and the line and core nodes saved, run outside CI on commits 4099141 and c120fbe with the same figures). The core itself, on its own bench with equal windows, is pull-heavy by 13 to 19% of the charge at 1.08 V with typical and fast devices, by 2 to 7% with slow devices, and within 6% at 1.32 V (core bench of the crossings run). Three designs were tried on copies of the netlists, each judged by short whole-circuit runs of the pulse_neg deck at every corner at the code nearest 69 ps. The trial netlists and the scripts of these runs were not kept, so whether their core was the extracted one or the schematic is not recorded. Three-inverter tap buffers (a 2.6/1.6 um detector at minimum length, then 4/2 and 12/6 um drivers, starving devices scaled to 0.77) removed the drift with temperature, but the detector's trip point against the stages' switching levels moves with supply and process: the positive pulse's net charge ranged from -22 to +19%, and only two of fifteen corners held every row. A non-inverting line of ten starved half-stages, each window one rising and one falling half-stage, with a pass-gate and an inverter branch held together by a weak cross-coupled pair at each tap, kept the windows within -3.3 to +6.2 ps at every corner, but each window carries two stages' fixed delay, and slow reached only 87 ps at code 111 (81 ps with 36/24 um switches and 3.2 times the starving current). The same line starved on the NMOS side only, so a window holds one starved fall and one unstarved rise, reached 74 ps at slow with 96/48 um switches and 3.5 times the starving current, but at 1.08 V the positive pulse stayed 18 to 23% pull-heavy with typical and fast devices (band below 3.1 GHz 9.7 to 12.0 dB) and 2% with slow ones, which is the core's own drift. NAND stacks of 1.5 times the width in the extracted core moved every corner of the core bench by 13 to 48 points and widened the spread from 23 to 35 points. A window balance that holds over the ranges therefore needs both a new line and a core whose push against pull does not depend on process at low supply, and the seven corners stay listed as out of reach.

Modulator
---------

The entries below were met on the modulator mintx_mod in design runs of the ``flow`` bench (the stock OpenROAD flow and OpenSTA at each Liberty corner alone).

pol timed against the fast corner's data at slow
   The first constraint gave pol an output delay of the edge latch's setup less data's earliest rise over both corners, 0.34 ns at fast. At slow pol, launched by the falling clock edge, passed two clock buffers (0.25 ns), the latch (0.37 ns) and a port buffer (0.13 ns) and reached its pin at 1.255 ns, 0.065 ns after the 1.19 ns required. On one die both signals sit at the same corner, and at slow data's next rise came 0.83 ns after its clock edge, so pol led it by 0.43 ns. pol is now judged against data's earliest rise at the same corner (0.74 ns at slow, 0.31 ns at fast, each rounded down from the routed block), and the bench fails when the routed data rises earlier than the figure the constraint assumes.

Port buffers took data past its slot at slow
   Each of data's edges must reach its pin within one slot of the clock edge that launched it. Behind the flow's port buffer the rise took 1.019 ns at slow (clock tree 0.31 ns, register 0.35 ns, XOR 0.19 ns, buffer 0.17 ns), 0.019 ns over. data and pol drive mintx_edge beside the block, so the outputs now go without port buffers, and the rise takes 0.89 ns.
