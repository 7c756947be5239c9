import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import triangle_lobes
from mintx.judge import judge, read_bits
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
