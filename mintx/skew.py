import math
from typing import NamedTuple

TAU_TARGET = 69e-12
TIE = 1e-15


class Pair(NamedTuple):
    code_n: int
    code_p: int
    skew: float
    tau_n: float
    tau_p: float


def skew(t_a, t_b, t_c, t_d):
    return (3 * t_b + t_d - t_a - 3 * t_c) / 4


def _times(table, name):
    rows = []
    for code, row in enumerate(table):
        try:
            first, second = (float(value) for value in row)
        except (TypeError, ValueError):
            raise ValueError(f"{name}[{code}] must be two lobe times, got {row!r}") from None
        if not (math.isfinite(first) and math.isfinite(second)):
            raise ValueError(f"{name}[{code}] is not finite: {row!r}")
        rows.append((first, second))
    if not rows:
        raise ValueError(f"{name} is empty")
    return rows


def _delays(taus, times, name):
    """Stage delays of a line by code: as given (from its taps), or from its two lobe times."""
    if taus is None:
        return [(second - first) / 2 for first, second in times]
    taus = [float(tau) for tau in taus]
    if len(taus) != len(times) or not all(math.isfinite(tau) and tau > 0 for tau in taus):
        raise ValueError(f"{name} must be one positive delay a code")
    return taus


def best_pair(times_n, times_p, taus_n=None, taus_p=None, tau_lo=67e-12, tau_hi=71e-12):
    times_n = _times(times_n, "times_n")
    times_p = _times(times_p, "times_p")
    taus_n = _delays(taus_n, times_n, "taus_n")
    taus_p = _delays(taus_p, times_p, "taus_p")

    pairs = []
    for code_n, (t_a, t_c) in enumerate(times_n):
        for code_p, (t_b, t_d) in enumerate(times_p):
            tau_n = taus_n[code_n]
            tau_p = taus_p[code_p]
            if tau_lo <= tau_n <= tau_hi and tau_lo <= tau_p <= tau_hi:
                pairs.append(Pair(code_n, code_p, skew(t_a, t_b, t_c, t_d), tau_n, tau_p))
    if not pairs:
        raise ValueError(f"no trim pair puts both stage delays within {tau_lo * 1e12:.1f} "
                         f"to {tau_hi * 1e12:.1f} ps")

    # equal skews within a femtosecond go to the pair nearer the delay target
    smallest = min(abs(pair.skew) for pair in pairs)
    tied = [pair for pair in pairs if abs(pair.skew) <= smallest + TIE]
    return min(tied, key=lambda pair: abs(pair.tau_n - TAU_TARGET) + abs(pair.tau_p - TAU_TARGET))
