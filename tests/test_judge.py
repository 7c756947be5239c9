import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import triangle_lobes, write_wrdata
from mintx.judge import judge, measure_bits, read_bits
from mintx.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
PATTERN = [0, 1, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 1, 0]
START = 20e-9
T = np.arange(17e-9, 38e-9, 1e-12)
T_BITS = START + 1e-9 * np.arange(len(PATTERN))


def record(pattern=PATTERN, flipped=(), missing=(), extra=()):
    v = np.full_like(T, 0.6)
    for index, bit in enumerate(pattern):
        if bit and index not in missing:
            sign = -1 if index in flipped else 1
            v += sign * triangle_lobes(T, T_BITS[index] + 0.25e-9)
    for time in extra:
        v += triangle_lobes(T, time, amplitudes=(-0.7,))
    return v


def test_clean_pattern_has_no_errors():
    assert judge(T, record(), T_BITS, PATTERN) == (0, [])


@pytest.mark.parametrize("faults, bit", [
    ({"missing": (9,)}, 9),
    ({"flipped": (11,)}, 11),
    ({"extra": (T_BITS[5] + 0.7e-9,)}, 5),
    ({"extra": (T_BITS[12] + 0.4e-9,)}, 12),
])
def test_single_fault_is_one_error(faults, bit):
    count, wrong = judge(T, record(**faults), T_BITS, PATTERN)
    assert count == 1
    assert wrong[0][0] == bit


def test_weak_pulse_is_an_error():
    v = record() - 0.6 * triangle_lobes(T, T_BITS[4] + 0.25e-9)
    count, wrong = judge(T, v, T_BITS, PATTERN)
    assert count == 1 and "swing" in wrong[0][1]


def test_pattern_without_isolated_one_fails():
    pattern = [0, 1, 1, 0, 1, 1, 1, 0]
    with pytest.raises(WaveformError, match="isolated"):
        judge(T, record(pattern), T_BITS[:8], pattern)


def test_short_record_fails():
    inside = T < T_BITS[-1] + 0.5e-9
    with pytest.raises(WaveformError, match="truncated"):
        judge(T[inside], record()[inside], T_BITS, PATTERN)


def test_bit_file(cases, tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("2.0e-08 0\n\n2.1e-08 1\n2.2e-08 1.0\n")
    times, bits = read_bits(path)
    assert list(bits) == [0, 1, 1] and times[1] == 2.1e-8
    for name in ("bits_garbled.txt", "bits_not_binary.txt", "empty.txt"):
        with pytest.raises(WaveformError):
            read_bits(cases / name)


def run_main(folder, pattern, v):
    coarse = slice(None, None, 2)
    table = np.column_stack([T[coarse], v[coarse]])
    np.savetxt(folder / "func.txt", table, fmt="%.8e", header="time v(out_load)", comments="")
    (folder / "func_bits.txt").write_text("".join(f"{time:.6e} {bit}\n" for time, bit in zip(T_BITS, pattern)))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "mintx.judge"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_main(tmp_path):
    result = run_main(tmp_path, PATTERN, record(missing=(14,)))
    assert result.returncode == 0, result.stderr
    assert result.stdout == "bit_errors = 1\n"
    assert result.stderr.startswith("bit 14: ")


def test_main_fails_without_reference(tmp_path):
    pattern = [1] * len(PATTERN)
    result = run_main(tmp_path, pattern, record(pattern))
    assert result.returncode != 0 and result.stdout == ""
    assert "isolated" in result.stderr


# bpsk: the positive reference, an idle bit, signed bits and a closing idle bit
SIGNS = [1, 0, -1, -1, 1, 1, -1, 1, -1, 1, 1, 1, -1, -1, 1, 0]


def signed_record(signs=SIGNS, flipped=(), scaled=None, late=None):
    scaled, late = scaled or {}, late or {}
    v = np.full_like(T, 0.6)
    for index, sign in enumerate(signs):
        if index in flipped:
            sign = -sign
        start = T_BITS[index] + 0.25e-9 + late.get(index, 0)
        v += sign * scaled.get(index, 1) * triangle_lobes(T, start)
    return v


def test_clean_bpsk_has_no_errors():
    assert judge(T, signed_record(), T_BITS, SIGNS) == (0, [])


@pytest.mark.parametrize("bit", [2, 4, 12])
def test_wrong_sign_is_one_error(bit):
    count, wrong = judge(T, signed_record(flipped=(bit,)), T_BITS, SIGNS)
    assert count == 1
    assert wrong[0][0] == bit and "correlation" in wrong[0][1]


def test_pulse_in_idle_bit_is_an_error():
    for sign in (1, -1):
        v = signed_record() + sign * triangle_lobes(T, T_BITS[1] + 0.25e-9)
        count, wrong = judge(T, v, T_BITS, SIGNS)
        assert count == 1 and wrong[0][0] == 1 and "in a zero" in wrong[0][1]


def test_pulse_on_the_falling_data_edge_is_an_error():
    count, wrong = judge(T, signed_record(late={2: 0.5e-9}), T_BITS, SIGNS)
    assert count == 1 and wrong[0][0] == 2
    assert "correlation" in wrong[0][1] and "outside the pulse window" in wrong[0][1]


def test_weak_negative_pulse_is_an_error():
    count, wrong = judge(T, signed_record(scaled={6: 0.4}), T_BITS, SIGNS)
    assert count == 1 and wrong[0][0] == 6 and "swing" in wrong[0][1]


def test_margins_of_bpsk_bits():
    swing, measures = measure_bits(T, signed_record(), T_BITS, SIGNS)
    assert swing == pytest.approx(0.3, abs=1e-6)
    for measure, sign in zip(measures, SIGNS):
        if sign:
            assert measure["swing"] == pytest.approx(1, abs=0.02)
            assert measure["correlation"] == pytest.approx(sign, abs=1e-3)
        assert measure["loud"] < 0.01


def test_late_negative_pulses_lose_correlation():
    # the window is not aligned to each pulse, so about 10 ps of delay takes the correlation to 0.9
    negative = [index for index, sign in enumerate(SIGNS) if sign < 0]
    assert judge(T, signed_record(late=dict.fromkeys(negative, 5e-12)), T_BITS, SIGNS)[0] == 0
    count, wrong = judge(T, signed_record(late=dict.fromkeys(negative, 15e-12)), T_BITS, SIGNS)
    assert [index for index, _ in wrong] == negative
    assert all("correlation" in reason for _, reason in wrong)


def test_signed_bit_file(cases):
    times, signs = read_bits(cases / "bpsk_signed.txt", (-1, 0, 1))
    assert list(signs) == [1, 0, -1] and times[2] == 2.2e-8
    for name, symbols in [("bpsk_signed.txt", (0, 1)), ("bpsk_minus_two.txt", (-1, 0, 1)),
                          ("bpsk_garbled.txt", (-1, 0, 1))]:
        with pytest.raises(WaveformError, match=":3: "):
            read_bits(cases / name, symbols)


def run_bpsk(folder, v, signs=SIGNS, bits_case=None, record_case=None, cases=None):
    coarse = slice(None, None, 2)
    write_wrdata(folder / "func_bpsk.txt", T[coarse], {"v(out_load)": v[coarse]})
    (folder / "func_bpsk_bits.txt").write_text("".join(f"{time:.6e} {sign}\n" for time, sign in zip(T_BITS, signs)))
    for name, case in (("func_bpsk.txt", record_case), ("func_bpsk_bits.txt", bits_case)):
        if case:
            (folder / name).unlink()
            if (cases / case).exists():
                (folder / name).write_text((cases / case).read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "mintx.judge", "--bench", "func_bpsk"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def bpsk_figures(result):
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(figures) == ["bit_errors", "swing_min_pct", "correlation_min", "quiet_max_pct"]
    return figures


def test_bpsk_main(tmp_path):
    result = run_bpsk(tmp_path, signed_record(flipped=(3,)))
    figures = bpsk_figures(result)
    assert figures["bit_errors"] == 1
    assert figures["correlation_min"] == pytest.approx(-1, abs=1e-3)
    assert figures["swing_min_pct"] == pytest.approx(100, abs=2)
    assert figures["quiet_max_pct"] < 1
    assert result.stderr == "bit 3: correlation 1.000 with the reference, -0.9 or less needed\n"


def glitches(heights):
    return sum(height * np.clip(1 - np.abs(T - T_BITS[index] - 0.4e-9) / 30e-12, 0, None)
               for index, height in heights.items())


@pytest.mark.parametrize("order", [0, 1])
def test_bpsk_main_takes_the_worst(tmp_path, order):
    scales, delays, heights = (0.8, 0.6), (4e-12, 8e-12), (-6e-3, 9e-3)
    if order:
        scales, delays, heights = scales[::-1], delays[::-1], heights[::-1]
    v = signed_record(scaled=dict(zip((5, 6), scales)), late=dict(zip((8, 12), delays)))
    figures = bpsk_figures(run_bpsk(tmp_path, v + glitches(dict(zip((1, 15), heights)))))
    assert figures["bit_errors"] == 0
    assert figures["swing_min_pct"] == pytest.approx(60, abs=1)
    assert figures["quiet_max_pct"] == pytest.approx(3, abs=0.05)
    late = measure_bits(T, signed_record(late={12: 8e-12}), T_BITS, SIGNS)[1][12]
    assert figures["correlation_min"] == pytest.approx(-late["correlation"], abs=1e-4)
    assert 0.9 < figures["correlation_min"] < 0.99


@pytest.mark.parametrize("bits_case, record_case, message", [
    ("bpsk_garbled.txt", None, ":3: expected"), ("bpsk_minus_two.txt", None, ":3: bad time or bit"),
    ("empty.txt", None, "no bits"), ("absent.txt", None, "cannot read"),
    (None, "nan_value.txt", "NaN"), (None, "other_column.txt", "no column"), (None, "absent.txt", "cannot read"),
])
def test_bpsk_main_fails_on_bad_input(tmp_path, cases, bits_case, record_case, message):
    result = run_bpsk(tmp_path, signed_record(), bits_case=bits_case, record_case=record_case, cases=cases)
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.startswith("judge: ") and message in result.stderr


def test_bpsk_main_fails_without_negative_bits(tmp_path):
    result = run_bpsk(tmp_path, record(), signs=PATTERN)
    assert result.returncode != 0 and result.stdout == ""
    assert "no negative pulse" in result.stderr


def test_func_main_refuses_signed_bits(tmp_path):
    result = run_main(tmp_path, SIGNS, signed_record())
    assert result.returncode != 0 and result.stdout == ""
    assert "bad time or bit" in result.stderr
