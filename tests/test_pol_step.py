import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import triangle_lobes, write_wrdata
from mintx.pol_step import read_events, steps
from mintx.waveform import WaveformError

ROOT = Path(__file__).resolve().parents[1]
T = np.arange(18e-9, 34e-9, 1e-12)
TIMES = 1e-9 * np.array([20, 22, 24, 26, 28, 30, 32])
KINDS = ["reference", "pol", "pol", "pol", "data", "pol", "pol"]


def glitch(time, height):
    return height * np.clip(1 - np.abs(T - time - 0.3e-9) / 30e-12, 0, None)


def record():
    # 300 mV reference; the largest pol glitch is negative and the data glitch is larger still
    v = 0.6 + triangle_lobes(T, TIMES[0] + 0.25e-9)
    v += glitch(TIMES[1], 4.5e-3) + glitch(TIMES[3], -6e-3) + glitch(TIMES[6], 1.5e-3)
    v += glitch(TIMES[4], 9e-3)
    return v


def test_steps_over_reference():
    swing, excursions = steps(T, record(), TIMES, KINDS)
    assert swing == pytest.approx(0.3, abs=1e-4)
    shares = [share for _, _, share in excursions]
    assert shares == pytest.approx([0.015, 0, 0.02, 0.03, 0, 0.005], abs=1e-4)
    assert [kind for _, kind, _ in excursions] == KINDS[1:]


def test_late_glitch_counts_for_its_edge():
    v = record() + glitch(TIMES[5] + 1.5e-9, -7.5e-3)
    _, excursions = steps(T, v, TIMES, KINDS)
    assert excursions[4][2] == pytest.approx(0.025, abs=1e-3)


def test_short_record_fails():
    inside = T < TIMES[-1] + 1e-9
    with pytest.raises(WaveformError, match="ends too soon"):
        steps(T[inside], record()[inside], TIMES, KINDS)


def test_flat_reference_fails():
    with pytest.raises(WaveformError, match="no swing"):
        steps(T, np.full_like(T, 0.6), TIMES, KINDS)


def test_event_file(cases, tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("".join(f"{time:.6e} {kind}\n" for time, kind in zip(TIMES, KINDS)))
    times, kinds = read_events(path)
    assert kinds == KINDS and times == pytest.approx(TIMES)
    for name, message in [("events_no_reference.txt", "0 reference"), ("events_unknown_kind.txt", ":3: expected"),
                          ("events_garbled.txt", ":2: expected"), ("empty.txt", "0 reference")]:
        with pytest.raises(WaveformError, match=message):
            read_events(cases / name)
    with pytest.raises(WaveformError, match="closer"):
        steps(T, record(), *read_events(cases / "events_close.txt"))


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "mintx.pol_step"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def write_run(folder):
    write_wrdata(folder / "pol_step.txt", T, {"v(out_load)": record()})
    (folder / "pol_step_events.txt").write_text("".join(f"{time:.6e} {kind}\n" for time, kind in zip(TIMES, KINDS)))


def test_main(tmp_path):
    write_run(tmp_path)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert list(figures) == ["reference_vpp_mv", "pol_step_pct", "disabled_edge_pct"]
    assert figures["reference_vpp_mv"] == pytest.approx(300, abs=0.1)
    assert figures["pol_step_pct"] == pytest.approx(2, abs=0.1)
    assert figures["disabled_edge_pct"] == pytest.approx(3, abs=0.1)


@pytest.mark.parametrize("record, events", [
    ("nan_value.txt", None), ("other_column.txt", None), (None, "events_garbled.txt"), (None, "absent.txt"),
])
def test_main_fails_on_bad_input(tmp_path, cases, record, events):
    write_run(tmp_path)
    if record:
        (tmp_path / "pol_step.txt").write_text((cases / record).read_text())
    if events:
        (tmp_path / "pol_step_events.txt").unlink()
        if (cases / events).exists():
            (tmp_path / "pol_step_events.txt").write_text((cases / events).read_text())
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("pol_step: ")
