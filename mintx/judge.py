import argparse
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


def read_bits(path, symbols=(0, 1)):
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
        if not math.isfinite(time) or bit not in symbols:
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


def measure_bits(t, v, t_bits, bits, t_bit=1e-9):
    t, v = as_record(t, v)
    t_bits = np.asarray(t_bits, dtype=float)
    bits = np.asarray(bits)
    if len(t_bits) != len(bits) or not len(bits):
        raise WaveformError(f"{len(t_bits)} bit times against {len(bits)} bit values")
    if np.any(np.diff(t_bits) <= 0):
        raise WaveformError("bit start times do not increase")
    if not np.isin(bits, (-1, 0, 1)).all():
        raise WaveformError("bit values must be 1 (positive pulse), -1 (negative pulse) or 0 (none)")

    # reference: first positive one with no pulse on either side (the quiet time outside the pattern counts as none)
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

    # swing and correlation in the window, loudest point in the rest of the bit
    measures = []
    for start, bit in zip(t_bits, bits):
        slot = np.abs(sample(start, offsets))
        measure = {"bit": int(bit), "swing": math.nan, "correlation": math.nan}
        if bit:
            pulse = sample(start, window)
            measure["swing"] = (pulse.max() - pulse.min()) / swing
            measure["correlation"] = _correlation(pulse, reference)
            slot = np.where(outside, slot, 0)
        loud = slot.argmax()
        measure["loud"] = slot[loud] / swing
        measure["loud_offset"] = offsets[loud]
        measures.append(measure)
    return swing, measures


def wrong_bits(swing, measures):
    wrong = []
    for index, measure in enumerate(measures):
        bit = measure["bit"]
        reasons = []
        if bit:
            if measure["swing"] < MIN_SWING:
                reasons.append(f"swing {measure['swing'] * swing * 1e3:.1f} mV, "
                               f"under half the reference's {swing * 1e3:.1f} mV")
            if bit * measure["correlation"] < MIN_CORRELATION:
                bound = "or more" if bit > 0 else "or less"
                reasons.append(f"correlation {measure['correlation']:.3f} with the reference, "
                               f"{bit * MIN_CORRELATION:.1f} {bound} needed")
        if measure["loud"] >= QUIET:
            where = "outside the pulse window" if bit else "in a zero"
            reasons.append(f"{measure['loud'] * swing * 1e3:.1f} mV {where} "
                           f"at {measure['loud_offset'] * 1e9:.3f} ns into the bit, "
                           f"limit {QUIET * swing * 1e3:.1f} mV")
        if reasons:
            wrong.append((index, "; ".join(reasons)))
    return len(wrong), wrong


def judge(t, v, t_bits, bits, t_bit=1e-9):
    return wrong_bits(*measure_bits(t, v, t_bits, bits, t_bit))


def report(wrong):
    for index, reason in wrong:
        print(f"bit {index}: {reason}", file=sys.stderr)


def ook_figures(folder, column):
    t, v = read_wrdata(folder / "func.txt", column)
    t_bits, bits = read_bits(folder / "func_bits.txt")
    count, wrong = judge(t, v, t_bits, bits)
    report(wrong)
    return {"bit_errors": count}


def bpsk_figures(folder, column):
    t, v = read_wrdata(folder / "func_bpsk.txt", column)
    path = folder / "func_bpsk_bits.txt"
    t_bits, signs = read_bits(path, (-1, 0, 1))
    if not (signs == -1).any():
        raise WaveformError(f"{path}: no negative pulse in the pattern")

    swing, measures = measure_bits(t, v, t_bits, signs)
    count, wrong = wrong_bits(swing, measures)
    report(wrong)

    # worst bit against each limit
    pulses = [measure for measure in measures if measure["bit"]]
    return {
        "bit_errors": count,
        "swing_min_pct": 100 * min(measure["swing"] for measure in pulses),
        "correlation_min": min(measure["bit"] * measure["correlation"] for measure in pulses),
        "quiet_max_pct": 100 * max(measure["loud"] for measure in measures),
    }


BENCHES = {
    "func": (ook_figures, "Count wrong bits of the func bench's RZ-OOK run.", "func.txt and func_bits.txt"),
    "func_bpsk": (bpsk_figures, "Count wrong bits of the func_bpsk bench's BPSK run.",
                  "func_bpsk.txt and func_bpsk_bits.txt"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(add_help=False)
    parser.add_argument("--bench", choices=BENCHES, default="func")
    args, rest = parser.parse_known_args(argv)
    figures_of, description, record = BENCHES[args.bench]
    post_command("judge", description, record, figures_of, rest)


if __name__ == "__main__":
    main()
