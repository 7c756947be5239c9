import math
import sys

import numpy as np

from mintx.waveform import WaveformError, as_record, post_command, read_text, read_wrdata, require_span, uniform

NS = 1e-9
STEP = 1e-12
MIN_WINDOW = 1.5e-9
MIN_PULSE = 0.5
LEVEL_SPAN = (-0.25e-9, -0.05e-9)
KINDS = ("reference", "pol", "pulse", "hold")


def read_events(path):
    times, kinds = [], []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2 or fields[1] not in KINDS:
                raise ValueError
            time = float(fields[0])
        except ValueError:
            message = f"expected '<time> <{'|'.join(KINDS)}>', found {line.strip()!r}"
            raise WaveformError(f"{path}:{number}: {message}") from None
        if not math.isfinite(time):
            raise WaveformError(f"{path}:{number}: bad time in {line.strip()!r}")
        if times and time <= times[-1]:
            raise WaveformError(f"{path}:{number}: event times do not increase")
        if fields[1] == "hold" and "pulse" not in kinds:
            raise WaveformError(f"{path}:{number}: a hold needs a pulse before it to compare with")
        times.append(time)
        kinds.append(fields[1])
    if kinds.count("reference") != 1:
        raise WaveformError(f"{path}: {kinds.count('reference')} reference events, one needed")
    for kind in ("pol", "hold"):
        if kind not in kinds:
            raise WaveformError(f"{path}: no {kind} event")
    return np.array(times), kinds


def steps(t, v, times, kinds):
    t, v = as_record(t, v)
    times = np.asarray(times, dtype=float)
    if len(times) != len(kinds):
        raise WaveformError(f"{len(times)} event times against {len(kinds)} kinds")

    # each event's window runs to the next event, or to the end of the record
    stops = np.append(times[1:], t[-1])
    if np.any(stops - times < MIN_WINDOW - 1e-15):
        raise WaveformError(f"events closer than {MIN_WINDOW * 1e9:.1f} ns, or the record ends too soon after the last")
    require_span(t, times[0] + LEVEL_SPAN[0], times[-1] + MIN_WINDOW, "the pol step windows")

    def level(time):
        return uniform(t, v, STEP, time + LEVEL_SPAN[0], time + LEVEL_SPAN[1])[1].mean()

    def trace(time, span):
        return np.interp(time + STEP * np.arange(int(round(span / STEP)) + 1), t, v) - level(time)

    reference = times[kinds.index("reference")]
    pulse = uniform(t, v, STEP, reference, reference + NS)[1]
    swing = pulse.max() - pulse.min()
    if not swing > 0:
        raise WaveformError("the reference pulse has no swing")

    # a pol edge against out's level before it, a hold against the last pulse fired with pol steady
    excursions = []
    template = None
    for index, (time, stop, kind) in enumerate(zip(times, stops, kinds)):
        if kind == "pulse":
            template = index
            fired = uniform(t, v, STEP, time, time + NS)[1]
            if fired.max() - fired.min() < MIN_PULSE * swing:
                raise WaveformError(f"pulse at {time * 1e9:.3f} ns has under {MIN_PULSE:.0%} of the reference's swing")
        if kind == "pol":
            excursion = np.abs(trace(time, stop - time)).max()
        elif kind == "hold":
            if template is None:
                raise WaveformError(f"hold at {time * 1e9:.3f} ns has no pulse before it to compare with")
            span = min(stop - time, stops[template] - times[template])
            excursion = np.abs(trace(time, span) - trace(times[template], span)).max()
        else:
            continue
        excursions.append((time, kind, excursion / swing))
    return swing, excursions


def run_figures(folder, column):
    t, v = read_wrdata(folder / "pol_step.txt", column)
    times, kinds = read_events(folder / "pol_step_events.txt")
    swing, excursions = steps(t, v, times, kinds)
    for time, kind, share in excursions:
        print(f"{kind} at {time * 1e9:.3f} ns: {100 * share:.3f}% of the reference", file=sys.stderr)
    idle = max(share for _, kind, share in excursions if kind == "pol")
    held = max(share for _, kind, share in excursions if kind == "hold")
    return {
        "reference_vpp_mv": swing * 1e3,
        "pol_step_pct": 100 * max(idle, held),
        "idle_step_pct": 100 * idle,
        "hold_step_pct": 100 * held,
    }


def main(argv=None):
    post_command("pol_step", "Largest excursion at out after a pol edge, over the reference pulse's peak-to-peak.",
                 "pol_step.txt and pol_step_events.txt", run_figures, argv)


if __name__ == "__main__":
    main()
