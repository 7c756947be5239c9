# MINTX

MINTX is an impulse-radio UWB pulse generator on IHP SG13G2 (sg13_lv MOS at 1.2 V, rsil resistors, cap_cmim capacitors). Every one of a 1 Gb/s return-to-zero on-off keyed stream becomes one pulse close to a fifth-derivative Gaussian, driven straight into a 50 ohm antenna port with no filter. The pulse is the sum of four lobes (positive, negative, positive, negative) from four output devices, each switched by a triangle that a NAND or NOR gate forms from two taps of a delay line. The usual all-digital generator times its triangles with fixed inverter chains, whose drift over corners glitches the pulse and lifts its sidelobes over the mask (Akdağ, "Design of Blocks for an Ultra Wideband Transceiver", §7.2 and §7.3). Here two current-starved delay lines, biased from a bench current, time the triangles instead, and each line has a 3-bit trim word.

```
data ──▶ mintx_edge ──e──┬──▶ mintx_dline (N) ──bn0..bn4──┐
(50 ohm bench source)    │      ▲ trim_n2..0               ├──▶ mintx_core ──out──┬── 150 fF pad
                         └──▶ mintx_dline (P) ──bp0..bp4──┘   NAND A, NOR B,     ├── mintx_outbias (vdd/2)
                                ▲ trim_p2..0                   NAND C, NOR D,     └── AC coupling ── 50 ohm
ibias ──▶ mintx_bias ──iref_n, iref_p──▲                       MPa, MNb, MPc, MNd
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

The trim codes of each corner are in `spice/trim.spice`; every bench takes them from there through the corner parameter `corner_id`.

## Results

Figures are from `make check` in a clean clone (`signoff run`, commit 8049210, 2026-12-20). Every transistor figure comes from the schematic netlists with estimated wire loads; nothing is extracted yet, and the model rows have no model. Worst figures are over the tt, slow (ss, 1.08 V, -40 C) and fast (ff, 1.32 V, 85 C) corners, at the typical trim code 100 on both lines.

| row | figure | limit | tt | worst corner | status | source |
|---|---|---|---|---|---|---|
| function_typical | bit errors, 16-bit RZ-OOK pattern | 0 | 0 | | met | schematic |
| function | bit errors, every corner | 0 | 0 | 8 at slow | open | schematic |
| spectrum_bandwidth | -10 dB band (MHz) | at least 500 | 6216 | 6216 at tt | met on the schematic, extraction open | schematic |
| spectrum_low_edge | lower -10 dB edge (GHz) | at least 3.1 | 3.65 | 0 at slow | open | schematic |
| spectrum_high_edge | upper -10 dB edge (GHz) | at most 10.6 | 9.87 | 12.20 at fast | open | schematic |
| spectrum_low_band_rejection | peak over the level below 3.1 GHz (dB) | at least 12 | 16.4 | 5.7 at slow | open | schematic |
| amplitude | peak-to-peak on 50 ohm (mV) | at least 200 | 263 | 147 at slow | open | schematic |
| ringing | 0.7 ns after the centre (% of peak) | at most 10 | 0.004 | 0.045 at slow | met on the schematic, extraction open | schematic |
| skew | 3 sigma about the mean, 30 samples at their best codes (ps) | within 5 | -5.5 to 6.2 | | open | schematic |
| skew_untrimmed (stretch) | the same at code 100 (ps) | within 5 | -35.8 to 34.5 | | reported | schematic |
| jitter | pulse-centre jitter estimate (ps rms) | at most 0.5 | 0.60 | 0.77 at slow | open | schematic |
| jitter_stretch | the same | at most 0.2 | 0.60 | 0.77 at slow | missed (stretch) | schematic |
| energy | energy per pulse at 1 Gb/s (pJ) | at most 8 | 2.54 | tt only | met | schematic |
| energy_stretch | the same | at most 4 | 2.54 | tt only | met (stretch) | schematic |
| model_psd | model PSD, 1 MHz bins (dBm/MHz) | at most -41.3 | | | not built | model |
| model_agreement | model against transistor peak frequency (%) | at most 5 | | | not built | model |

At tt the pulse peaks at 6.58 GHz, its lobes are +78, -124, +139 and -57 mV with half-widths of 45 to 52 ps (outer over inner 0.51), and the stage delay is 68.7 ps. The 30 trimmed skews have a mean of 0.35 ps and a sigma of 1.94 ps. The jitter estimate is the sum of eleven stages of about 0.2 ps each, and the lines' shared bias adds only 0.01 ps a stage. Every open row stands in `signoff/pending` with its reason. The planted fault `nor_b_taps` (NOR B on the wrong taps) fails `function_typical` as it must.

![pulse and spectrum at tt](doc/pulse_tt.png)

## Use

The kit must be under `PDK_ROOT`, with ngspice 45, xschem and the `signoff` command on the path. Python packages come from `requirements.txt` into `build/venv`.

```
make pulse    # simulates the whole generator at typical and writes doc/pulse_tt.png
make check    # the tests and the sign-off, which .ci/run calls
```

`make check` runs the tests of the measurement code, netlists the schematics and runs `signoff run` on each configuration in `signoff/`. `signoff` is the project's sign-off tool and is needed to build and check the design. The last line it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints. On 8 cores `.ci/run` took 19 minutes (the same run), 17 of them in the sign-off, most of that in the 30 skew samples.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf schematics and symbols |
| spice/ | the top level `mintx` and the trim codes |
| benches/ | ngspice decks, the shared bench fixture and the command benches (skew, jitter) |
| mintx/ | measurement code: pulse figures and spectrum, bit judge, PSD, trim search, jitter sum |
| tests/ | tests of the measurement code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design failures, plots |
