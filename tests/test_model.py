import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import lfilter

from mintx import model
from mintx.psd import analytic_psd, continuous_psd, prbs10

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
        base = np.where(rising, 1 - (delay - t) / rise, np.where(falling, 1 - (t - delay) / fall, 0.0))
        current += amp * np.clip(base, 0, None) ** shape
    current = np.kron(bits, current)

    # exact step of the pole for a held current, and v[0] = 0 before the first step
    ratio = params["step_s"] / (params["r_ohm"] * params["c_f"])
    v = lfilter([-params["r_ohm"] * np.expm1(-ratio)], [1, -np.exp(-ratio)], current)
    return np.concatenate([[0.0], v[:-1]])


@pytest.fixture(scope="module")
def triangle(binary, tmp_path_factory):
    folder = tmp_path_factory.mktemp("triangle")
    width, amp, delay = 50e-12, 10e-3, 300e-12
    params = idle_lobes(delay_s=delay, rise_s=width, fall_s=width, amp_a=amp)
    model.write_params(folder / "params.txt", params)
    assert model.read_params(folder / "params.txt") == params
    return folder, params, width, amp, delay


def test_triangle_pulse_is_closed_form(binary, triangle):
    folder, params, width, amp, delay = triangle
    t, v = model.run(binary, folder / "params.txt", [0, 1, 0], folder / "pulse.bin")
    assert len(t) == len(v) == 3000 and t[1] == STEP
    assert not v[:1000].any()

    # response of R parallel to C to a unit ramp of current from t = 0, over R
    r, tau = params["r_ohm"], params["r_ohm"] * params["c_f"]

    def ramp(time):
        time = np.clip(time, 0, None)
        return time + tau * np.expm1(-time / tau)

    # The model holds each step's current over the step, which is the triangle half a step late plus a
    # sawtooth of +-amp*dt/(2 width) with no mean. The pole passes about dt/(4 tau) of that sawtooth, and
    # the tolerance allows four times as much.
    late = t - T_BIT - STEP / 2
    slope = amp / width
    expected = r * slope * (ramp(late - delay + width) - 2 * ramp(late - delay) + ramp(late - delay - width))
    tolerance = r * amp * STEP / (2 * width) * STEP / tau
    assert np.abs(v - expected).max() < tolerance
    assert v.max() > 500 * tolerance


def test_triangle_psd_matches_its_spectrum(binary, triangle):
    folder, params, width, amp, _ = triangle
    bits = prbs10(1023)
    t, v = model.run(binary, folder / "params.txt", bits, folder / "prbs.bin")
    freq, psd = continuous_psd(t, v, T_BIT, 0.0, len(bits))

    # the band stays clear of the sinc nulls at multiples of 1/width (20 GHz)
    band = (freq > 0.5e9) & (freq < 8e9)
    centre = freq[band] + 0.5e6
    tau = params["r_ohm"] * params["c_f"]
    spectrum = params["r_ohm"] * amp * width * np.sinc(centre * width) ** 2 / np.sqrt(1 + (2 * np.pi * centre * tau) ** 2)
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
