import math
import sys

import numpy as np

from mintx.waveform import WaveformError, as_record, post_command, read_text, read_wrdata, require_span, uniform

NS = 1e-9
STEP = 1e-12
WINDOW_BEFORE = 0.15e-9
WINDOW_AFTER = 0.25e-9
MIN_SWING = 0.5
MIN_CORRELATION = 0.9
QUIET = 0.15


def read_bits(path):
    text = read_text(path)
    times, bits = [], []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            time, bit = float(fields[0]), float(fields[1])
        except ValueError:
            message = f"expected '<start time> <bit>', found {line.strip()!r}"
            raise WaveformError(f"{path}:{number}: {message}") from None
        if not math.isfinite(time) or bit not in (0, 1):
            raise WaveformError(f"{path}:{number}: bad time or bit value in {line.strip()!r}")
        if times and time <= times[-1]:
            raise WaveformError(f"{path}:{number}: bit start times do not increase")
        times.append(time)
        bits.append(int(bit))
    if not times:
        raise WaveformError(f"{path}: no bits")
    return np.array(times), np.array(bits)


def _correlation(a, b):
    norm = math.sqrt((a * a).sum() * (b * b).sum())
    return (a * b).sum() / norm if norm > 0 else 0.0


def judge(t, v, t_bits, bits, t_bit=1e-9):
    t, v = as_record(t, v)
    t_bits = np.asarray(t_bits, dtype=float)
    bits = np.asarray(bits)
    if len(t_bits) != len(bits) or not len(bits):
        raise WaveformError(f"{len(t_bits)} bit times against {len(bits)} bit values")
    if np.any(np.diff(t_bits) <= 0):
        raise WaveformError("bit start times do not increase")
    if not np.isin(bits, (0, 1)).all():
        raise WaveformError("bit values must be 0 or 1")

    # reference: first one with zeros on both sides (the quiet time outside the pattern counts as zero)
    padded = np.concatenate([[0], bits, [0]])
    isolated = np.flatnonzero((padded[1:-1] == 1) & (padded[:-2] == 0) & (padded[2:] == 0))
    if not isolated.size:
        raise WaveformError("no isolated one (0 1 0) in the pattern to serve as the reference pulse")
    reference_bit = isolated[0]

    require_span(t, t_bits[0] - NS, t_bits[-1] + t_bit, "the bit judge")
    baseline = uniform(t, v, STEP, t_bits[0] - NS, t_bits[0])[1].mean()
    offsets = STEP * np.arange(int(round(t_bit / STEP)) + 1)

    def sample(start, relative):
        return np.interp(start + relative, t, v) - baseline

    slot = sample(t_bits[reference_bit], offsets)
    energy = slot ** 2
    if not energy.sum() > 0:
        raise WaveformError(f"reference bit {reference_bit} carries no pulse")
    latency = (offsets * energy).sum() / energy.sum()
    swing = slot.max() - slot.min()
    window = latency + STEP * np.arange(-round(WINDOW_BEFORE / STEP), round(WINDOW_AFTER / STEP) + 1)
    require_span(t, t_bits[0], t_bits[-1] + window[-1], "the bit judge")
    reference = sample(t_bits[reference_bit], window)
    outside = (offsets < window[0]) | (offsets > window[-1])

    # every bit against the reference
    wrong = []
    for index, (start, bit) in enumerate(zip(t_bits, bits)):
        slot = np.abs(sample(start, offsets))
        reasons = []
        if bit:
            pulse = sample(start, window)
            pulse_swing = pulse.max() - pulse.min()
            if pulse_swing < MIN_SWING * swing:
                reasons.append(f"swing {pulse_swing * 1e3:.1f} mV, "
                               f"under half the reference's {swing * 1e3:.1f} mV")
            correlation = _correlation(pulse, reference)
            if correlation < MIN_CORRELATION:
                reasons.append(f"correlation {correlation:.3f} with the reference")
            slot = np.where(outside, slot, 0)
        loud = slot.argmax()
        if slot[loud] >= QUIET * swing:
            where = "outside the pulse window" if bit else "in a zero"
            reasons.append(f"{slot[loud] * 1e3:.1f} mV {where} at {offsets[loud] * 1e9:.3f} ns into the bit, "
                           f"limit {QUIET * swing * 1e3:.1f} mV")
        if reasons:
            wrong.append((index, "; ".join(reasons)))
    return len(wrong), wrong


def run_figures(folder, column):
    t, v = read_wrdata(folder / "func.txt", column)
    t_bits, bits = read_bits(folder / "func_bits.txt")
    count, wrong = judge(t, v, t_bits, bits)
    for index, reason in wrong:
        print(f"bit {index}: {reason}", file=sys.stderr)
    return {"bit_errors": count}


def main(argv=None):
    post_command("judge", "Count wrong bits of the func bench's RZ-OOK run.", "func.txt and func_bits.txt",
                 run_figures, argv)


if __name__ == "__main__":
    main()
