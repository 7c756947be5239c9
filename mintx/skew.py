import math
from typing import NamedTuple

from mintx.waveform import WaveformError, as_record, crossing, tip_time

TAU_TARGET = 69e-12
TIE = 1e-15
CODES = range(8)


class Best(NamedTuple):
    code: int
    skew: float
    tau: float


def skew(t1, t2, t3, t4):
    """Skew of one polarity from its four triangle tips in slot order."""
    return (3 * t2 + t4 - t1 - 3 * t3) / 4


def _code(code, name):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ValueError(f"{name}: {code!r} is not a trim code")
    return code


def _tips(times, name):
    rows = {}
    for code, row in times.items():
        _code(code, name)
        try:
            tips = tuple(float(value) for value in row)
        except (TypeError, ValueError):
            raise ValueError(f"{name}[{code}] must be four tip times, got {row!r}") from None
        if len(tips) != 4:
            raise ValueError(f"{name}[{code}] must be four tip times, got {row!r}")
        if not all(math.isfinite(value) for value in tips):
            raise ValueError(f"{name}[{code}] is not finite: {row!r}")
        rows[code] = tips
    if not rows:
        raise ValueError(f"{name} is empty")
    return rows


def best_code(times, taus, tau_lo, tau_hi, name="times"):
    """The code of smallest skew magnitude among those whose stage delay lies in tau_lo to tau_hi.

    times maps a code to the four tips in slot order, taus maps the same codes to the line's stage delay.
    """
    times = _tips(times, name)
    try:
        delays = {code: float(tau) for code, tau in taus.items()}
    except (AttributeError, TypeError, ValueError):
        raise ValueError(f"{name}: stage delays must map each code to a number") from None
    if set(delays) != set(times):
        raise ValueError(f"{name}: stage delays given for codes {sorted(delays)}, tips for {sorted(times)}")
    if not all(math.isfinite(tau) and tau > 0 for tau in delays.values()):
        raise ValueError(f"{name}: every stage delay must be positive")

    kept = [Best(code, skew(*times[code]), delays[code]) for code in sorted(times)
            if tau_lo <= delays[code] <= tau_hi]
    if not kept:
        raise ValueError(f"{name}: no trim code puts the stage delay within {tau_lo * 1e12:.2f} "
                         f"to {tau_hi * 1e12:.2f} ps")

    # equal skews within a femtosecond go to the code nearer the delay target
    smallest = min(abs(entry.skew) for entry in kept)
    tied = [entry for entry in kept if abs(entry.skew) <= smallest + TIE]
    return min(tied, key=lambda entry: abs(entry.tau - TAU_TARGET))


def worse(first, second):
    """The skew of larger magnitude, sign kept; the first on a tie."""
    for value in (first, second):
        if not math.isfinite(value):
            raise ValueError(f"skew is not finite: {value}")
    return second if abs(second) > abs(first) else first


def codes_to_add(taus, tau_lo, tau_hi):
    """Codes next to those run that may still hold a stage delay in tau_lo to tau_hi.

    taus maps each code run to the line's stage delay. A larger code gives a shorter delay, so the
    search is bounded once the codes on both sides of the window have been run.
    """
    if not taus:
        raise ValueError("no codes run")
    codes = sorted(_code(code, "taus") for code in taus)
    if codes != list(range(codes[0], codes[-1] + 1)):
        raise ValueError(f"codes run are not contiguous: {codes}")
    delays = [float(taus[code]) for code in codes]
    if not all(math.isfinite(tau) and tau > 0 for tau in delays):
        raise ValueError(f"every stage delay must be positive, got {delays}")
    if any(later >= earlier for earlier, later in zip(delays, delays[1:])):
        raise ValueError(f"stage delay does not fall with the code: {[round(tau * 1e12, 2) for tau in delays]} ps")

    added = []
    if codes[0] > CODES[0] and delays[0] <= tau_hi:
        added.append(codes[0] - 1)
    if codes[-1] < CODES[-1] and delays[-1] >= tau_lo:
        added.append(codes[-1] + 1)
    return added


def polarity_times(t, edge, gates, taps, level, edge_sense, tap_sense, start, stop):
    """One polarity's four tips in slot order, timed from its line input edge, and its line's stage delay.

    gates is a list of (wave, sense) in slot order, sense -1 for a push gate that dips and 1 for a pull
    gate that rises; taps are the waves of the line's taps b0 and b4.
    """
    t, edge = as_record(t, edge)
    span = (t >= start) & (t <= stop)
    edge_time = crossing(t, edge, level, edge_sense, start)
    tap_times = [crossing(t, as_record(t, wave)[1], level, tap_sense, start) for wave in taps]
    if edge_time is None or None in tap_times or max(time for time, _ in [edge_time, *tap_times]) > stop:
        raise WaveformError(f"the line input or its taps do not cross {level:.3f} V from "
                            f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    tips = tuple(tip_time(t[span], as_record(t, wave)[1][span], sense) - edge_time[0] for wave, sense in gates)
    if len(tips) != 4:
        raise WaveformError(f"{len(tips)} gates given, four expected")
    return tips, (tap_times[1][0] - tap_times[0][0]) / 4
