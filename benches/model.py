"""Model bench: lobe and load figures from the transistors, then the real-number model's PRBS spectrum."""

import sys

import numpy as np

from benches.benchlib import ROOT, deck, environment, fixture, ngspice
from mintx import model
from mintx.lobes import model_params
from mintx.psd import PSD_LIMIT, STEP, continuous_psd, line_levels, mask_margin, prbs10
from mintx.pulse import pulse_figures
from mintx.waveform import WaveformError, read_wrdata

BINARY = ROOT / "build/model/mintx_model"
T_EDGE = 20e-9
T_BIT = 1e-9
PRBS_BITS = 1024
LINE_N = ("bn0", "bn1", "bn2", "bn3", "bn4")
LINE_P = ("bp0", "bp1", "bp2", "bp3", "bp4")
# core port order (A, C, B, D inputs) on each line's taps, as in spice/mintx.spice
CORE0 = ("bn0", "bn1", "bn2", "bn3", "bn1", "bn2", "bn3", "bn4")
CORE1 = ("bp3", "bp4", "bp1", "bp2", "bp2", "bp3", "bp0", "bp1")
IDLE_SWING = 0.05
ISOLATED = [0, 0, 1, 0, 0, 0, 0, 0]


def whole_circuit():
    probes = " ".join(["v(out_load)", "v(out)"] + [f"v(xdut.{tap})" for tap in LINE_N + LINE_P])
    return deck("mintx model: whole circuit, one isolated one with pol low", fixture() + f"""
vpol pol_src 0 0
vdata data_src 0 pulse(0 {{vdd}} 19.96875n 62.5p 62.5p 437.5p 1u)
.save {probes}
.control
op
tran 2p 22.5n 18.9n
set wr_singlescale
set wr_vecnames
wrdata whole.txt {probes}
.endc""")


def pwl(t, v):
    pairs = [f"{0.0:.6g} {v[0]:.6g}"] + [f"{time:.6g} {value:.6g}" for time, value in zip(t, v)]
    return "pwl(\n+ " + "\n+ ".join(pairs) + ")"


def idle_levels(taps):
    """Line P's tap levels with pol low; a tap that moves means line P was not idle."""
    swing = np.ptp(taps[LINE_N[0]])
    levels = {}
    for tap in LINE_P:
        wave = taps[tap]
        if not np.ptp(wave) <= IDLE_SWING * swing:
            raise WaveformError(f"line P's tap {tap} moved by {np.ptp(wave) * 1e3:.0f} mV with pol low")
        levels[tap] = float(np.mean(wave))
    return levels


def core_replay(t, taps, levels):
    """Core 0 on the real load, replaying the whole circuit's line N taps, beside the idle core 1 of the top level."""
    replayed = "\n".join(f"v{tap} {tap} 0 {pwl(t, taps[tap])}" for tap in LINE_N)
    held = "\n".join(f"v{tap} {tap} 0 {levels[tap]:.6g}" for tap in LINE_P)
    return deck("mintx model: core on its tap waveforms", f"""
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

* vprobe reads the current that core 0 delivers into out
xcore0 {" ".join(CORE0)} iq_p0 iq_n0 core vdd 0 mintx_core
vprobe core out 0
xcore1 {" ".join(CORE1)} iq_p1 iq_n1 out vdd 0 mintx_core
xoutbias out vdd 0 mintx_outbias
cw_out0 out 0 4.5f
cw_out1 out 0 4.5f
cpad out 0 150f
ccouple out out_load 100p
rload out_load 0 50

.save i(vprobe) v(out) v(out_load)
.control
op
tran 2p 22.5n 0
set wr_singlescale
set wr_vecnames
wrdata core.txt i(vprobe) v(out) v(out_load)
.endc""")


def main():
    _, _, folder = environment()
    if not BINARY.exists():
        sys.exit(f"{BINARY} is missing: build it with make model")

    # transistors: the whole circuit, then core 0 on the same tap waveforms
    ngspice(folder, "whole", whole_circuit())
    columns = ["v(out_load)", "v(out)"] + [f"v(xdut.{tap})" for tap in LINE_N + LINE_P]
    t, load, _, *tap_waves = read_wrdata(folder / "whole.txt", columns)
    taps = dict(zip(LINE_N + LINE_P, tap_waves))
    levels = idle_levels(taps)
    ngspice(folder, "core", core_replay(t, taps, levels))
    t_core, current, out, core_load = read_wrdata(folder / "core.txt", ["i(vprobe)", "v(out)", "v(out_load)"])

    transistor = pulse_figures(t, load, T_EDGE)
    replay = pulse_figures(t_core, core_load, T_EDGE)

    params, pole_error, lobe_error = model_params(t_core, current, out, T_EDGE)

    params_path = folder / "model_params.txt"
    model.write_params(params_path, params)

    # model: one isolated one, then the PRBS record
    t_model, v_model = model.run(BINARY, params_path, ISOLATED, folder / "model_isolated.f64")
    isolated = pulse_figures(t_model, v_model, ISOLATED.index(1) * T_BIT)
    bits = prbs10(PRBS_BITS)
    t_prbs, v_prbs = model.run(BINARY, params_path, bits, folder / "model_prbs.f64")
    freq, psd = continuous_psd(t_prbs, v_prbs, T_BIT, 0.0, PRBS_BITS)
    lines_freq, lines = line_levels(t_prbs, v_prbs, T_BIT, 0.0, PRBS_BITS, f_max=12e9)
    mask, mask_freq = mask_margin(freq, psd)
    np.savetxt(folder / "psd.txt", np.column_stack([freq[:20000], psd[:20000]]), fmt="%.6g",
               header="frequency_hz psd_dbm_mhz (model, PRBS)")

    top = int(np.nanargmax(psd))
    error = abs(isolated["fpk_ghz"] - transistor["fpk_ghz"]) / transistor["fpk_ghz"] * 100
    print(f"psd_max_dbm_mhz = {psd[top]:.3f}")
    print(f"psd_max_ghz = {freq[top] / 1e9:.3f}")
    print(f"psd_margin_db = {PSD_LIMIT - psd[top]:.3f}")
    print(f"mask_margin_db = {mask:.3f}")
    print(f"mask_worst_ghz = {mask_freq / 1e9:.3f}")
    print(f"fpk_error_pct = {error:.3f}")
    print(f"fpk_model_ghz = {isolated['fpk_ghz']:.4f}")
    print(f"fpk_transistor_ghz = {transistor['fpk_ghz']:.4f}")
    print(f"fpk_replay_ghz = {replay['fpk_ghz']:.4f}")
    print(f"vpp_model_mv = {isolated['vpp_mv']:.1f}")
    print(f"vpp_transistor_mv = {transistor['vpp_mv']:.1f}")
    print(f"r_out_ohm = {params['r_ohm']:.2f}")
    print(f"c_out_ff = {params['c_f'] * 1e15:.1f}")
    print(f"pole_fit_error_pct = {pole_error * 100:.2f}")
    print(f"lobe_fit_error_pct = {lobe_error * 100:.2f}")
    for name in "abcd":
        print(f"lobe_{name}_delay_ps = {params[name + '_delay_s'] * 1e12:.2f}")
        print(f"lobe_{name}_rise_ps = {params[name + '_rise_s'] * 1e12:.2f}")
        print(f"lobe_{name}_fall_ps = {params[name + '_fall_s'] * 1e12:.2f}")
        print(f"lobe_{name}_amp_ma = {params[name + '_amp_a'] * 1e3:.3f}")
        print(f"lobe_{name}_shape = {params[name + '_shape']:.3f}")
    for frequency, level in zip(lines_freq, lines):
        print(f"line_{frequency / 1e9:.0f}ghz_dbm = {level:.2f}")


if __name__ == "__main__":
    try:
        main()
    except WaveformError as err:
        sys.exit(f"model bench: {err}")
