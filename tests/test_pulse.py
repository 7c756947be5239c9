import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import PEAK_FREQUENCY, fifth_derivative, triangle_lobes, write_wrdata
from mintx.pulse import pulse_figures, pulse_match
from mintx.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
EDGE = 2e-9
CENTRE = EDGE + 0.35e-9
T = np.arange(0, 6e-9, 1e-12)


def analytic_level_db(ratio):
    # fifth-derivative Gaussian spectrum relative to its peak, at f = ratio * fp
    return 100 * np.log10(ratio) - 2.5 * (ratio ** 2 - 1) * 20 / np.log(10)


@pytest.fixture(scope="module")
def gaussian_figures():
    return pulse_figures(T, 0.4 + fifth_derivative(T, CENTRE), EDGE)


def test_peak_frequency(gaussian_figures):
    assert gaussian_figures["fpk_ghz"] == pytest.approx(PEAK_FREQUENCY / 1e9, rel=0.01)


def test_band_edges(gaussian_figures):
    fp = PEAK_FREQUENCY / 1e9
    assert gaussian_figures["f10_lo_ghz"] == pytest.approx(0.565 * fp, rel=0.02)
    assert gaussian_figures["f10_hi_ghz"] == pytest.approx(1.515 * fp, rel=0.02)
    width = gaussian_figures["f10_hi_ghz"] - gaussian_figures["f10_lo_ghz"]
    assert gaussian_figures["bw10_mhz"] == pytest.approx(1e3 * width)


def test_low_band_rejection(gaussian_figures):
    expected = -analytic_level_db(3.1e9 / PEAK_FREQUENCY)
    assert gaussian_figures["lf_reject_db"] == pytest.approx(expected, abs=0.1)


def test_amplitude_and_quiet_tail(gaussian_figures):
    assert gaussian_figures["vpp_mv"] == pytest.approx(300, abs=0.5)
    assert gaussian_figures["ring_pct"] < 0.1


def test_triangle_lobes():
    # lobes 100 ps apart do not overlap, so each half-width is its half-base
    v = triangle_lobes(T, EDGE + 0.2e-9, spacing=100e-12, half_base=48e-12)
    figures = pulse_figures(T, v, EDGE)
    assert [figures[f"lobe_{name}_mv"] for name in "abcd"] == pytest.approx([82.5, -150, 150, -82.5], abs=0.1)
    assert [figures[f"hw_{name}_ps"] for name in "abcd"] == pytest.approx([48] * 4, abs=0.5)
    assert [figures[f"t_{name}_ps"] for name in "abcd"] == pytest.approx([200, 300, 400, 500], abs=0.5)
    assert figures["outer_inner_ratio"] == pytest.approx(0.55, abs=0.001)
    assert figures["lobe_signs_ok"] == 1


def test_unequal_outer_lobes_in_both_orders():
    for amplitudes in ((0.4, -1, 1, -0.7), (0.7, -1, 1, -0.4)):
        v = triangle_lobes(T, EDGE + 0.2e-9, amplitudes=amplitudes)
        figures = pulse_figures(T, v, EDGE)
        assert figures["lobe_a_mv"] == pytest.approx(150 * amplitudes[0], abs=0.1)
        assert figures["lobe_d_mv"] == pytest.approx(150 * amplitudes[3], abs=0.1)
        assert figures["outer_inner_ratio"] == pytest.approx(0.55, abs=0.001)


def test_flipped_pulse_fails_sign_check():
    figures = pulse_figures(T, -triangle_lobes(T, EDGE + 0.2e-9), EDGE)
    assert figures["lobe_signs_ok"] == 0
    assert figures["lobe_a_mv"] < 0


def test_single_lobe_fails():
    v = 0.15 * np.exp(-((T - CENTRE) / 50e-12) ** 2)
    with pytest.raises(WaveformError, match="found 1 lobes"):
        pulse_figures(T, v, EDGE)


def test_ringing():
    start = CENTRE + 0.75e-9
    tail = np.where((T > start) & (T < start + 2e-9), 0.15 * 0.15 * np.sin(2 * np.pi * 2e9 * (T - start)), 0)
    figures = pulse_figures(T, fifth_derivative(T, CENTRE) + tail, EDGE)
    assert figures["ring_pct"] == pytest.approx(15, abs=1)


def test_second_hump_sets_low_edge():
    hump = 0.03 * np.cos(2 * np.pi * 2e9 * (T - CENTRE)) * np.exp(-((T - CENTRE) / 200e-12) ** 2 / 2)
    figures = pulse_figures(T, fifth_derivative(T, CENTRE) + hump, EDGE)
    assert figures["fpk_ghz"] == pytest.approx(PEAK_FREQUENCY / 1e9, rel=0.02)
    assert figures["f10_lo_ghz"] < 3.1
    assert figures["lf_reject_db"] < 10


def test_truncated_records_fail():
    v = fifth_derivative(T, CENTRE)
    inside = T < EDGE + 0.3e-9
    with pytest.raises(WaveformError, match="truncated"):
        pulse_figures(T[inside], v[inside], EDGE)
    short = T < CENTRE + 1.2e-9
    with pytest.raises(WaveformError, match="truncated"):
        pulse_figures(T[short], v[short], EDGE)
    late = T > EDGE - 0.5e-9
    with pytest.raises(WaveformError, match="truncated"):
        pulse_figures(T[late], v[late], EDGE)


def test_garbled_arrays_fail():
    v = fifth_derivative(T, CENTRE)
    with pytest.raises(WaveformError, match="NaN"):
        pulse_figures(T, np.where(T > CENTRE, np.nan, v), EDGE)
    with pytest.raises(WaveformError, match="does not increase"):
        pulse_figures(T[::-1], v, EDGE)
    with pytest.raises(WaveformError, match="shape"):
        pulse_figures(T, v[:-1], EDGE)


def test_pulse_cut_by_spectrum_window_fails():
    step = np.where(T > EDGE + 1.2e-9, 0.3 * 0.15, 0)
    with pytest.raises(WaveformError, match="cut"):
        pulse_figures(T, fifth_derivative(T, CENTRE) + step, EDGE)


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "mintx.pulse"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_main_prints_figures(tmp_path):
    coarse = T[::2]
    write_wrdata(tmp_path / "pulse.txt", coarse, {"v(out_load)": 0.6 + triangle_lobes(coarse, EDGE + 0.2e-9)})
    (tmp_path / "pulse_edge.txt").write_text(f"t_edge = {EDGE:.6e}\n")
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    names = [line.split(" = ")[0] for line in lines]
    assert names[:7] == ["vpp_mv", "ring_pct", "fpk_ghz", "f10_lo_ghz", "f10_hi_ghz", "bw10_mhz", "lf_reject_db"]
    assert names[-2:] == ["outer_inner_ratio", "lobe_signs_ok"]
    assert all(np.isfinite(float(line.split(" = ")[1])) for line in lines)
    assert "lobe_signs_ok = 1" in lines


@pytest.mark.parametrize("pulse, edge", [
    ("nan_value.txt", None), ("time_backwards.txt", None), ("other_column.txt", None),
    ("empty.txt", None), (None, "edge_garbled.txt"), (None, "absent.txt"),
])
def test_main_fails_on_bad_input(tmp_path, cases, pulse, edge):
    coarse = T[::2]
    write_wrdata(tmp_path / "pulse.txt", coarse, {"v(out_load)": triangle_lobes(coarse, EDGE + 0.2e-9)})
    (tmp_path / "pulse_edge.txt").write_text(f"t_edge = {EDGE:.6e}\n")
    if pulse:
        (tmp_path / "pulse.txt").write_text((cases / pulse).read_text())
    if edge:
        (tmp_path / "pulse_edge.txt").unlink()
        if (cases / edge).exists():
            (tmp_path / "pulse_edge.txt").write_text((cases / edge).read_text())
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("pulse: ")


def test_late_pulse_keeps_its_lobes():
    # a pulse fired late, as by a return edge, keeps its last lobe past 1 ns
    figures = pulse_figures(T, triangle_lobes(T, EDGE + 0.8e-9), EDGE)
    assert figures["t_d_ps"] == pytest.approx(1007, abs=2)
    assert figures["lobe_signs_ok"] == 1


def two_pulses(second_sign, shift=0.0):
    first = triangle_lobes(T, EDGE + 0.2e-9)
    second = second_sign * triangle_lobes(T, EDGE + 2.2e-9 + shift)
    return 0.6 + first + second


def test_pulse_match_known_answers():
    reference, edge = EDGE, EDGE + 2e-9
    assert pulse_match(T, two_pulses(-1), edge, reference) == pytest.approx(1, abs=1e-6)
    assert pulse_match(T, two_pulses(1), edge, reference) == pytest.approx(-1, abs=1e-6)
    # 48 ps triangles 24 ps apart overlap by a quarter of their area
    shifted = pulse_match(T, two_pulses(-1, 24e-12), edge, reference)
    assert 0.5 < shifted < 0.9


def test_pulse_match_in_both_orders():
    # the negative pulse is judged against the earlier positive one, whichever comes first in time
    v = 0.6 + triangle_lobes(T, EDGE + 2.2e-9) - triangle_lobes(T, EDGE + 0.2e-9)
    assert pulse_match(T, v, EDGE, EDGE + 2e-9) == pytest.approx(1, abs=1e-6)


def test_pulse_match_without_a_pulse_fails():
    with pytest.raises(WaveformError, match="no pulse"):
        pulse_match(T, np.full_like(T, 0.6), EDGE + 2e-9, EDGE)


def test_main_negative_pulse(tmp_path, cases):
    coarse = T[::2]
    write_wrdata(tmp_path / "pulse.txt", coarse, {"v(out_load)": two_pulses(-1)[::2]})
    (tmp_path / "pulse_edge.txt").write_text(f"t_edge = {EDGE + 2e-9:.6e}\n")
    (tmp_path / "pulse_polarity.txt").write_text("polarity = -1\n")
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "pulse_reference.txt" in result.stderr

    (tmp_path / "pulse_reference.txt").write_text(f"t_edge = {EDGE:.6e}\n")
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "lobe_signs_ok = 1" in result.stdout
    match = [line for line in result.stdout.splitlines() if line.startswith("pol_match = ")]
    assert len(match) == 1 and float(match[0].split(" = ")[1]) == pytest.approx(1, abs=1e-3)

    (tmp_path / "pulse_polarity.txt").write_text((cases / "text_value.txt").read_text())
    assert run_main(tmp_path).returncode != 0
