import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

from benches import model as replay
from mintx import model
from mintx.lobes import model_params
from mintx.psd import analytic_psd, continuous_psd, prbs10
from mintx.pulse import pulse_figures
from mintx.waveform import WaveformError

ROOT = Path(__file__).parent.parent
BINARY = ROOT / "build/model/mintx_model"
STEP = 1e-12
T_BIT = 1e-9


@pytest.fixture(scope="module")
def binary():
    # An outer make's job server is not open to this one, so its flags are dropped.
    env = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "-s", "-j2", "-f", "model/model.mk", "model"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert BINARY.is_file()
    return BINARY


def idle_lobes(**lobe_a):
    params = {"step_s": STEP, "bit_s": T_BIT, "r_ohm": 50.0, "c_f": 0.6e-12}
    for lobe in "abcd":
        params.update({f"{lobe}_delay_s": 400e-12, f"{lobe}_rise_s": 10e-12, f"{lobe}_fall_s": 10e-12,
                       f"{lobe}_amp_a": 0.0, f"{lobe}_shape": 1.0})
    params.update({f"a_{name}": value for name, value in lobe_a.items()})
    return params


def numpy_pulse(params, bits):
    steps = int(round(params["bit_s"] / params["step_s"]))
    t = params["step_s"] * np.arange(steps)
    current = np.zeros(steps)
    for lobe in "abcd":
        delay, rise, fall, amp, shape = (params[f"{lobe}_{field}"] for field in model.LOBE_FIELDS)
        rising = (t > delay - rise) & (t <= delay)
        falling = (t > delay) & (t < delay + fall)
        phase = np.where(rising, (delay - t) / rise, np.where(falling, (t - delay) / fall, 1.0))
        base = np.cos(np.pi / 2 * phase)
        current += amp * np.clip(base, 0, None) ** shape
    current = np.kron(bits, current)

    # exact step of the pole for a held current, and v[0] = 0 before the first step
    ratio = params["step_s"] / (params["r_ohm"] * params["c_f"])
    v = lfilter([-params["r_ohm"] * np.expm1(-ratio)], [1, -np.exp(-ratio)], current)
    return np.concatenate([[0.0], v[:-1]])


@pytest.fixture(scope="module")
def hann(binary, tmp_path_factory):
    folder = tmp_path_factory.mktemp("hann")
    width, amp, delay = 50e-12, 10e-3, 300e-12
    params = idle_lobes(delay_s=delay, rise_s=width, fall_s=width, amp_a=amp, shape=2.0)
    model.write_params(folder / "params.txt", params)
    assert model.read_params(folder / "params.txt") == params
    return folder, params, width, amp, delay


def test_hann_pulse_area_and_peak(binary, hann):
    folder, params, width, amp, delay = hann
    t, v = model.run(binary, folder / "params.txt", [0, 1, 0, 0], folder / "pulse.bin")
    assert len(t) == len(v) == 4000 and t[1] == STEP
    assert not v[:1000].any()

    # a squared half cosine of half-width h carries amp*h, and the pole's gain at DC is R
    assert v.sum() * STEP == pytest.approx(params["r_ohm"] * amp * width, rel=1e-6)

    # the pole delays the peak by a few steps and trims it
    tau = params["r_ohm"] * params["c_f"]
    top = int(v.argmax()) - 1000
    assert delay / STEP < top < (delay + tau) / STEP
    assert 0.6 * params["r_ohm"] * amp < v.max() < params["r_ohm"] * amp


def test_hann_psd_matches_its_spectrum(binary, hann):
    folder, params, width, amp, _ = hann
    bits = prbs10(1023)
    t, v = model.run(binary, folder / "params.txt", bits, folder / "prbs.bin")
    freq, psd = continuous_psd(t, v, T_BIT, 0.0, len(bits))

    # a Hann pulse of half-width h has the spectrum amp*h*sinc(2fh)/(1 - (2fh)^2), whose first
    # null is at 1/h (20 GHz), far above the band
    band = (freq > 0.5e9) & (freq < 8e9)
    centre = freq[band] + 0.5e6
    tau = params["r_ohm"] * params["c_f"]
    shape = np.sinc(2 * centre * width) / (1 - (2 * centre * width) ** 2)
    spectrum = params["r_ohm"] * amp * width * shape / np.sqrt(1 + (2 * np.pi * centre * tau) ** 2)
    expected = analytic_psd(spectrum, bits.mean(), T_BIT)
    assert np.abs(psd[band] - expected).max() < 0.5


def test_four_lobes_of_shape_two(binary, cases, tmp_path):
    params = model.read_params(cases / "model_params.txt")
    out = tmp_path / "pulse.bin"
    result = subprocess.run([binary, cases / "model_params.txt", cases / "model_bits.txt", out],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "mintx_model: 3 bits, 3000 steps\n"
    v = np.fromfile(out, dtype="<f8")
    expected = numpy_pulse(params, [0, 1, 0])
    assert len(v) == len(expected) == 3000

    peak = np.abs(expected).max()
    assert np.abs(v).max() == pytest.approx(peak, rel=1e-9)
    assert np.abs(v - expected).max() < 1e-9 * peak

    # each lobe's extremum, searched 30 ps either side of its delay
    times = {}
    for trace, label in ((v, "model"), (expected, "numpy")):
        times[label] = []
        for lobe, sign in zip("abcd", (1, -1, 1, -1)):
            centre = 1000 + int(round(params[f"{lobe}_delay_s"] / STEP))
            window = sign * trace[centre - 30:centre + 31]
            assert window.max() > 0.2 * peak
            times[label].append(centre - 30 + int(window.argmax()))
    assert times["model"] == times["numpy"]
    lag = np.array(times["model"]) - 1000 - np.round([params[f"{lobe}_delay_s"] / STEP for lobe in "abcd"])
    assert np.all((lag >= 0) & (lag < 15))

    # the pole's tail runs on into the next bit, which is a zero
    assert v[2000] != 0


@pytest.mark.parametrize("params, bits, message", [
    ("model_absent.txt", "model_bits.txt", r"model_absent\.txt: cannot read \(No such file"),
    ("model_garbled.txt", "model_bits.txt", r"model_garbled\.txt:10: a_amp_a value 'abc' is not a number"),
    ("model_missing_name.txt", "model_bits.txt", r"model_missing_name\.txt: missing c_f$"),
    ("model_unknown_name.txt", "model_bits.txt", r"model_unknown_name\.txt:31: unknown name 'e_amp_a'"),
    ("model_negative_width.txt", "model_bits.txt", r"model_negative_width\.txt:15: b_fall_s must be > 0"),
    ("model_params.txt", "model_bits_two.txt", r"model_bits_two\.txt:3: '2' is not a bit"),
])
def test_bad_inputs_fail(binary, cases, tmp_path, params, bits, message):
    assert not (cases / "model_absent.txt").exists()
    result = subprocess.run([binary, cases / params, cases / bits, tmp_path / "out.bin"],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("mintx_model: ")
    assert re.search(message, lines[0]), lines[0]

    # the Python reader must agree word for word
    if bits == "model_bits.txt":
        with pytest.raises(model.ModelError) as error:
            model.read_params(cases / params)
        assert lines[0] == f"mintx_model: {error.value}"


def test_unwritable_output_fails(binary, cases, tmp_path):
    blocked = tmp_path / "out.bin"
    blocked.mkdir()
    with pytest.raises(model.ModelError, match="exited with 2: .*out.bin: cannot write"):
        model.run(binary, cases / "model_params.txt", [1, 0], blocked)


def test_model_matches_its_transistor_pulse(binary, cases, tmp_path):
    t, current, out, load = np.loadtxt(cases / "model_core_tt.txt", unpack=True)
    params, pole_error, lobe_error = model_params(t, current, out, 20e-9)
    assert pole_error < 0.02 and lobe_error < 0.05
    model.write_params(tmp_path / "params.txt", params)

    # the agreement row: spectral peak within 5% of the transistors'
    bits = [0, 0, 1, 0, 0, 0]
    t_model, v_model = model.run(binary, tmp_path / "params.txt", bits, tmp_path / "pulse.bin")
    built = pulse_figures(t_model, v_model, bits.index(1) * T_BIT)
    transistor = pulse_figures(t, load, 20e-9)
    assert abs(built["fpk_ghz"] / transistor["fpk_ghz"] - 1) < 0.05


def idle_taps(bump_tap=None, bump=0.0):
    t = np.linspace(19e-9, 22e-9, 3001)
    taps = {tap: np.clip((t - 20e-9 - 70e-12 * index) / 20e-12, 0, 1) * 1.2
            for index, tap in enumerate(replay.LINE_N)}
    for tap, level in zip(replay.LINE_P, (1.2, 0.0, 1.2, 0.0, 1.2)):
        taps[tap] = np.full_like(t, level)
    if bump_tap:
        taps[bump_tap] = taps[bump_tap] + bump * np.exp(-((t - 20.3e-9) / 50e-12) ** 2)
    return taps


def test_idle_line_levels_are_held():
    levels = replay.idle_levels(idle_taps("bp3", 0.03))
    assert levels["bp0"] == pytest.approx(1.2) and levels["bp4"] == pytest.approx(1.2)
    assert levels["bp1"] == pytest.approx(0.0, abs=1e-3) and levels["bp3"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("tap, bump", [("bp0", -0.1), ("bp3", 0.1), ("bp2", np.nan)])
def test_idle_line_that_moves_fails(tap, bump):
    with pytest.raises(WaveformError, match=f"tap {tap} moved"):
        replay.idle_levels(idle_taps(tap, bump))


def test_replay_wires_both_cores_as_the_top_level(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path / name))
    taps = idle_taps()
    text = replay.core_replay(np.linspace(19e-9, 22e-9, 3001), taps, replay.idle_levels(taps))
    assert "xcore0 bn0 bn1 bn2 bn3 bn1 bn2 bn3 bn4 iq_p0 iq_n0 core vdd 0 mintx_core" in text
    assert "xcore1 bp3 bp4 bp1 bp2 bp2 bp3 bp0 bp1 iq_p1 iq_n1 out vdd 0 mintx_core" in text
    assert "vbp1 bp1 0 0\n" in text and "vbp4 bp4 0 1.2\n" in text
    top = (ROOT / "spice/mintx.spice").read_text()
    assert "xcore0 bn0 bn1 bn2 bn3 bn1 bn2 bn3 bn4 iq_p0 iq_n0 out vdd vss mintx_core" in top
    assert "xcore1 bp3 bp4 bp1 bp2 bp2 bp3 bp0 bp1 iq_p1 iq_n1 out vdd vss mintx_core" in top
