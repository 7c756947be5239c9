# MINTX

MINTX is an impulse-radio UWB pulse generator on IHP SG13G2 (sg13_lv MOS at 1.2 V, rsil resistors, cap_cmim capacitors). Every rising data edge of a 1 Gb/s return-to-zero stream becomes one pulse close to a fifth-derivative Gaussian, driven straight into a 50 ohm antenna port with no filter, and a polarity input (pol) selects a positive or a negative pulse for BPSK. The pulse is the sum of four lobes from four output devices, each switched by a triangle that a NAND or NOR gate forms from two taps of a delay line. The usual all-digital generator times its triangles with fixed inverter chains, whose drift over corners glitches the pulse and lifts its sidelobes over the mask (Akdağ, "Design of Blocks for an Ultra Wideband Transceiver", §7.2 and §7.3). Here current-starved delay lines, biased from a bench current, time the triangles instead, and each line has a 3-bit trim word. Each output device's gate is coupled to its NAND or NOR through cap_cmim and held near threshold by a diode-connected replica finger of that device, so a triangle only has to add overdrive, and the pulse keeps its amplitude at the slow corner.

The polarity is made by line. pol picks which of two identical lines a rising data edge enters. Line N drives the drawn core (core 0) and gives the positive pulse. Line P, fed the complement edge, drives a second instance of the same drawn core (core 1) whose gates read line P's taps in reverse slot order, and gives the negative pulse, the positive one reversed in time. The idle line never moves, so no window path carries an enable, and a pol change moves neither line.

```
data ──▶ mintx_edge ──e_n (pol low)──▶ mintx_dline (N) ──bn0..bn4──▶ mintx_core 0 ──┐
pol  ──▶ (pol latch) └─e_p (pol high)─▶ mintx_dline (P) ──bp0..bp4──▶ mintx_core 1 ──┤ out
(50 ohm bench sources)                  ▲ trim_n2..0, trim_p2..0                      ├── 150 fF pad
ibias ──▶ mintx_bias ──iref_n, iref_p to the lines                                    ├── mintx_outbias (vdd/2)
                     └─iq_p0, iq_n0 to core 0, iq_p1, iq_n1 to core 1                 └── AC coupling ── 50 ohm
```

| slot | taps | pol low: line N, core 0 | pol high: line P, core 1 | lobe |
|---|---|---|---|---|
| 1 | 0 and 1 | NAND A, MPa, push | NOR D, MNd, pull | outer |
| 2 | 1 and 2 | NOR B, MNb, pull | NAND C, MPc, push | inner |
| 3 | 2 and 3 | NAND C, MPc, push | NOR B, MNb, pull | inner |
| 4 | 3 and 4 | NOR D, MNd, pull | NAND A, MPa, push | outer |

mintx_edge holds pol in a latch that is open while the edge is low. A pol change while data is low moves neither line input, and one while data is high takes effect after data falls. Line N takes the edge through a pass gate and line P through a NAND with pol, which track each other over the corners, and each line's stage 0 carries 80 fF of cap_cmim on its NMOS-side drain node, so a rising and a falling input start a line alike. 2 fF on line P's tap 0 and 6 fF on its tap 4 balance core 1's push against pull.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| data | in | RZ data at 1 Gb/s, full swing, high in the first half of every pulsed bit |
| pol | in | polarity, sampled at each rising data edge: low for a positive pulse, high for a negative one |
| ibias | in | bias current, 20 uA into the pin |
| trim_n2..trim_n0 | in | trim word of line N (the positive pulse); a larger code gives a shorter stage delay |
| trim_p2..trim_p0 | in | trim word of line P (the negative pulse) |
| out | out | antenna port, AC-coupled to 50 ohm, idle at vdd/2 |

The trim codes of each corner are in `spice/trim.spice`, and every bench takes them from there through the corner parameter `corner_id`. Each line's code lies nearest the centre of its own stage-delay window at that corner, which `make window` finds by sweeping both lines over every code and holding line N's pulse to the pulse rows and line P's to the negative pulse's rows and `pol_match` (`doc/tau_window.rst`).

| corner | code (both lines) | line N: delay, window (ps) | line P: delay, window (ps) |
|---|---|---|---|
| tt (1.2 V, 27 C) | 010 | 68.9, 61.6 to 76.4 | 69.1, 61.4 to 76.9 |
| slow (ss, 1.08 V, -40 C, wcs) | 110 | 69.1, 66.4 (the last code) to 75.3 | 68.9, 66.2 (the last code) to 71.1 |
| fast (ff, 1.32 V, 85 C, bcs) | 001 | 71.9, 62.6 to 78.3 | 72.3, 62.9 to 79.3 |

These are schematic runs of the dline bench and whole-circuit runs of the pulse and pulse_neg benches with the extracted core (`make window`, commit d2730a5). One code step moves the stage delay by 10 to 12%, more than half of most windows, so the window less one LSB is empty there. The top of line P's slow window is set by the negative pulse's low band.

## Results

Figures are from `make signoff` on commit 9e5e306, on 2026-12-21 (the sign-off run). mintx_core is drawn (`layout/mintx_core.tcl`), and every bench of `signoff/mintx.toml` simulates its extracted netlist (Magic, capacitance only) in both instances, with the other leaves as schematics with estimated wire loads. The source column says so as "whole circuit, core extracted". The model rows come from the real-number model, whose lobe and load figures the model bench takes from the same extracted core at each corner. Worst figures are over tt, slow (ss, 1.08 V, -40 C, wcs) and fast (ff, 1.32 V, 85 C, bcs), each at its own code. The datasheet (`doc/datasheet.rst`) has every figure of the run with its minimum and maximum.

| row | figure | limit | tt | worst corner | status | source |
|---|---|---|---|---|---|---|
| function_typical | bit errors, 16-bit RZ-OOK pattern | 0 | 0 | | met | whole circuit, core extracted |
| function | bit errors, every corner | 0 | 0 | 0 | met | whole circuit, core extracted |
| function_bpsk | bit errors, 16 BPSK bits from bench sources | 0 | 0 | 0 | met | whole circuit, core extracted |
| spectrum_bandwidth | -10 dB band (MHz) | at least 500 | 5858 | 5638 at fast | met | whole circuit, core extracted |
| spectrum_low_edge | lower -10 dB edge (GHz) | at least 3.1 | 3.64 | 3.52 at slow | met | whole circuit, core extracted |
| spectrum_high_edge | upper -10 dB edge (GHz) | at most 10.6 | 9.50 | 9.51 at slow | met | whole circuit, core extracted |
| spectrum_low_band_rejection | peak over the level below 3.1 GHz (dB) | at least 12 | 14.1 | 13.5 at slow | met | whole circuit, core extracted |
| amplitude | peak-to-peak on 50 ohm (mV) | at least 200 | 383 | 233 at slow | met | whole circuit, core extracted |
| ringing | 0.7 ns after the centre (% of peak) | at most 10 | 0.40 | 0.93 at slow | met | whole circuit, core extracted |
| skew | mean plus and minus 3 sigma, 30 samples at their best codes, the worse polarity (ps) | within 5 | -8.9 to 14.0 | | open | whole circuit, core extracted |
| skew_untrimmed (stretch) | the same at code 010 (ps) | within 5 | -9.1 to 14.6 | | reported | whole circuit, core extracted |
| jitter | pulse-centre jitter estimate, the worse polarity (ps rms) | at most 0.5 | 0.295 | 0.329 at slow | met | whole circuit, core extracted |
| jitter_stretch | the same | at most 0.2 | 0.295 | 0.329 at slow | missed (stretch) | whole circuit, core extracted |
| energy | energy per pulse at 1 Gb/s, all ones (pJ) | at most 8 | 4.09 | tt only | met | whole circuit, core extracted |
| energy_stretch | the same | at most 4 | 4.09 | tt only | missed (stretch) | whole circuit, core extracted |
| model_psd | model PSD of a 1024-bit PRBS, 1 MHz bins (dBm/MHz) | at most -41.3 | -48.4 | -46.4 at fast | met | model, from the extracted core |
| model_agreement | model against transistor peak frequency (%) | at most 5 | 0.37 | 1.84 at slow | met | model, from the extracted core |
| logic_bench | symbols decoded wrongly, mintx_mod driving the model in every mode | 0 | 0 | no corner | met | RTL and model, Verilator |
| logic_reset | outputs unknown under and after reset | 0 | 0 | no corner | met | RTL and synthesised netlist, Icarus |
| logic_setup_slow, logic_setup_fast | worst setup slack, slow and fast Liberty corners, 5% derate (ns) | at least 0 | 0.033, 0.340 | | met | routed mintx_mod, OpenSTA |
| logic_hold_slow, logic_hold_fast | worst hold slack, slow and fast Liberty corners, 5% derate (ns) | at least 0 | 0.067, 0.141 | | met | routed mintx_mod, OpenSTA |
| logic_routing | violations after detailed routing | 0 | 0 | | met | routed mintx_mod |
| function_ppm | PPM symbols in the wrong slot or missing, mintx_tx | 0 | | | not built, pending | |
| core_amplitude | the core alone, taps one trimmed stage delay apart (mV) | at least 200 | 404 | 249 at slow | met, SIGNOFF PASS (`signoff run signoff/mintx_core.toml` on the same commit) | core extracted |

The project adds rows of its own at the specification's limits, all met in the same run.

| row | figure | limit | tt | slow | fast |
|---|---|---|---|---|---|
| neg_amplitude | negative pulse, peak-to-peak (mV) | at least 200 | 377 | 226 | 456 |
| neg_low_band_rejection | negative pulse, peak over the level below 3.1 GHz (dB) | at least 12 | 16.0 | 12.7 | 15.1 |
| neg_low_edge, neg_high_edge | negative pulse, -10 dB band (GHz) | 3.1 to 10.6 | 3.57 to 9.47 | 3.39 to 9.33 | 3.54 to 9.23 |
| neg_ringing | negative pulse, 0.7 ns after the centre (% of peak) | at most 10 | 0.41 | 0.83 | 0.22 |
| pol_match | negative pulse against the negated positive one, no shift | at least 0.95 | 0.987 | 0.985 | 0.983 |
| pol_step | out's largest step after a pol edge with data idle or held high (% of the pulse) | at most 2 | 0.57 | 0.71 | 0.80 |
| model_agreement_neg | the model's negative pulse against the transistors' peak frequency (%) | at most 5 | 0.29 | 1.49 | 0.10 |
| ones_amplitude, ones_low_band_rejection | a one after 24 ones, out and vmid settled (mV, dB; CI run below, with the run-of-ones current taken from the sign-off run's core bench) | 200, 12 | 381, 14.2 | 234, 13.9 | 456, 15.0 |
| net_charge | net over total charge of a pulse, core bench (%) | within 5 | 0.7 | -3.2 | -3.9 |

At tt the positive pulse peaks at 6.30 GHz, its lobes are +95, -191, +192 and -121 mV with half-widths of 49 to 60 ps, and the negative pulse's are -121, +198, -179 and +97 mV, the same pulse reversed in time. The energy of 4.09 pJ a pulse is 0.76 pJ of standing current and 3.33 pJ of switching, against 5.50 pJ for the earlier design that ran both lines on every pulse. A BPSK stream of both polarities takes 4.18 pJ a pulse (`energy_bpsk`, a stretch row that records it). The model's PSD peaks 5.1 dB under the limit at fast, and its lines at 1 and 2 GHz (the mean pulse's, recorded and not bound) reach -36.3 dBm there.

The skew row is open. Each polarity now depends on one line, so the line switches fall out of it: the positive pulse alone gives 3.93 ± 1.74 ps and the negative -1.83 ± 1.78 ps (mean and sigma over 30 samples). The row takes the worse polarity of each sample, and the positive pulse's systematic 3.9 ps, the difference of the NOR and NAND paths that a deskew resistor took out between the two lines of the earlier design, spreads its samples over -8.9 to 14.0 ps at 3σ. Mismatch on one group of devices at a time puts most of the rest in the core's first tap inverters (1.0 and 1.5 ps), so resizing the tap chains and matching the two paths inside the core is the next skew design (`doc/failures.rst`, skew of each polarity on its own line).

The drawn core is 64.7 by 66.3 um (4291 um2), with DRC clean and LVS matched, and it gives 404, 249 and 479 mV at tt, slow and fast on its own bench. The planted faults all failed their rows in the sign-off run, as they must: `nor_b_taps` (core 0's NOR B on the wrong taps) gave 12 bit errors in `function_typical`, `bias_mirror_m3` (the bias mirror's reference entered with m=3) lifted the model's PSD to -40.0 dBm/MHz at fast in `model_psd`, `core1_forward` (core 1 wired to line P's taps in forward order, so it fires on the return edge) took `pol_match` to 0.005, `mod_ppm_slots` (PPM's two slots swapped in mintx_mod) gave 117 failures in `logic_bench`, and `md_finger_missing` (MD one finger short in the layout) failed LVS in the core's own configuration. Every open row stands in `signoff/pending` with its reason. So do the corners of the supply and temperature ranges where the pulse rows fail (`doc/crossings.rst`, `make crossings` on commit cb4ca87, whole circuit with the core extracted). They hold at five of the twelve corners that are not sign-off corners and fail at seven: tt at 1.08 V and -40 C and at 1.32 V and -40 C, ss at 1.08 V and 85 C and at 1.32 V and 85 C, ff at 1.32 V and -40 C and at 1.08 V and -40 C, and for the negative pulse tt at 1.08 V and 85 C. The worst is ss at 1.08 V and 85 C, where the positive pulse gives 194 mV with the band below 3.1 GHz 4.8 dB down and the negative one 179 mV with 1.5 dB. Push against pull drifts with temperature through the lines' alternating windows and with supply and process in the core itself, a code moves only the stage delay, and these corners stand as out of reach (`doc/failures.rst`). The datasheet's trim table gives each line's code at every corner.

![pulse and spectrum at the three corners](doc/pulse_corners.png)

![model PSD of the PRBS at the three corners](doc/prbs_psd.png)

![layout of mintx_core](doc/mintx_core_layout.png)

## The modulator

mintx_mod (`rtl/mintx_mod.sv`) turns a 1 GHz bit clock and NRZ data into data and pol: OOK and BPSK at 1 Gb/s, and PPM at 500 Mb/s in two 1 ns slots (mode1 and mode0 at 00, 01 and 10, with 11 sending nothing). data is the XOR of a register that toggles at the start of each pulsed slot and a transparent-low latch that follows it half a slot later, so it is free of glitches and no clock reaches an output. pol comes from a transparent-low latch fed by a register, so it moves in the second half of the slot before its pulse, while data is low. The stock OpenROAD flow places and routes it on the kit's standard cells (`make flow`; the flow bench of the sign-off run gave 29 cells and 535 um2) with 0.033 and 0.340 ns of setup slack and 0.067 and 0.141 ns of hold slack at the slow and fast Liberty corners under a 5% derate, and no routing violation. pol is constrained against data's next rise at the same corner, by the lead that mintx_edge's pol latch needs over data with its real load: 130, 90 and 70 ps at slow, tt and fast (`make pol-setup` on commit 9e5e306, whole circuit, core extracted). The `logic` bench builds mintx_mod and the real-number model together in Verilator and decodes each of 447 symbols in every mode and mode change (the model, with lobes from the extracted core at tt), and the `reset` bench runs an Icarus reset test on the RTL and on the synthesised netlist. Both found no fault. The datasheet has the registers and the edges of each mode.

The modes on transistors, mintx_tx with mintx_mod's routed netlist in front of the generator, are not built yet. function_ppm and the model's BPSK and PPM records stand in `signoff/pending`, and function_bpsk runs the generator from bench sources until the modulator's netlist takes their place.

## Use

The kit must be under `PDK_ROOT` and the OpenROAD flow scripts under `FLOW_HOME`, with ngspice 45, xschem, Magic, Verilator, Icarus Verilog, yosys, OpenROAD, a C++ compiler and the `signoff` command on the path. Python packages come from `requirements.txt` into `build/venv`.

```
make pulse    # simulates the whole generator at typical and writes doc/pulse_tt.png
make check    # the tests and the sign-off, which .ci/run calls
```

`make check` runs the tests of the measurement code and the model, netlists the schematics, draws the core (`make layout`), builds the model (`make model`) and runs `signoff run` on each configuration in `signoff/`. `signoff` is the project's sign-off tool and is needed to build and check the design. The last line it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints. On 8 cores `.ci/run` took 50 minutes in a clean clone of commit ebebeec with an empty HOME (21:09:39 to 21:59:19, exit 0, "228 passed", SIGNOFF OPEN mintx with only skew and the unbuilt function_ppm failing, faults 4 of 4, SIGNOFF PASS mintx_core), and every figure equals the sign-off run's. That is over the 30-minute aim. The specification rows took 32 minutes, led by the jitter bench (a DC sweep and a noise run for each of 28 stages at every corner) and the model bench (a whole-circuit run and a core replay for each polarity at every corner), and the planted faults 13 minutes, most of it `bias_mirror_m3`, which reruns the model bench at three corners.

Longer runs are make targets whose results are committed.

| target | what it runs | result |
|---|---|---|
| `make window` | dline, pulse and pulse_neg benches over every code at tt, slow and fast | `doc/tau_window.rst` |
| `make ones` | core bench at tt, slow and fast | `spice/ones.spice`, the core's mean current into out in a run of ones |
| `make crossings` | dline, core, pulse and pulse_neg benches at every corner of the supply and temperature ranges and two with the passives against the devices | `doc/crossings.rst` |
| `make blocks` | dline and core benches at tt | printed |
| `make layout-png` | the drawn core through KLayout's Python (`PYTHON_EXE`) | `doc/mintx_core_layout.png` |
| `make plots` | the datasheet's plots from the last `make signoff` and `make window` | `doc/*.png` |
| `make model` | the real-number model through Verilator, alone and behind mintx_mod | `build/model/mintx_model`, `build/model/mintx_tx_model` |
| `make flow` | mintx_mod through the kit's stock OpenROAD flow | `build/flow` (no GDS or ODB is committed) |
| `make pol-setup` | the pol_setup bench at tt, slow and fast | printed; the worst goes into `flow/constraint.sdc` |

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | the top level `mintx`, the trim codes and the run-of-ones current |
| layout/ | the Magic script that draws mintx_core, and the picture's script |
| rtl/ | the modulator mintx_mod in SystemVerilog |
| flow/ | the OpenROAD flow's configuration, constraints, hooks and run script, and the per-corner timing script |
| model/ | the real-number SystemVerilog model, the model behind mintx_mod, their Verilator harnesses and make fragment |
| benches/ | ngspice decks, the shared bench fixture, the command benches (skew, jitter, model, logic, reset, flow) and the sweep scripts |
| mintx/ | measurement code: pulse figures and spectrum, bit judge, pol step, PSD, trim search, window, jitter sum, lobe fit, model wrapper, datasheet tables |
| tests/ | tests of the measurement code and the benches, the reset testbench in `tests/logic/`, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, stage-delay window, crossings, plots |
