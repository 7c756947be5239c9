import numpy as np

from mintx.waveform import WaveformError, as_record, post_command, read_value, read_wrdata, require_span, uniform

NS = 1e-9
STEP = 1e-12
FFT_LENGTH = 10_000_000
F_MAX = 50e9
LOW_BAND = 3.1e9
LOBE_FLOOR = 0.05
LOBE_NAMES = "abcd"
# lobes are sought to the end of the spectrum window, so a pulse fired late by the return edge still
# gives its lobe figures
LOBE_SPAN = 1.5 * NS
MATCH_FLOOR = 1e-3


def pulse_spectrum(t, v, t_edge, peak):
    start, stop = t_edge - 0.5 * NS, t_edge + 1.5 * NS
    require_span(t, start, stop, "the spectrum window")
    _, window = uniform(t, v, STEP, start, stop)
    if max(abs(window[0]), abs(window[-1])) > 0.2 * peak:
        raise WaveformError("the pulse is cut by the spectrum window (|v| at its ends exceeds 20% of the peak)")

    # 1e7 points at 1 ps gives 0.1 MHz bins
    bins = int(round(F_MAX * FFT_LENGTH * STEP)) + 1
    magnitude = np.abs(np.fft.rfft(window, FFT_LENGTH)[:bins]) * STEP
    freq = np.arange(bins) / (FFT_LENGTH * STEP)
    with np.errstate(divide="ignore"):
        return freq, 20 * np.log10(magnitude)


def spectrum_figures(freq, level):
    top = level.argmax()
    inside = np.flatnonzero(level >= level[top] - 10)
    f10_lo, f10_hi = freq[inside[0]], freq[inside[-1]]
    return {
        "fpk_ghz": freq[top] / 1e9,
        "f10_lo_ghz": f10_lo / 1e9,
        "f10_hi_ghz": f10_hi / 1e9,
        "bw10_mhz": (f10_hi - f10_lo) / 1e6,
        "lf_reject_db": level[top] - level[freq < LOW_BAND].max(),
    }


def _half_crossing(times, v, index, sign, level, direction):
    i = index
    while 0 <= i + direction < len(v):
        j = i + direction
        if sign * v[j] < level:
            fraction = (sign * v[i] - level) / (sign * v[i] - sign * v[j])
            return times[i] + fraction * (times[j] - times[i])
        i = j
    return None


def find_lobes(times, v, t_edge, peak):
    # runs of one sign; exact zeros (ideal inputs) form runs of their own and are dropped
    sign = np.sign(v)
    bounds = np.concatenate([[0], np.flatnonzero(np.diff(sign)) + 1, [len(v)]])
    candidates = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        if sign[start] == 0:
            continue
        index = start + int(np.abs(v[start:stop]).argmax())
        if abs(v[index]) >= LOBE_FLOOR * peak and t_edge <= times[index] <= t_edge + LOBE_SPAN:
            candidates.append(index)
    if len(candidates) < 4:
        raise WaveformError(f"found {len(candidates)} lobes over {LOBE_FLOOR:.0%} of the peak "
                            f"in the {LOBE_SPAN / NS:g} ns after the data edge, four needed")
    chosen = sorted(sorted(candidates, key=lambda i: -abs(v[i]))[:4])

    lobes = []
    for name, index in zip(LOBE_NAMES, chosen):
        sign = np.sign(v[index])
        level = abs(v[index]) / 2
        left = _half_crossing(times, v, index, sign, level, -1)
        right = _half_crossing(times, v, index, sign, level, 1)
        if left is None or right is None:
            raise WaveformError(f"lobe {name} runs off the spectrum window")
        lobes.append((v[index], right - left, times[index] - t_edge))
    return lobes


def pulse_figures(t, v, t_edge, polarity=1):
    t, v = as_record(t, v)
    if polarity not in (1, -1):
        raise WaveformError(f"polarity must be 1 or -1, got {polarity}")

    # baseline and pulse window
    require_span(t, t_edge - NS, t_edge + NS, "the baseline and pulse windows")
    baseline = uniform(t, v, STEP, t_edge - NS, t_edge)[1].mean()
    v = v - baseline
    times, pulse = uniform(t, v, STEP, t_edge, t_edge + NS)
    energy = pulse ** 2
    if not energy.sum() > 0:
        raise WaveformError("no pulse in the 1 ns after the data edge")
    centre = (times * energy).sum() / energy.sum()
    peak = np.abs(pulse).max()
    figures = {"vpp_mv": (pulse.max() - pulse.min()) * 1e3}

    # ringing
    if t[-1] < centre + 1.5 * NS:
        raise WaveformError(f"record ends {(t[-1] - centre) * 1e9:.3f} ns after the pulse centre, "
                            "1.5 ns needed for the ringing window (truncated)")
    tail = uniform(t, v, STEP, centre + 0.7 * NS, t[-1])[1]
    figures["ring_pct"] = 100 * np.abs(tail).max() / peak

    figures.update(spectrum_figures(*pulse_spectrum(t, v, t_edge, peak)))

    # lobes
    times, window = uniform(t, v, STEP, t_edge - 0.5 * NS, t_edge + 1.5 * NS)
    lobes = find_lobes(times, window, t_edge, peak)
    for name, (value, _, _) in zip(LOBE_NAMES, lobes):
        figures[f"lobe_{name}_mv"] = value * 1e3
    for name, (_, width, _) in zip(LOBE_NAMES, lobes):
        figures[f"hw_{name}_ps"] = width * 1e12
    for name, (_, _, time) in zip(LOBE_NAMES, lobes):
        figures[f"t_{name}_ps"] = time * 1e12
    values = [abs(value) for value, _, _ in lobes]
    figures["outer_inner_ratio"] = (values[0] + values[3]) / (values[1] + values[2])
    signs = [int(np.sign(value)) for value, _, _ in lobes]
    figures["lobe_signs_ok"] = 1 if signs == [polarity, -polarity, polarity, -polarity] else 0
    return figures


def pulse_match(t, v, t_edge, t_reference):
    """Correlation of the pulse after t_edge with the negated pulse after t_reference, no shift."""
    t, v = as_record(t, v)
    pulses = []
    for start in (t_edge, t_reference):
        require_span(t, start - NS, start + NS, "the baseline and pulse windows")
        baseline = uniform(t, v, STEP, start - NS, start)[1].mean()
        pulses.append(uniform(t, v, STEP, start, start + NS)[1] - baseline)
    pulse, reference = pulses
    peaks = [np.abs(each).max() for each in pulses]
    if min(peaks) < max(MATCH_FLOOR, LOBE_FLOOR * max(peaks)):
        raise WaveformError("no pulse after one of the two data edges")
    return -(pulse * reference).sum() / np.sqrt((pulse ** 2).sum() * (reference ** 2).sum())


def read_polarity(path):
    if not path.exists():
        return 1
    polarity = read_value(path, "polarity")
    if polarity not in (1, -1):
        raise WaveformError(f"{path}: polarity must be 1 or -1, found {polarity:g}")
    return int(polarity)


def run_figures(folder, column):
    t, v = read_wrdata(folder / "pulse.txt", column)
    t_edge = read_value(folder / "pulse_edge.txt", "t_edge")
    polarity = read_polarity(folder / "pulse_polarity.txt")
    figures = pulse_figures(t, v, t_edge, polarity)

    # the negative pulse against the positive one before it
    reference = folder / "pulse_reference.txt"
    if polarity == -1:
        if not reference.exists():
            raise WaveformError(f"{reference}: missing, a negative pulse needs its positive reference")
        figures["pol_match"] = pulse_match(t, v, t_edge, read_value(reference, "t_edge"))
    return figures


def main(argv=None):
    post_command("pulse", "Figures of the isolated pulse from the pulse bench.",
                 "pulse.txt, pulse_edge.txt, and for a negative pulse pulse_polarity.txt and pulse_reference.txt",
                 run_figures, argv)


if __name__ == "__main__":
    main()
