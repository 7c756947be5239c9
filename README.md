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

RESULTS_TABLE

## Use

The kit must be under `PDK_ROOT`, with ngspice 45, xschem and the `signoff` command on the path. Python packages come from `requirements.txt` into `build/venv`.

```
make pulse    # simulates the whole generator at typical and writes doc/pulse_tt.png
make check    # the tests and the sign-off, which .ci/run calls
```

`make check` runs the tests of the measurement code, netlists the schematics and runs `signoff run` on each configuration in `signoff/`. `signoff` is the project's sign-off tool and is needed to build and check the design. The last line it prints is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints. CI_TIME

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
