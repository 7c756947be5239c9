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


# bpsk: the positive reference, an idle bit, then signed bits
SYMBOLS = [1, 0, -1, -1, 1, -1, 1, 1, 1, -1, -1, 1, -1, 1, 1, 0]


def signed_record(symbols=SYMBOLS, flipped=(), shift=0.0):
    v = np.full_like(T, 0.6)
    for index, symbol in enumerate(symbols):
        sign = -symbol if index in flipped else symbol
        v += sign * triangle_lobes(T, T_BITS[index] + 0.25e-9 + (shift if symbol < 0 else 0))
    return v


def test_clean_bpsk_has_no_errors():
    assert judge(T, signed_record(), T_BITS, SYMBOLS) == (0, [])


@pytest.mark.parametrize("bit", [2, 4, 9])
def test_wrong_sign_is_one_error(bit):
    count, wrong = judge(T, signed_record(flipped=(bit,)), T_BITS, SYMBOLS)
    assert count == 1
    assert wrong[0][0] == bit and "correlation" in wrong[0][1]


def test_pulse_in_idle_bit_is_an_error():
    v = signed_record() - triangle_lobes(T, T_BITS[1] + 0.25e-9)
    count, wrong = judge(T, v, T_BITS, SYMBOLS)
    assert count == 1 and wrong[0][0] == 1 and "in a zero" in wrong[0][1]


def test_margins_of_bpsk_bits():
    swing, measures = measure_bits(T, signed_record(), T_BITS, SYMBOLS)
    assert swing == pytest.approx(0.3, abs=1e-6)
    for measure, symbol in zip(measures, SYMBOLS):
        if symbol:
            assert measure["swing"] == pytest.approx(1, abs=0.02)
            assert measure["correlation"] == pytest.approx(symbol, abs=1e-3)
        assert measure["loud"] < 0.01


def test_late_negative_pulse_loses_correlation():
    # the window is not aligned to each pulse, so about 10 ps of delay takes the correlation to 0.9
    assert judge(T, signed_record(shift=5e-12), T_BITS, SYMBOLS)[0] == 0
    count, wrong = judge(T, signed_record(shift=15e-12), T_BITS, SYMBOLS)
    assert count == SYMBOLS.count(-1)
    assert all("correlation" in reason for _, reason in wrong)


def test_signed_bit_file(cases):
    times, symbols = read_bits(cases / "bits_signed.txt", (-1, 0, 1))
    assert list(symbols) == [1, 0, -1] and times[2] == 2.2e-8
    with pytest.raises(WaveformError, match="bad time or bit"):
        read_bits(cases / "bits_signed.txt")
    with pytest.raises(WaveformError, match="bad time or bit"):
        read_bits(cases / "bits_minus_two.txt", (-1, 0, 1))


def run_bpsk(folder, symbols, v, bits_text=None):
    coarse = slice(None, None, 2)
    write_wrdata(folder / "func_bpsk.txt", T[coarse], {"v(out_load)": v[coarse]})
    if bits_text is None:
        bits_text = "".join(f"{time:.6e} {symbol}\n" for time, symbol in zip(T_BITS, symbols))
    (folder / "func_bpsk_bits.txt").write_text(bits_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "mintx.bpsk"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def test_bpsk_main(tmp_path):
    result = run_bpsk(tmp_path, SYMBOLS, signed_record(flipped=(5,)))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(figures) == ["bit_errors", "swing_min_pct", "correlation_min", "quiet_max_pct"]
    assert figures["bit_errors"] == "1"
    assert float(figures["correlation_min"]) == pytest.approx(-1, abs=1e-3)
    assert float(figures["swing_min_pct"]) == pytest.approx(100, abs=2)
    assert result.stderr.startswith("bit 5: ")


@pytest.mark.parametrize("bits", ["bits_garbled.txt", "bits_minus_two.txt", "empty.txt", "absent.txt"])
def test_bpsk_main_fails_on_bad_bits(tmp_path, cases, bits):
    path = cases / bits
    result = run_bpsk(tmp_path, SYMBOLS, signed_record(), path.read_text() if path.exists() else "")
    if not path.exists():
        (tmp_path / "func_bpsk_bits.txt").unlink()
        environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
        result = subprocess.run([sys.executable, "-m", "mintx.bpsk"], cwd=ROOT, env=environment,
                                capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    assert result.stderr.startswith("bpsk: ")


def test_bpsk_main_fails_without_negative_bits(tmp_path):
    result = run_bpsk(tmp_path, PATTERN, record())
    assert result.returncode != 0 and result.stdout == ""
    assert "no negative pulse" in result.stderr


def test_bpsk_main_fails_on_garbled_record(tmp_path, cases):
    run_bpsk(tmp_path, SYMBOLS, signed_record())
    (tmp_path / "func_bpsk.txt").write_text((cases / "nan_value.txt").read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "mintx.bpsk"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and result.stdout == ""
    assert "NaN" in result.stderr
