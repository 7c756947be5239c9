"""Logic bench: mintx_mod driving the real-number model in every mode, each symbol decoded from the output."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from benches.benchlib import ROOT
from mintx import model
from mintx.psd import prbs10

PARAMS = ROOT / "tests/cases/model_params_tt.txt"
MODEL = ROOT / "build/model/mintx_model"
LINK = ROOT / "build/model/mintx_tx_model"

MODES = {"ook": "00", "bpsk": "01", "ppm": "10", "off": "11"}
LENGTH = {"ook": 1, "bpsk": 1, "ppm": 2, "off": 1}
SEED = 20261221

# decoding thresholds, as the transistor benches judge a pulse
MIN_SWING = 0.5
MIN_CORRELATION = 0.9
MAX_QUIET = 0.15

# every ordered pair of modes once
TOUR = ["ook", "bpsk", "ppm", "off", "ook", "ppm", "bpsk", "off", "ppm", "ook", "off", "bpsk", "ook"]


class Schedule:
    """Lines of modulator inputs, one a clock cycle, and the pulse each slot must carry.

    The line of cycle k is sampled by the rising edge that starts slot k, which plans slot k + 1.
    """

    def __init__(self, seed):
        self.random = np.random.default_rng(seed)
        self.lines = []
        self.expected = {}
        self.symbols = []

    def _noise(self):
        return MODES[self.random.choice(list(MODES))], int(self.random.integers(2))

    def reset(self, cycles):
        # a reset clears the slot already planned, so a quiet symbol goes first
        if self.lines:
            self.send("off", 0)
        for _ in range(cycles):
            mode, din = self._noise()
            self.lines.append((0, mode, din))

    def send(self, mode, bit):
        first = len(self.lines) + 1
        self.lines.append((1, MODES[mode], bit))
        for _ in range(LENGTH[mode] - 1):
            # the edge that starts a PPM symbol's first slot samples nothing, so the line after the symbol's own is noise
            self.lines.append((1, *self._noise()))

        if mode == "ook":
            slots = ["pos" if bit else "quiet"]
        elif mode == "bpsk":
            slots = ["pos" if bit else "neg"]
        elif mode == "ppm":
            slots = ["quiet", "pos"] if bit else ["pos", "quiet"]
        else:
            slots = ["quiet"]
        for offset, state in enumerate(slots):
            self.expected[first + offset] = state
        self.symbols.append((mode, bit, first, len(slots)))

    def stream(self, mode, bits):
        for bit in bits:
            self.send(mode, int(bit))

    def text(self):
        return "".join(f"{rst_n} {mode} {din}\n" for rst_n, mode, din in self.lines)


def schedule():
    plan = Schedule(SEED)

    # every mode from reset
    for mode, count in (("ook", 64), ("bpsk", 64), ("ppm", 48), ("off", 8)):
        plan.reset(3)
        plan.stream(mode, prbs10(count, seed_state=0x2A5))

    # runs of equal and of alternating bits, PPM's slot 1 followed by slot 0
    plan.reset(2)
    plan.stream("bpsk", [1] * 6 + [0] * 6 + [1, 0] * 6 + [1, 1, 0, 0] * 3)
    plan.stream("ppm", [1, 0] * 6 + [0, 1] * 3 + [1, 1, 1, 0, 0, 0])

    # every mode change, with random bits and then with ones and zeros on both sides of it
    for fill in (None, 1, 0):
        for mode in TOUR:
            bits = plan.random.integers(2, size=5)
            if fill is not None:
                bits[0] = bits[-1] = fill
            plan.stream(mode, bits)

    # the last symbol's slot comes a cycle after its line, so the record runs on
    plan.stream("off", [0] * 4)
    plan.lines.append((1, MODES["off"], 0))
    return plan


def reference_pulse(folder, per_bit):
    """The model's own positive pulse, from a lone rising edge with pol low, as the decoder's template."""
    stimulus = [(per_bit, 0, 0), (per_bit // 2, 1, 0), (per_bit // 2 + 2 * per_bit, 0, 0)]
    _, v = model.run(MODEL, PARAMS, stimulus, folder / "reference.f64")
    pulse = v[per_bit:2 * per_bit]
    if not np.ptp(pulse) > 0:
        sys.exit("logic bench: the model's reference pulse has no swing")
    return pulse


def decode(v, per_bit, reference):
    """Each slot as 'pos', 'neg', 'quiet' or 'bad', by the sign of its correlation with the reference."""
    swing = np.ptp(reference)
    slots = []
    for slot in range(len(v) // per_bit):
        window = v[slot * per_bit:(slot + 1) * per_bit]
        size = np.linalg.norm(window) * np.linalg.norm(reference)
        correlation = float(window @ reference / size) if size > 0 else 0.0
        if np.abs(window).max() < MAX_QUIET * swing:
            slots.append(("quiet", correlation))
        elif np.ptp(window) >= MIN_SWING * swing and abs(correlation) >= MIN_CORRELATION:
            slots.append(("pos" if correlation > 0 else "neg", correlation))
        else:
            slots.append(("bad", correlation))
    return slots


def rule_violations(states, per_bit):
    """pol moving while data is high or in a slot's first half, and data edges off the clock's edges."""
    data = states & 1
    pol = (states >> 1) & 1
    clock = (states >> 2) & 1
    step = np.arange(len(states))

    pol_moves = np.flatnonzero(np.diff(pol)) + 1
    pol_bad = int(np.count_nonzero((data[pol_moves] == 1) | (clock[pol_moves] == 1)))

    rises = np.flatnonzero(np.diff(data) == 1) + 1
    falls = np.flatnonzero(np.diff(data) == -1) + 1
    data_bad = int(np.count_nonzero(step[rises] % per_bit != 0) + np.count_nonzero(step[falls] % per_bit != per_bit // 2))
    return pol_bad, data_bad


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("logic bench: SIGNOFF_DIR is not set")
    folder = Path(folder)
    for binary in (MODEL, LINK):
        if not binary.exists():
            sys.exit(f"logic bench: {binary} is missing, build it with make model")

    params = model.read_params(PARAMS)
    per_bit = model.steps_per_bit(params)
    reference = reference_pulse(folder, per_bit)

    plan = schedule()
    cycles = folder / "cycles.txt"
    cycles.write_text(plan.text())
    out, levels = folder / "link.f64", folder / "link.levels"
    done = subprocess.run([str(LINK), str(PARAMS), str(cycles), str(out), str(levels)], capture_output=True, text=True)
    (folder / "link.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        sys.exit(f"logic bench: {LINK.name} exited with {done.returncode}: {done.stderr.strip()}")
    v = np.fromfile(out, dtype="<f8")
    states = np.fromfile(levels, dtype=np.uint8)
    steps = len(plan.lines) * per_bit
    if v.size != steps or states.size != steps:
        sys.exit(f"logic bench: {v.size} output and {states.size} level values, {steps} expected")

    slots = decode(v, per_bit, reference)
    misses = []
    owned = set()
    for mode, bit, first, length in plan.symbols:
        span = range(first, first + length)
        owned.update(span)
        got = [slots[slot][0] for slot in span]
        want = [plan.expected[slot] for slot in span]
        if got != want:
            misses.append(f"{mode} {bit} at slot {first}: {' '.join(got)} for {' '.join(want)}")
    stray = [slot for slot in range(len(slots)) if slot not in owned and slots[slot][0] != "quiet"]
    misses += [f"slot {slot} outside any symbol: {slots[slot][0]}" for slot in stray]
    pol_bad, data_bad = rule_violations(states, per_bit)

    for line in misses[:20]:
        print(f"logic bench: {line}", file=sys.stderr)
    pulses = [state for state, _ in slots if state in ("pos", "neg")]
    correlations = [abs(value) for state, value in slots if state in ("pos", "neg")]
    print(f"failures = {len(misses) + pol_bad + data_bad}")
    print(f"symbol_failures = {len(misses) - len(stray)}")
    print(f"stray_slots = {len(stray)}")
    print(f"pol_rule_violations = {pol_bad}")
    print(f"data_edge_violations = {data_bad}")
    print(f"symbols = {len(plan.symbols)}")
    for mode in MODES:
        print(f"symbols_{mode} = {sum(1 for symbol in plan.symbols if symbol[0] == mode)}")
    print(f"slots = {len(slots)}")
    print(f"pulses = {len(pulses)}")
    print(f"pulses_negative = {pulses.count('neg')}")
    print(f"min_correlation = {min(correlations):.4f}")


if __name__ == "__main__":
    main()
