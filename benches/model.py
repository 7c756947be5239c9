"""Model bench: lobe and load figures of both polarities from the transistors, then the model's pulses and PRBS spectrum."""

import math
import sys

import numpy as np

from benches.benchlib import ROOT, deck, environment, fixture, ngspice
from mintx import model
from mintx.lobes import FIELDS, model_params
from mintx.psd import PSD_LIMIT, STEP, continuous_psd, line_levels, mask_margin, prbs10
from mintx.pulse import pulse_figures
from mintx.waveform import WaveformError, read_wrdata, uniform

BINARY = ROOT / "build/model/mintx_model"
T_POS = 20e-9
T_NEG = 23e-9
T_BIT = 1e-9
PRBS_BITS = 1024
LINE_N = ("bn0", "bn1", "bn2", "bn3", "bn4")
LINE_P = ("bp0", "bp1", "bp2", "bp3", "bp4")
# core port order (A, C, B, D inputs) on each line's taps, as in spice/mintx.spice
CORE0 = ("bn0", "bn1", "bn2", "bn3", "bn1", "bn2", "bn3", "bn4")
CORE1 = ("bp3", "bp4", "bp1", "bp2", "bp2", "bp3", "bp0", "bp1")
IDLE_SWING = 0.05
# Each replay takes its taps from 1.1 ns before its edge to 1.4 ns after and holds them from there.
# The positive window closes before pol rises at 21.5 ns and the negative one opens after.
REPLAY_BEFORE = 1.1e-9
REPLAY_AFTER = 1.4e-9
REPLAY_STOP = 2.5e-9
CASE_BEFORE = 1.0e-9
CASE_AFTER = 2.4e-9
ISOLATED_BIT = 2
ISOLATED_BITS = 8


def whole_circuit():
    probes = " ".join(["v(out_load)", "v(out)"] + [f"v(xdut.{tap})" for tap in LINE_N + LINE_P])
    return deck("mintx model: whole circuit, a one at 20 ns with pol low, then one at 23 ns with pol high",
                fixture() + f"""
vdata data_src 0 pwl(
+ 0 0 19.96875n 0 20.03125n {{vdd}} 20.46875n {{vdd}} 20.53125n 0
+ 22.96875n 0 23.03125n {{vdd}} 23.46875n {{vdd}} 23.53125n 0)
vpol pol_src 0 pwl(0 0 21.46875n 0 21.53125n {{vdd}})
.save {probes}
.control
op
tran 2p 26n 18.9n
set wr_singlescale
set wr_vecnames
wrdata whole.txt {probes}
.endc""")


def pwl(t, v):
    pairs = [f"{0.0:.6g} {v[0]:.6g}"] + [f"{time:.6g} {value:.6g}" for time, value in zip(t, v)]
    return "pwl(\n+ " + "\n+ ".join(pairs) + ")"


def line_name(line):
    return "N" if line == LINE_N else "P"


def idle_levels(taps, held, driven):
    """The held line's tap levels while the driven line fires; a held tap that moves fails."""
    swing = np.ptp(taps[driven[0]])
    levels = {}
    for tap in held:
        wave = taps[tap]
        if not np.ptp(wave) <= IDLE_SWING * swing:
            raise WaveformError(f"line {line_name(held)}'s tap {tap} moved by {np.ptp(wave) * 1e3:.0f} mV "
                                f"while line {line_name(driven)} fired")
        levels[tap] = float(np.mean(wave))
    return levels


def core_replay(name, t, waves, levels, core, t_start, t_stop):
    """Both cores on the real load, one line's taps replayed and the other's held, vprobe in the fired core's output."""
    replayed = "\n".join(f"v{tap} {tap} 0 {pwl(t, wave)}" for tap, wave in waves.items())
    held = "\n".join(f"v{tap} {tap} 0 {level:.6g}" for tap, level in levels.items())
    outputs = ["core", "out"] if core == 0 else ["out", "core"]
    return deck(f"mintx model: core {core} on its tap waveforms", f"""
vsup vsup 0 {{vdd}}
rsup vsup vdd 1
ibias 0 ibias 20u

* line references held near a reference diode's level
xbias ibias iref_n iref_p iq_p0 iq_n0 iq_p1 iq_n1 vdd 0 mintx_bias
viref_n iref_n 0 0.6
viref_p iref_p 0 0.6
cw_iq_p0 iq_p0 0 9f
cw_iq_n0 iq_n0 0 9f
cw_iq_p1 iq_p1 0 9f
cw_iq_n1 iq_n1 0 9f

{replayed}
{held}

* vprobe reads the current that the fired core delivers into out
xcore0 {" ".join(CORE0)} iq_p0 iq_n0 {outputs[0]} vdd 0 mintx_core
xcore1 {" ".join(CORE1)} iq_p1 iq_n1 {outputs[1]} vdd 0 mintx_core
vprobe core out 0
xoutbias out vdd 0 mintx_outbias
cw_out0 out 0 4.5f
cw_out1 out 0 4.5f
cpad out 0 150f
ccouple out out_load 100p
rload out_load 0 50

.save i(vprobe) v(out) v(out_load)
.control
op
tran 2p {t_stop:.6g} {t_start:.6g}
set wr_singlescale
set wr_vecnames
wrdata {name}.txt i(vprobe) v(out) v(out_load)
.endc""")


def replay(folder, name, t, taps, core, t_edge):
    driven, held = (LINE_N, LINE_P) if core == 0 else (LINE_P, LINE_N)
    start, stop = t_edge - REPLAY_BEFORE, t_edge + REPLAY_AFTER
    inside = (t >= start) & (t <= stop)
    window = {tap: wave[inside] for tap, wave in taps.items()}
    levels = idle_levels(window, held, driven)
    waves = {tap: window[tap] for tap in driven}
    ngspice(folder, name, core_replay(name, t[inside], waves, levels, core, start, t_edge + REPLAY_STOP))
    return read_wrdata(folder / f"{name}.txt", ["i(vprobe)", "v(out)", "v(out_load)"])


def write_case(path, core, t_edge, t_core, current, out, t_whole, load):
    start, stop = t_edge - CASE_BEFORE, t_edge + CASE_AFTER
    times, current = uniform(t_core, current, STEP, start, stop)
    out = uniform(t_core, out, STEP, start, stop)[1]
    load = uniform(t_whole, load, STEP, start, stop)[1]
    line = line_name(LINE_N if core == 0 else LINE_P)
    header = (f"time_s core_current_a out_v load_v (core {core} on line {line}'s replayed taps with the other "
              f"line held idle, and the whole circuit's load, edge at {t_edge * 1e9:g} ns)")
    np.savetxt(path, np.column_stack([times, current, out, load]), fmt="%.7g", header=header)


def isolated(per_bit, pol):
    """One rising edge at the start of bit ISOLATED_BIT, pol held throughout."""
    high = per_bit // 2
    rest = (ISOLATED_BITS - ISOLATED_BIT) * per_bit - high
    return [(ISOLATED_BIT * per_bit, 0, pol), (high, 1, pol), (rest, 0, pol)]


def both_sets(positive, negative):
    params = {name: positive[name] for name in model.LOAD_NAMES}
    for set_name, fitted in (("pos", positive), ("neg", negative)):
        for lobe in model.LOBES:
            params.update({f"{set_name}_{lobe}_{field}": fitted[f"{lobe}_{field}"] for field in FIELDS})
    return params


def main():
    _, _, folder = environment()
    if not BINARY.exists():
        sys.exit(f"{BINARY} is missing: build it with make model")

    # transistors: the whole circuit, then each core on its own line's tap waveforms
    ngspice(folder, "whole", whole_circuit())
    columns = ["v(out_load)", "v(out)"] + [f"v(xdut.{tap})" for tap in LINE_N + LINE_P]
    t, load, _, *tap_waves = read_wrdata(folder / "whole.txt", columns)
    taps = dict(zip(LINE_N + LINE_P, tap_waves))
    t_pos, current_pos, out_pos, load_pos = replay(folder, "core", t, taps, 0, T_POS)
    t_neg, current_neg, out_neg, load_neg = replay(folder, "core_neg", t, taps, 1, T_NEG)
    write_case(folder / "case_pos.txt", 0, T_POS, t_pos, current_pos, out_pos, t, load)
    write_case(folder / "case_neg.txt", 1, T_NEG, t_neg, current_neg, out_neg, t, load)

    transistor = pulse_figures(t, load, T_POS)
    transistor_neg = pulse_figures(t, load, T_NEG, -1)
    replayed = pulse_figures(t_pos, load_pos, T_POS)
    replayed_neg = pulse_figures(t_neg, load_neg, T_NEG, -1)

    positive, pole_error, lobe_error = model_params(t_pos, current_pos, out_pos, T_POS)
    negative, pole_error_neg, lobe_error_neg = model_params(t_neg, current_neg, out_neg, T_NEG)
    params = both_sets(positive, negative)
    params_path = folder / "model_params.txt"
    model.write_params(params_path, params)
    per_bit = model.steps_per_bit(params)

    # model: one isolated pulse of each polarity, then the specification's OOK record
    t_model, v_model = model.run(BINARY, params_path, isolated(per_bit, 0), folder / "model_isolated.f64")
    built = pulse_figures(t_model, v_model, ISOLATED_BIT * T_BIT)
    t_model, v_model = model.run(BINARY, params_path, isolated(per_bit, 1), folder / "model_isolated_neg.f64")
    built_neg = pulse_figures(t_model, v_model, ISOLATED_BIT * T_BIT, -1)

    bits = prbs10(PRBS_BITS)
    t_prbs, v_prbs = model.run(BINARY, params_path, model.ook_stimulus(bits, per_bit), folder / "model_prbs.f64")
    freq, psd = continuous_psd(t_prbs, v_prbs, T_BIT, 0.0, PRBS_BITS)
    lines_freq, lines = line_levels(t_prbs, v_prbs, T_BIT, 0.0, PRBS_BITS, f_max=12e9)
    mask, mask_freq = mask_margin(freq, psd)
    np.savetxt(folder / "psd.txt", np.column_stack([freq[:20000], psd[:20000]]), fmt="%.6g",
               header="frequency_hz psd_dbm_mhz (model, PRBS)")

    def error_pct(figures, reference):
        return abs(figures["fpk_ghz"] - reference["fpk_ghz"]) / reference["fpk_ghz"] * 100

    top = int(np.nanargmax(psd))
    figures = [
        ("psd_max_dbm_mhz", psd[top], 3),
        ("psd_max_ghz", freq[top] / 1e9, 3),
        ("psd_margin_db", PSD_LIMIT - psd[top], 3),
        ("mask_margin_db", mask, 3),
        ("mask_worst_ghz", mask_freq / 1e9, 3),
        ("fpk_error_pct", error_pct(built, transistor), 3),
        ("fpk_error_neg_pct", error_pct(built_neg, transistor_neg), 3),
        ("fpk_model_ghz", built["fpk_ghz"], 4),
        ("fpk_transistor_ghz", transistor["fpk_ghz"], 4),
        ("fpk_replay_ghz", replayed["fpk_ghz"], 4),
        ("fpk_model_neg_ghz", built_neg["fpk_ghz"], 4),
        ("fpk_transistor_neg_ghz", transistor_neg["fpk_ghz"], 4),
        ("fpk_replay_neg_ghz", replayed_neg["fpk_ghz"], 4),
        ("vpp_model_mv", built["vpp_mv"], 1),
        ("vpp_transistor_mv", transistor["vpp_mv"], 1),
        ("vpp_model_neg_mv", built_neg["vpp_mv"], 1),
        ("vpp_transistor_neg_mv", transistor_neg["vpp_mv"], 1),
        ("r_out_ohm", params["r_ohm"], 2),
        ("c_out_ff", params["c_f"] * 1e15, 1),
        ("r_out_neg_ohm", negative["r_ohm"], 2),
        ("c_out_neg_ff", negative["c_f"] * 1e15, 1),
        ("pole_fit_error_pct", pole_error * 100, 2),
        ("lobe_fit_error_pct", lobe_error * 100, 2),
        ("pole_fit_error_neg_pct", pole_error_neg * 100, 2),
        ("lobe_fit_error_neg_pct", lobe_error_neg * 100, 2),
    ]
    for set_name, label in (("pos", "lobe"), ("neg", "lobe_neg")):
        for lobe in model.LOBES:
            prefix = f"{set_name}_{lobe}_"
            figures += [
                (f"{label}_{lobe}_delay_ps", params[prefix + "delay_s"] * 1e12, 2),
                (f"{label}_{lobe}_rise_ps", params[prefix + "rise_s"] * 1e12, 2),
                (f"{label}_{lobe}_fall_ps", params[prefix + "fall_s"] * 1e12, 2),
                (f"{label}_{lobe}_amp_ma", params[prefix + "amp_a"] * 1e3, 3),
                (f"{label}_{lobe}_shape", params[prefix + "shape"], 3),
            ]
    figures += [(f"line_{frequency / 1e9:.0f}ghz_dbm", level, 2) for frequency, level in zip(lines_freq, lines)]

    # every figure is checked before any is printed, so a failure leaves no partial set
    for name, value, _ in figures:
        if not math.isfinite(value):
            raise WaveformError(f"{name} could not be computed ({value})")
    for name, value, digits in figures:
        print(f"{name} = {value:.{digits}f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as err:
        sys.exit(f"model bench: {err}")
