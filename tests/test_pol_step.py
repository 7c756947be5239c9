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
T = np.arange(18e-9, 38e-9, 1e-12)
TIMES = 1e-9 * np.array([20, 23, 26, 29, 32, 34, 36])
KINDS = ["reference", "pulse", "hold", "pulse", "hold", "pol", "pol"]
SIGNS = {20: 1, 23: 1, 26: 1, 29: -1, 32: -1}


def glitch(time, height, delay=0.4e-9):
    return height * np.clip(1 - np.abs(T - time - delay) / 30e-12, 0, None)


def record(heights=(0, 0, 0, 0), signs=SIGNS):
    # 300 mV pulses, with glitches on the two holds and the two idle pol edges
    v = np.full_like(T, 0.6)
    for time, sign in signs.items():
        v += sign * triangle_lobes(T, time * 1e-9 + 0.25e-9)
    for time, height in zip(TIMES[[2, 4, 5, 6]], heights):
        v += glitch(time, height)
    return v


def shares(v):
    swing, excursions = steps(T, v, TIMES, KINDS)
    assert [kind for _, kind, _ in excursions] == ["hold", "hold", "pol", "pol"]
    return swing, [share for _, _, share in excursions]


def test_steps_over_reference():
    swing, found = shares(record((6e-3, -4.5e-3, 3e-3, -7.5e-3)))
    assert swing == pytest.approx(0.3, abs=1e-4)
    assert found == pytest.approx([0.02, 0.015, 0.01, 0.025], abs=1e-4)


def test_clean_record_reads_zero():
    assert shares(record())[1] == pytest.approx([0, 0, 0, 0], abs=1e-9)


def test_hold_with_wrong_sign():
    signs = {**SIGNS, 32: 1}
    assert shares(record(signs=signs))[1][1] == pytest.approx(1, abs=0.01)


def test_hold_firing_a_second_pulse():
    # data falling with the new pol latched would fire the other line about 0.5 ns after the first pulse
    v = record() - 0.5 * triangle_lobes(T, TIMES[2] + 0.75e-9)
    assert shares(v)[1][0] == pytest.approx(0.25, abs=0.01)


def test_level_before_a_pol_edge_is_not_a_step():
    v = record() + 0.01 * (T > 33.5e-9)
    assert shares(v)[1][2:] == pytest.approx([0, 0], abs=1e-9)
    v = record() + 0.006 * (T > TIMES[5] + 0.3e-9)
    assert shares(v)[1][2] == pytest.approx(0.02, abs=1e-4)


def test_late_glitch_counts_for_its_own_edge():
    v = record() + glitch(TIMES[5], -7.5e-3, delay=1.5e-9)
    assert shares(v)[1][2:] == pytest.approx([0.025, 0], abs=1e-4)


def test_short_record_fails():
    inside = T < TIMES[-1] + 1e-9
    with pytest.raises(WaveformError, match="ends too soon"):
        steps(T[inside], record()[inside], TIMES, KINDS)


def test_flat_reference_fails():
    with pytest.raises(WaveformError, match="no swing"):
        steps(T, np.full_like(T, 0.6), TIMES, KINDS)


def test_missing_template_pulse_fails():
    signs = {time: sign for time, sign in SIGNS.items() if time not in (29, 32)}
    with pytest.raises(WaveformError, match="pulse at 29.000 ns has under 50%"):
        steps(T, record(signs=signs), TIMES, KINDS)


def test_hold_without_pulse_fails():
    with pytest.raises(WaveformError, match="no pulse before it"):
        steps(T, record(), TIMES, ["reference", "pol", "hold", "pulse", "hold", "pol", "pol"])


def test_event_file(cases, tmp_path):
    path = tmp_path / "events.txt"
    path.write_text("".join(f"{time:.6e} {kind}\n" for time, kind in zip(TIMES, KINDS)))
    times, kinds = read_events(path)
    assert kinds == KINDS and times == pytest.approx(TIMES)
    for name, message in [("events_no_reference.txt", "0 reference"), ("events_unknown_kind.txt", ":4: expected"),
                          ("events_garbled.txt", ":3: expected"), ("events_no_hold.txt", "no hold"),
                          ("events_hold_first.txt", ":2: a hold needs"), ("events_backwards.txt", ":3: event times"),
                          ("empty.txt", "0 reference")]:
        with pytest.raises(WaveformError, match=message):
            read_events(cases / name)
    with pytest.raises(WaveformError, match="closer"):
        steps(T, record(), *read_events(cases / "events_close.txt"))


def write_run(folder, v):
    write_wrdata(folder / "pol_step.txt", T, {"v(out_load)": v})
    (folder / "pol_step_events.txt").write_text("".join(f"{time:.6e} {kind}\n" for time, kind in zip(TIMES, KINDS)))


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "mintx.pol_step"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("heights, idle, held", [
    ((6e-3, -4.5e-3, 3e-3, -7.5e-3), 2.5, 2),
    ((-4.5e-3, 6e-3, -7.5e-3, 3e-3), 2.5, 2),
    ((3e-3, -7.5e-3, 6e-3, -4.5e-3), 2, 2.5),
    ((-7.5e-3, 3e-3, -4.5e-3, 6e-3), 2, 2.5),
])
def test_main_takes_the_worst(tmp_path, heights, idle, held):
    write_run(tmp_path, record(heights))
    figures = figures_of(run_main(tmp_path))
    assert list(figures) == ["reference_vpp_mv", "pol_step_pct", "idle_step_pct", "hold_step_pct"]
    assert figures["reference_vpp_mv"] == pytest.approx(300, abs=0.1)
    assert figures["idle_step_pct"] == pytest.approx(idle, abs=0.01)
    assert figures["hold_step_pct"] == pytest.approx(held, abs=0.01)
    assert figures["pol_step_pct"] == pytest.approx(2.5, abs=0.01)


@pytest.mark.parametrize("record_case, events_case", [
    ("nan_value.txt", None), ("other_column.txt", None), ("absent.txt", None),
    (None, "events_garbled.txt"), (None, "events_no_hold.txt"), (None, "absent.txt"),
])
def test_main_fails_on_bad_input(tmp_path, cases, record_case, events_case):
    write_run(tmp_path, record())
    for name, case in (("pol_step.txt", record_case), ("pol_step_events.txt", events_case)):
        if case:
            (tmp_path / name).unlink()
            if (cases / case).exists():
                (tmp_path / name).write_text((cases / case).read_text())
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("pol_step: ")
