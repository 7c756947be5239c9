# MINTX

MINTX is an impulse-radio UWB pulse generator on IHP SG13G2 (sg13_lv MOS at 1.2 V, rsil resistors, cap_cmim capacitors). Every one of a 1 Gb/s return-to-zero on-off keyed stream becomes one pulse close to a fifth-derivative Gaussian, driven straight into a 50 ohm antenna port with no filter. The pulse is the sum of four lobes (positive, negative, positive, negative) from four output devices, each switched by a triangle that a NAND or NOR gate forms from two taps of a delay line. The usual all-digital generator times its triangles with fixed inverter chains, whose drift over corners glitches the pulse and lifts its sidelobes over the mask (Akdağ, "Design of Blocks for an Ultra Wideband Transceiver", §7.2 and §7.3). Here two current-starved delay lines, biased from a bench current, time the triangles instead, and each line has a 3-bit trim word. Each output device's gate is coupled to its NAND or NOR through cap_cmim and held near threshold by a diode-connected replica finger of that device, so a triangle only has to add overdrive, and the pulse keeps its amplitude at the slow corner.

```
data ──▶ mintx_edge ──e──┬─(55 ohm)─▶ mintx_dline (N) ──bn0..bn4──┐
(50 ohm bench source)    │             ▲ trim_n2..0               ├──▶ mintx_core ──out──┬── 150 fF pad
                         └───────────▶ mintx_dline (P) ──bp0..bp4──┘   NAND A, NOR B,     ├── mintx_outbias (vdd/2)
                                       ▲ trim_p2..0                   NAND C, NOR D,     └── AC coupling ── 50 ohm
ibias ──▶ mintx_bias ──iref_n, iref_p──▲                              MPa, MNb, MPc, MNd
                     └──iq_p, iq_n────────────────────────────────▶  (replica bias of the output gates)
```

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| data | in | RZ-OOK data, 1 Gb/s, full swing |
| ibias | in | bias current, 20 uA into the pin |
| trim_n2..trim_n0 | in | trim word of line N (lobes A and C); a larger code gives a shorter stage delay |
| trim_p2..trim_p0 | in | trim word of line P (lobes B and D) |
| out | out | antenna port, AC-coupled to 50 ohm, idle at vdd/2 |

The trim codes of each corner are in `spice/trim.spice`, and every bench takes them from there through the corner parameter `corner_id`. Each code lies nearest the centre of its corner's stage-delay window, which `make window` finds by sweeping both lines over every code and holding the pulse rows there (`doc/tau_window.rst`).

| corner | code (both lines) | stage delay (ps) | window (ps) |
|---|---|---|---|
| tt (1.2 V, 27 C) | 010 | 69.3 | 62.1 to 76.8 |
| slow (ss, 1.08 V, -40 C, wcs) | 110 | 69.1 | 66.4 (the last code) to 71.9 |
| fast (ff, 1.32 V, 85 C, bcs) | 001 | 72.5 | 63.0 to 80.1 |

These are schematic runs of the dline bench and whole-circuit runs of the pulse bench with the extracted core (`make window`, commit e97d04e). One code step moves the stage delay by 10 to 12%, more than half of the tt and fast windows, so the window less one LSB is empty there, and the skew search keeps the pairs inside the typical window itself.

## Results

Figures are from `make signoff` on commit e97d04e, on 2026-12-21 (the sign-off run). Every figure it shares with the earlier `.ci/run` in a clean clone of commit 0aab57a reads the same, except jitter: the jitter bench now counts each device's noise once, and the figures printed before were 1.41 times high (`doc/failures.rst`). mintx_core is drawn (`layout/mintx_core.tcl`) and every bench of `signoff/mintx.toml` simulates its extracted netlist (Magic, capacitance only), with the other leaves as schematics with estimated wire loads. The source column says so as "whole circuit, core extracted". The model rows come from the real-number model, whose lobe and load figures the model bench takes from the same extracted core at each corner. Worst figures are over tt, slow (ss, 1.08 V, -40 C, wcs) and fast (ff, 1.32 V, 85 C, bcs), each at its own code. The datasheet (`doc/datasheet.rst`) has every figure of the run with its minimum and maximum.

| row | figure | limit | tt | worst corner | status | source |
|---|---|---|---|---|---|---|
| function_typical | bit errors, 16-bit RZ-OOK pattern | 0 | 0 | | met | whole circuit, core extracted |
| function | bit errors, every corner | 0 | 0 | 0 | met | whole circuit, core extracted |
| spectrum_bandwidth | -10 dB band (MHz) | at least 500 | 5918 | 5672 at fast | met | whole circuit, core extracted |
| spectrum_low_edge | lower -10 dB edge (GHz) | at least 3.1 | 3.59 | 3.40 at slow | met | whole circuit, core extracted |
| spectrum_high_edge | upper -10 dB edge (GHz) | at most 10.6 | 9.51 | 9.51 at tt | met | whole circuit, core extracted |
| spectrum_low_band_rejection | peak over the level below 3.1 GHz (dB) | at least 12 | 15.1 | 12.9 at slow | met | whole circuit, core extracted |
| amplitude | peak-to-peak on 50 ohm (mV) | at least 200 | 398 | 248 at slow | met | whole circuit, core extracted |
| ringing | 0.7 ns after the centre (% of peak) | at most 10 | 0.38 | 0.94 at slow | met | whole circuit, core extracted |
| skew | mean plus and minus 3 sigma, 30 samples at their best codes (ps) | within 5 | -7.8 to 6.7 | | open, out of reach | whole circuit, core extracted |
| skew_untrimmed (stretch) | the same at code 010 (ps) | within 5 | -8.1 to 7.2 | | reported | whole circuit, core extracted |
| jitter | pulse-centre jitter estimate (ps rms) | at most 0.5 | 0.283 | 0.323 at fast | met | whole circuit, core extracted |
| jitter_stretch | the same | at most 0.2 | 0.283 | 0.323 at fast | missed (stretch) | whole circuit, core extracted |
| energy | energy per pulse at 1 Gb/s (pJ) | at most 8 | 5.50 | tt only | met | whole circuit, core extracted |
| energy_stretch | the same | at most 4 | 5.50 | tt only | missed (stretch) | whole circuit, core extracted |
| model_psd | model PSD of a 1024-bit PRBS, 1 MHz bins (dBm/MHz) | at most -41.3 | -47.9 | -46.0 at fast | met | model, from the extracted core |
| model_agreement | model against transistor peak frequency (%) | at most 5 | 0.20 | 1.46 at slow | met | model, from the extracted core |
| core_amplitude | the core alone, taps one trimmed stage delay apart (mV) | at least 200 | 404 | 250 at slow | met, SIGNOFF PASS | core extracted |

The project adds rows of its own at the specification's limits. After 24 ones and a zero, with out and vmid at their settled all-ones levels (`pulse_ones`), the pulse holds: 249 mV, band 3.40 to 9.46 GHz and 13.0 dB below 3.1 GHz at slow, the worst corner. The net charge of a pulse on the core bench is 0.7%, -3.2% and -3.8% of its total at tt, slow and fast, against 5%.

At tt the pulse peaks at 6.33 GHz, its lobes are +101, -201, +198 and -124 mV with half-widths of 49 to 58 ps (outer over inner 0.56), and the stage delay is 69.3 ps. The energy of 5.50 pJ a pulse is 0.66 pJ of standing current and 4.84 pJ of switching. The model's PSD peaks 4.7 dB under the limit at fast. Its lines at 1 and 2 GHz (the mean pulse's, recorded and not bound) reach -36.7 dBm at fast, and near 1.5 GHz the continuous PSD rises 9 to 14 dB over the indoor emission mask, which the specification does not bind. The skew samples have a mean of -0.55 ps and a sigma of 2.43 ps. Each kept code 010 or 011 on both lines, because one code step moves the skew by far more than the mismatch. A breakdown of the mismatch by block puts most of it in the line switches and in the core's tap inverters and stacks, and the row stays open as out of reach after three designs (`doc/failures.rst`). The drawn core is 64.7 by 66.3 um (4291 um2), with DRC clean and LVS matched, and it gives 404, 250 and 479 mV at tt, slow and fast on its own bench. The planted faults `nor_b_taps` (NOR B on the wrong taps, top level), `bias_mirror_m3` (the bias mirror's reference entered with m=3, which lifts the model's PSD over its limit at fast) and `md_finger_missing` (MD one finger short in the layout) fail `function_typical`, `model_psd` and LVS as they must. Every open row stands in `signoff/pending` with its reason, as do the two crossings that miss (`doc/crossings.rst`, `make crossings` on commit 4062542: slow and hot at 194 to 206 mV with the low band 5 to 6 dB down, and fast and cold 10.2 dB down). Push against pull follows the difference between a line's even and odd windows, which drifts by about 7 ps over temperature, and after three trials both crossings stand as out of reach (`doc/failures.rst`).

![pulse and spectrum at the three corners](doc/pulse_corners.png)

![model PSD of the PRBS at the three corners](doc/prbs_psd.png)

![layout of mintx_core](doc/mintx_core_layout.png)

## Polarity input and pulse position

The specification's later work adds a BPSK polarity input (pol) and a pulse-position mode, both driven by a synthesised modulator. Neither is in this release. Their rows (function_bpsk, function_ppm and the seven logic rows) and parts stand in `signoff/pending`, and the datasheet lists them as not built.

A two-set core for pol was designed and drawn: a second gate set on the neighbouring tap pairs fires the output devices in reverse order on a falling data edge, each set gated in its own tap chains, with benches for the negative pulse, a pol change with data idle and a BPSK stream. It is held in the project's history (commits 08cd680 to 71fc52d) and not in the product, because its drawing did not hold the rows extracted and its schematic left the band below 3.1 GHz only 7 to 9 dB down at slow. `doc/failures.rst` (two-set polarity core) records each failure with its cause, and `doc/design_review.rst` the review cases R14 to R19.

## Use

The kit must be under `PDK_ROOT`, with ngspice 45, xschem, Magic, Verilator, a C++ compiler and the `signoff` command on the path. Python packages come from `requirements.txt` into `build/venv`.

```
make pulse    # simulates the whole generator at typical and writes doc/pulse_tt.png
make check    # the tests and the sign-off, which .ci/run calls
```

`make check` runs the tests of the measurement code and the model, netlists the schematics, draws the core (`make layout`), builds the model (`make model`) and runs `signoff run` on each configuration in `signoff/`. `signoff` is the project's sign-off tool and is needed to build and check the design. The last line it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints. On 8 cores `.ci/run` took 20 minutes in a clean clone of commit 0aab57a (03:37:38 to 03:57:55), most of it in the 30 skew samples and the model bench.

Longer runs are make targets whose results are committed.

| target | what it runs | result |
|---|---|---|
| `make window` | dline and pulse benches over every code at tt, slow and fast | `doc/tau_window.rst` |
| `make ones` | core bench at tt, slow and fast | `spice/ones.spice`, the core's mean current into out in a run of ones |
| `make crossings` | dline, core and pulse benches at five crossings of the supply, temperature and passive ranges | `doc/crossings.rst` |
| `make blocks` | dline and core benches at tt | printed |
| `make layout-png` | the drawn core through KLayout's Python (`PYTHON_EXE`) | `doc/mintx_core_layout.png` |
| `make plots` | the datasheet's plots from the last `make signoff` and `make window` | `doc/*.png` |
| `make model` | the real-number model through Verilator | `build/model/mintx_model` |

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | the top level `mintx`, the trim codes and the run-of-ones current |
| layout/ | the Magic script that draws mintx_core, and the picture's script |
| model/ | the real-number SystemVerilog model, its Verilator harness and make fragment |
| benches/ | ngspice decks, the shared bench fixture, the command benches (skew, jitter, model) and the sweep scripts |
| mintx/ | measurement code: pulse figures and spectrum, bit judge, PSD, trim search, window, jitter sum, lobe fit, model wrapper, datasheet tables |
| tests/ | tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design failures, stage-delay window, crossings, plots |
