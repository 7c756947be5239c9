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
PER_BIT = 1000


@pytest.fixture(scope="module")
def binary(model_build):
    assert BINARY.is_file()
    return BINARY


def idle_lobes(c_f=0.6e-12, **lobe_a):
    params = {"step_s": STEP, "bit_s": T_BIT, "r_ohm": 50.0, "c_f": c_f}
    for set_name in model.SETS:
        for lobe in model.LOBES:
            params.update({f"{set_name}_{lobe}_delay_s": 400e-12, f"{set_name}_{lobe}_rise_s": 10e-12,
                           f"{set_name}_{lobe}_fall_s": 10e-12, f"{set_name}_{lobe}_amp_a": 0.0,
                           f"{set_name}_{lobe}_shape": 1.0})
    params.update({f"pos_a_{name}": value for name, value in lobe_a.items()})
    return params


def uneven_lobes(c_f=0.2e-12, centre=400e-12):
    """Lobes of unequal widths, heights and shapes, the negative set the positive one negated and reversed."""
    params = {"step_s": STEP, "bit_s": T_BIT, "r_ohm": 50.0, "c_f": c_f}
    positive = [(290e-12, 35e-12, 50e-12, 1.5e-3, 1.7), (360e-12, 45e-12, 60e-12, -4.2e-3, 2.0),
                (433e-12, 40e-12, 52e-12, 3.6e-3, 2.6), (505e-12, 38e-12, 70e-12, -2.4e-3, 1.2)]
    negative = [(2 * centre - delay, fall, rise, -amp, shape) for delay, rise, fall, amp, shape in reversed(positive)]
    for set_name, lobes in (("pos", positive), ("neg", negative)):
        for lobe, values in zip(model.LOBES, lobes):
            params.update({f"{set_name}_{lobe}_{field}": value for field, value in zip(model.LOBE_FIELDS, values)})
    return params


def lobe_current(params, set_name, t):
    current = np.zeros_like(t)
    for lobe in model.LOBES:
        delay, rise, fall, amp, shape = (params[f"{set_name}_{lobe}_{field}"] for field in model.LOBE_FIELDS)
        rising = (t > delay - rise) & (t <= delay)
        falling = (t > delay) & (t < delay + fall)
        phase = np.where(rising, (delay - t) / rise, np.where(falling, (t - delay) / fall, 1.0))
        base = np.cos(np.pi / 2 * phase)
        current += amp * np.clip(base, 0, None) ** shape
    return current


def numpy_model(params, holds):
    counts = [steps for steps, _, _ in holds]
    data = np.repeat([level for _, level, _ in holds], counts).astype(bool)
    pol = np.repeat([level for _, _, level in holds], counts)

    # each rising edge starts its own set's lobes, pol taken at the edge
    rising = data & ~np.concatenate([[False], data[:-1]])
    edges = np.flatnonzero(rising)
    current = np.zeros(data.size)
    for start, stop in zip(edges, list(edges[1:]) + [data.size]):
        age = params["step_s"] * np.arange(stop - start)
        current[start:stop] = lobe_current(params, model.SETS[pol[start]], age)

    # exact step of the pole for a held current, and v[0] = 0 before the first step
    ratio = params["step_s"] / (params["r_ohm"] * params["c_f"])
    v = lfilter([-params["r_ohm"] * np.expm1(-ratio)], [1, -np.exp(-ratio)], current)
    return np.concatenate([[0.0], v[:-1]])


def run_model(binary, folder, params, holds, name="out"):
    model.write_params(folder / f"{name}.txt", params)
    return model.run(binary, folder / f"{name}.txt", holds, folder / f"{name}.bin")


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
    t, v = model.run(binary, folder / "params.txt", model.ook_stimulus([0, 1, 0, 0], PER_BIT), folder / "pulse.bin")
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
    t, v = model.run(binary, folder / "params.txt", model.ook_stimulus(bits, PER_BIT), folder / "prbs.bin")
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
    result = subprocess.run([binary, cases / "model_params.txt", cases / "model_stim.txt", out],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout == "mintx_model: 2 rising edges, 4000 steps\n"
    v = np.fromfile(out, dtype="<f8")
    holds = model.read_stimulus(cases / "model_stim.txt", PER_BIT)
    expected = numpy_model(params, holds)
    assert len(v) == len(expected) == 4000

    peak = np.abs(expected).max()
    assert np.abs(v).max() == pytest.approx(peak, rel=1e-9)
    assert np.abs(v - expected).max() < 1e-9 * peak

    # each lobe's extremum, searched 30 ps either side of its delay
    for set_name, edge in (("pos", 1000), ("neg", 2500)):
        times = {}
        for trace, label in ((v, "model"), (expected, "numpy")):
            times[label] = []
            for lobe in model.LOBES:
                centre = edge + int(round(params[f"{set_name}_{lobe}_delay_s"] / STEP))
                window = np.sign(params[f"{set_name}_{lobe}_amp_a"]) * trace[centre - 30:centre + 31]
                assert window.max() > 0.2 * peak
                times[label].append(centre - 30 + int(window.argmax()))
        assert times["model"] == times["numpy"]
        delays = np.round([params[f"{set_name}_{lobe}_delay_s"] / STEP for lobe in model.LOBES])
        lag = np.array(times["model"]) - edge - delays
        assert np.all((lag >= 0) & (lag < 15))

    # the pole's tail runs on past the last lobe
    assert v[-1] != 0


def test_edges_off_the_bit_grid(binary, tmp_path):
    params = uneven_lobes()
    # an edge at step 0, data held high over two bits, pol moved while a pulse runs and edges
    # exactly bit_s apart
    holds = [(317, 1, 0), (1683, 1, 0), (1234, 0, 1), (200, 1, 1), (150, 1, 0), (650, 0, 0), (411, 1, 0),
             (589, 0, 1), (1000, 1, 1), (1777, 0, 1)]
    t, v = run_model(binary, tmp_path, params, holds)
    expected = numpy_model(params, holds)
    assert len(v) == len(expected) == sum(steps for steps, _, _ in holds)
    peak = np.abs(expected).max()
    assert peak > 0.05
    assert np.abs(v - expected).max() < 1e-9 * peak

    # pol moved after the edge leaves the pulse as it is
    steady = [(2000, 0, 1), (500, 1, 1), (1500, 0, 1)]
    moved = [(2000, 0, 1), (1, 1, 1), (499, 1, 0), (700, 0, 1), (800, 0, 0)]
    assert np.array_equal(run_model(binary, tmp_path, params, steady)[1], run_model(binary, tmp_path, params, moved)[1])


def test_nothing_before_the_first_edge(binary, tmp_path):
    params = uneven_lobes()
    _, v = run_model(binary, tmp_path, params, [(1500, 0, 1), (700, 1, 1), (800, 0, 0)])
    assert not v[:1501].any() and np.abs(v[1501:]).max() > 0.05


def test_negative_set_reverses_the_current(binary, tmp_path):
    # a pole far shorter than a step gives v = R*i one step late
    centre = 400
    params = uneven_lobes(c_f=1e-18, centre=centre * STEP)
    _, v = run_model(binary, tmp_path, params, [(300, 0, 0), (500, 1, 0), (900, 0, 1), (500, 1, 1), (1800, 0, 1)])
    positive = v[301:301 + PER_BIT] / params["r_ohm"]
    negative = v[1701:1701 + PER_BIT] / params["r_ohm"]
    peak = np.abs(positive).max()
    assert peak == pytest.approx(4.2e-3, rel=1e-3)
    assert np.abs(negative - lobe_current(params, "neg", STEP * np.arange(PER_BIT))).max() < 1e-12 * peak
    assert np.abs(negative[:2 * centre + 1] + positive[2 * centre::-1]).max() < 1e-9 * peak
    assert not positive[2 * centre + 1:].any() and not negative[2 * centre + 1:].any()

    # the pulse is uneven, so reversal is a real test
    assert np.abs(negative + positive).max() > 0.1 * peak


def test_stimulus_helpers():
    assert model.ook_stimulus([1, 1, 0, 1, 0], 1000) == [(500, 1, 0), (500, 0, 0), (500, 1, 0), (1500, 0, 0),
                                                           (500, 1, 0), (1500, 0, 0)]
    holds = model.bpsk_stimulus([1, 0, 0, 1], 1000)
    assert holds == [(500, 1, 0), (500, 0, 1), (500, 1, 1), (500, 0, 1), (500, 1, 1), (500, 0, 0), (500, 1, 0),
                     (500, 0, 0)]

    # pol moves only as data falls, so it is settled before the next rising edge
    for before, after in zip(holds, holds[1:]):
        assert before[2] == after[2] or (before[1], after[1]) == (1, 0)
    with pytest.raises(model.ModelError, match="0 and 1"):
        model.ook_stimulus([0, 2], 1000)


def test_bpsk_fires_both_sets(binary, tmp_path):
    params = uneven_lobes(c_f=1e-18)
    bits = [1, 0, 0, 1, 1, 0]
    holds = model.bpsk_stimulus(bits, PER_BIT)
    _, v = run_model(binary, tmp_path, params, holds)
    expected = numpy_model(params, holds)
    assert np.abs(v - expected).max() < 1e-9 * np.abs(expected).max()

    # each bit carries its own set's current, one step late through the fast pole
    age = STEP * np.arange(PER_BIT - 1)
    for index, bit in enumerate(bits):
        current = v[index * PER_BIT + 1:(index + 1) * PER_BIT] / params["r_ohm"]
        assert np.abs(current - lobe_current(params, "pos" if bit else "neg", age)).max() < 1e-12


@pytest.mark.parametrize("params, message", [
    ("model_absent.txt", r"model_absent\.txt: cannot read \(No such file"),
    ("model_garbled.txt", r"model_garbled\.txt:11: pos_a_amp_a value 'abc' is not a number"),
    ("model_missing_name.txt", r"model_missing_name\.txt: missing c_f$"),
    ("model_unknown_name.txt", r"model_unknown_name\.txt:56: unknown name 'pos_e_amp_a'"),
    ("model_negative_width.txt", r"model_negative_width\.txt:40: neg_b_fall_s must be > 0"),
    ("model_late_lobe.txt", r"model_late_lobe\.txt:50: lobe neg_d ends at 1\.02e-09 s, after bit_s 1e-09 s"),
])
def test_bad_params_fail(binary, cases, tmp_path, params, message):
    assert not (cases / "model_absent.txt").exists()
    result = subprocess.run([binary, cases / params, cases / "model_stim.txt", tmp_path / "out.bin"],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("mintx_model: ")
    assert re.search(message, lines[0]), lines[0]
    assert not (tmp_path / "out.bin").exists()

    # the Python reader must agree word for word
    with pytest.raises(model.ModelError) as error:
        model.read_params(cases / params)
    assert lines[0] == f"mintx_model: {error.value}"


@pytest.mark.parametrize("stimulus, message", [
    ("model_stim_absent.txt", r"model_stim_absent\.txt: cannot read \(No such file"),
    ("model_stim_pol_two.txt", r"model_stim_pol_two\.txt:3: pol '2' is not 0 or 1"),
    ("model_stim_text.txt", r"model_stim_text\.txt:3: data 'x' is not 0 or 1"),
    ("model_stim_short.txt", r"model_stim_short\.txt:2: expected steps, data and pol, found 2 fields"),
    ("model_stim_zero.txt", r"model_stim_zero\.txt:2: steps '0' is not a positive whole number"),
    ("model_stim_negative.txt", r"model_stim_negative\.txt:2: steps '-500' is not a positive whole number"),
    ("model_stim_close.txt", r"model_stim_close\.txt:5: rising edge 900 steps after the one before, "
                             r"bit_s is 1000 steps"),
    ("model_stim_empty.txt", r"model_stim_empty\.txt: no steps$"),
])
def test_bad_stimulus_fails(binary, cases, tmp_path, stimulus, message):
    assert not (cases / "model_stim_absent.txt").exists()
    result = subprocess.run([binary, cases / "model_params.txt", cases / stimulus, tmp_path / "out.bin"],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert re.search(f"^mintx_model: .*{message}", lines[0]), lines[0]
    assert not (tmp_path / "out.bin").exists()

    with pytest.raises(model.ModelError) as error:
        model.read_stimulus(cases / stimulus, PER_BIT)
    assert lines[0] == f"mintx_model: {error.value}"


@pytest.mark.parametrize("holds, message", [
    ([(500, 2, 0)], r"\.stim:1: data '2' is not 0 or 1"),
    ([(500, 0, 0), (500.0, 1, 0)], r"\.stim:2: steps '500\.0' is not a positive whole number"),
    ([(500, 1, 0), (499, 0, 0), (500, 1, 1)], r"\.stim:3: rising edge 999 steps after"),
    ([(500, 1)], r"\.stim:1: expected steps, data and pol, found 2 fields"),
    ([], r"\.stim: no steps"),
    ([500, 1, 0], r"a sequence of \(steps, data, pol\)"),
])
def test_run_checks_the_stimulus(binary, cases, tmp_path, holds, message):
    with pytest.raises(model.ModelError, match=message):
        model.run(binary, cases / "model_params.txt", holds, tmp_path / "out.bin")
    assert not (tmp_path / "out.bin").exists()


def test_unwritable_output_fails(binary, cases, tmp_path):
    blocked = tmp_path / "out.bin"
    blocked.mkdir()
    with pytest.raises(model.ModelError, match="exited with 2: .*out.bin: cannot write"):
        model.run(binary, cases / "model_params.txt", [(500, 1, 0), (500, 0, 0)], blocked)


def transistor_case(cases, name, t_edge):
    t, current, out, load = np.loadtxt(cases / name, unpack=True)
    params, pole_error, lobe_error = model_params(t, current, out, t_edge)
    assert pole_error < 0.02 and lobe_error < 0.05
    return params, t, load


def test_model_matches_its_transistor_pulses(binary, cases, tmp_path):
    positive, t_pos, load_pos = transistor_case(cases, "model_core_tt.txt", replay.T_POS)
    negative, t_neg, load_neg = transistor_case(cases, "model_core_neg_tt.txt", replay.T_NEG)
    params = replay.both_sets(positive, negative)
    model.write_params(tmp_path / "params.txt", params)
    assert [params[f"neg_{lobe}_amp_a"] > 0 for lobe in model.LOBES] == [False, True, False, True]

    # the agreement rows: spectral peak within 5% of the transistors' for each polarity
    for pol, t, load, t_edge in ((0, t_pos, load_pos, replay.T_POS), (1, t_neg, load_neg, replay.T_NEG)):
        polarity = 1 - 2 * pol
        t_model, v_model = model.run(binary, tmp_path / "params.txt", replay.isolated(PER_BIT, pol),
                                     tmp_path / "pulse.bin")
        built = pulse_figures(t_model, v_model, replay.ISOLATED_BIT * T_BIT, polarity)
        transistor = pulse_figures(t, load, t_edge, polarity)
        assert built["lobe_signs_ok"] == transistor["lobe_signs_ok"] == 1
        assert abs(built["fpk_ghz"] / transistor["fpk_ghz"] - 1) < 0.05


def test_bench_params_file_gives_both_pulses(binary, cases, tmp_path):
    path = cases / "model_params_tt.txt"
    assert path.read_text().startswith("# generated by benches/model.py at tt on commit ")
    params = model.read_params(path)
    for pol, polarity in ((0, 1), (1, -1)):
        t, v = model.run(binary, path, replay.isolated(model.steps_per_bit(params), pol), tmp_path / "pulse.bin")
        figures = pulse_figures(t, v, replay.ISOLATED_BIT * T_BIT, polarity)
        assert figures["lobe_signs_ok"] == 1
        assert 5 < figures["fpk_ghz"] < 8


def idle_taps(bump_tap=None, bump=0.0, driven=replay.LINE_N, held=replay.LINE_P):
    t = np.linspace(19e-9, 22e-9, 3001)
    taps = {tap: np.clip((t - 20e-9 - 70e-12 * index) / 20e-12, 0, 1) * 1.2 for index, tap in enumerate(driven)}
    for tap, level in zip(held, (1.2, 0.0, 1.2, 0.0, 1.2)):
        taps[tap] = np.full_like(t, level)
    if bump_tap:
        taps[bump_tap] = taps[bump_tap] + bump * np.exp(-((t - 20.3e-9) / 50e-12) ** 2)
    return taps


def test_idle_line_levels_are_held():
    levels = replay.idle_levels(idle_taps("bp3", 0.03), replay.LINE_P, replay.LINE_N)
    assert levels["bp0"] == pytest.approx(1.2) and levels["bp4"] == pytest.approx(1.2)
    assert levels["bp1"] == pytest.approx(0.0, abs=1e-3) and levels["bp3"] == pytest.approx(0.0, abs=1e-3)
    levels = replay.idle_levels(idle_taps(driven=replay.LINE_P, held=replay.LINE_N), replay.LINE_N, replay.LINE_P)
    assert list(levels) == list(replay.LINE_N) and levels["bn2"] == pytest.approx(1.2)


@pytest.mark.parametrize("tap, bump", [("bp0", -0.1), ("bp3", 0.1), ("bp2", np.nan)])
def test_idle_line_that_moves_fails(tap, bump):
    with pytest.raises(WaveformError, match=f"line P's tap {tap} moved .* while line N fired"):
        replay.idle_levels(idle_taps(tap, bump), replay.LINE_P, replay.LINE_N)


def test_idle_line_n_that_moves_fails():
    taps = idle_taps("bn1", 0.1, driven=replay.LINE_P, held=replay.LINE_N)
    with pytest.raises(WaveformError, match="line N's tap bn1 moved .* while line P fired"):
        replay.idle_levels(taps, replay.LINE_N, replay.LINE_P)


def test_replay_wires_both_cores_as_the_top_level(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path / name))
    t = np.linspace(19e-9, 22e-9, 3001)
    taps = idle_taps()
    waves = {tap: taps[tap] for tap in replay.LINE_N}
    levels = replay.idle_levels(taps, replay.LINE_P, replay.LINE_N)
    text = replay.core_replay("core", t, waves, levels, 0, 18.9e-9, 22.5e-9)
    assert "xcore0 bn0 bn1 bn2 bn3 bn1 bn2 bn3 bn4 iq_p0 iq_n0 core vdd 0 mintx_core" in text
    assert "xcore1 bp3 bp4 bp1 bp2 bp2 bp3 bp0 bp1 iq_p1 iq_n1 out vdd 0 mintx_core" in text
    assert "vbp1 bp1 0 0\n" in text and "vbp4 bp4 0 1.2\n" in text and "vbn0 bn0 0 pwl(" in text
    assert "tran 2p 2.25e-08 1.89e-08\n" in text and "wrdata core.txt " in text

    taps = idle_taps(driven=replay.LINE_P, held=replay.LINE_N)
    waves = {tap: taps[tap] for tap in replay.LINE_P}
    levels = replay.idle_levels(taps, replay.LINE_N, replay.LINE_P)
    text = replay.core_replay("core_neg", t, waves, levels, 1, 21.9e-9, 25.5e-9)
    assert "xcore0 bn0 bn1 bn2 bn3 bn1 bn2 bn3 bn4 iq_p0 iq_n0 out vdd 0 mintx_core" in text
    assert "xcore1 bp3 bp4 bp1 bp2 bp2 bp3 bp0 bp1 iq_p1 iq_n1 core vdd 0 mintx_core" in text
    assert "vbn1 bn1 0 0\n" in text and "vbn4 bn4 0 1.2\n" in text and "vbp0 bp0 0 pwl(" in text
    assert "wrdata core_neg.txt " in text

    top = (ROOT / "spice/mintx.spice").read_text()
    assert "xcore0 bn0 bn1 bn2 bn3 bn1 bn2 bn3 bn4 iq_p0 iq_n0 out vdd vss mintx_core" in top
    assert "xcore1 bp3 bp4 bp1 bp2 bp2 bp3 bp0 bp1 iq_p1 iq_n1 out vdd vss mintx_core" in top
