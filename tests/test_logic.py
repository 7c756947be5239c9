import subprocess
from itertools import permutations
from pathlib import Path

import numpy as np
import pytest

from benches import logic

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests/cases"
PER_BIT = 1000


@pytest.fixture(scope="module")
def binary(model_build):
    assert logic.LINK.is_file()
    return logic.LINK


def template():
    t = np.arange(PER_BIT) * 1e-12
    return np.exp(-((t - 400e-12) / 60e-12) ** 2) * np.sin(2 * np.pi * 6e9 * (t - 400e-12))


def test_decode_reads_sign_and_silence():
    reference = template()
    slots = [reference, -reference, 0.05 * reference, 0.3 * reference, np.roll(reference, 150)]
    decoded = [state for state, _ in logic.decode(np.concatenate(slots), PER_BIT, reference)]
    assert decoded == ["pos", "neg", "quiet", "bad", "bad"]


def test_schedule_crosses_every_mode_change():
    plan = logic.schedule()
    modes = [symbol[0] for symbol in plan.symbols]
    changes = {(first, second) for first, second in zip(modes, modes[1:]) if first != second}
    assert changes == set(permutations(logic.MODES, 2))


def test_schedule_places_symbols_after_their_lines():
    plan = logic.Schedule(1)
    plan.reset(2)
    plan.send("ppm", 1)
    plan.send("bpsk", 0)
    plan.send("ook", 1)
    assert [line[0] for line in plan.lines] == [0, 0, 1, 1, 1, 1]
    assert [plan.expected[slot] for slot in range(3, 7)] == ["quiet", "pos", "neg", "pos"]


def test_rule_violations_are_counted():
    states = np.zeros(3 * PER_BIT, dtype=np.uint8)
    clock = (np.arange(states.size) % PER_BIT) < PER_BIT // 2
    states |= clock.astype(np.uint8) << 2
    states[0:PER_BIT // 2] |= 1
    states[PER_BIT + 10:PER_BIT + PER_BIT // 2] |= 1
    states[PER_BIT // 4:] |= 2
    assert logic.rule_violations(states, PER_BIT) == (1, 1)


@pytest.mark.parametrize("case, message", [
    ("logic_mode_garbled.txt", ":3: mode1 '0' is not 0 or 1|:3: mode0 'x' is not 0 or 1"),
    ("logic_mode_one_bit.txt", ":2: mode '1' is not two bits"),
    ("logic_fields_missing.txt", ":2: expected 'rst_n mode din', found 2 fields"),
    ("logic_din_two.txt", ":1: din '2' is not 0 or 1"),
])
def test_garbled_cycles_fail(binary, tmp_path, case, message):
    result = subprocess.run([str(binary), str(CASES / "model_params.txt"), str(CASES / case),
                             str(tmp_path / "out.f64"), str(tmp_path / "out.levels")], capture_output=True, text=True)
    assert result.returncode != 0
    assert any(part in result.stderr for part in message.split("|")), result.stderr
