import math
import sys

import numpy as np

from mintx.waveform import WaveformError, crossing, post_command, read_text, read_wrdata, require_span

NS = 1e-9
PS = 1e-12
SPAN = 0.4e-9
DELAY_TOLERANCE = 1e-12
IDLE_SWING = 0.1
TAPS = ("v(xdut.bn0)", "v(xdut.bp0)")


def read_events(path):
    events = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 3 or fields[2] not in ("0", "1"):
                raise ValueError
            time, lead = float(fields[0]), float(fields[1]) * PS
            if not (math.isfinite(time) and math.isfinite(lead) and lead >= 0):
                raise ValueError
        except ValueError:
            raise WaveformError(f"{path}:{number}: expected '<edge time> <lead ps> <pol>', found {line.strip()!r}") from None
        if events and time <= events[-1][0]:
            raise WaveformError(f"{path}:{number}: edge times do not increase")
        events.append((time, lead, int(fields[2])))
    if not events:
        raise WaveformError(f"{path}: no edges")
    return events


def edge_delays(t, data, taps, events):
    """Delay from data's 50% point to the tap 0 of the line that pol picks, and the other line's largest move."""
    require_span(t, events[0][0] - 0.1 * NS, events[-1][0] + SPAN, "the pol setup edges")
    mid = (data.max() + data.min()) / 2
    results = []
    for time, lead, pol in events:
        found = crossing(t, data, mid, 1, time - 0.1 * NS)
        if found is None or found[0] > time + 0.1 * NS:
            raise WaveformError(f"no data edge near {time / NS:.3f} ns")
        start = found[0]
        window = (t >= start) & (t <= start + SPAN)
        before = np.interp(start, t, taps[1 - pol])
        stray = np.abs(taps[1 - pol][window] - before).max() / np.ptp(taps[1 - pol])

        # the tap's first crossing of its own mid level, in either direction
        tap = taps[pol]
        level = (tap.max() + tap.min()) / 2
        crossings = [found for sense in (1, -1)
                     if (found := crossing(t, tap, level, sense, start)) is not None and found[0] <= start + SPAN]
        delay = min(found[0] for found in crossings) - start if crossings else math.nan
        results.append((time, lead, pol, delay, stray))
    return results


def setup_time(results):
    """The shortest lead at which, and at every longer lead, both directions hold the longest lead's delay."""
    reference = {}
    for _, lead, pol, delay, _ in results:
        if lead > 0 and (pol not in reference or lead > reference[pol][0]):
            reference[pol] = (lead, delay)
    if set(reference) != {0, 1} or any(math.isnan(delay) for _, delay in reference.values()):
        raise WaveformError("both directions need an edge at the longest lead that reaches its line")

    leads = sorted({lead for _, lead, _, _, _ in results if lead > 0}, reverse=True)
    setup = None
    for lead in leads:
        tried = [(pol, delay, stray) for _, each, pol, delay, stray in results if each == lead]
        good = all(abs(delay - reference[pol][1]) <= DELAY_TOLERANCE and stray <= IDLE_SWING
                   for pol, delay, stray in tried if not math.isnan(delay)) and not any(
                   math.isnan(delay) for _, delay, _ in tried)
        if not good:
            break
        setup = lead
    if setup is None:
        raise WaveformError(f"even the longest lead, {leads[0] / PS:.0f} ps, moves the edge")
    return setup, reference


def run_figures(folder, column):
    t, data, *taps = read_wrdata(folder / "pol_setup.txt", ["v(data)", *TAPS])
    events = read_events(folder / "pol_setup_events.txt")
    results = edge_delays(t, data, taps, events)
    setup, reference = setup_time(results)
    figures = {"pol_setup_ps": setup / PS,
               "edge_delay_n_ps": reference[0][1] / PS,
               "edge_delay_p_ps": reference[1][1] / PS}
    for time, lead, pol, delay, stray in results:
        reached = f"{delay / PS:.2f} ps to its line" if not math.isnan(delay) else "its line never moved"
        print(f"edge at {time / NS:.0f} ns, pol {pol} {lead / PS:.0f} ps ahead: {reached}, "
              f"the other line moved {100 * stray:.1f}%", file=sys.stderr)
    return figures


def main(argv=None):
    post_command("pol_setup", "Shortest lead of pol before a data edge that keeps the edge's delay to its line.",
                 "pol_setup.txt and pol_setup_events.txt", run_figures, argv)


if __name__ == "__main__":
    main()
