import math

import numpy as np

from mintx.waveform import WaveformError


def combine(parts):
    per_part = {}
    groups = {}
    independent = 0.0
    for name, noise, slew, group in parts:
        if name in per_part:
            raise ValueError(f"jitter part {name!r} given twice")
        if not (math.isfinite(slew) and slew > 0):
            raise ValueError(f"jitter part {name!r}: slew must be positive, got {slew}")
        if not (math.isfinite(noise) and noise >= 0):
            raise ValueError(f"jitter part {name!r}: noise must be zero or positive, got {noise}")
        sigma = noise / slew
        per_part[name] = sigma * 1e12
        if group is None:
            independent += sigma ** 2
        else:
            groups[group] = groups.get(group, 0.0) + sigma

    if not per_part:
        raise ValueError("no jitter parts")

    # common bias nodes move every stage of their line together
    total = math.sqrt(independent + sum(value ** 2 for value in groups.values()))
    return total * 1e12, per_part


def device_noise(names, data):
    """Output noise power of each device over the run's band, from the columns of a .noise rawfile.

    ngspice lists a device's total (onoise_<device>) beside each of its sources (onoise_<device>_<source>),
    so only the totals are summed, and they must add up to onoise_spectrum.
    """
    if names[:1] != ["frequency"] or "onoise_spectrum" not in names:
        raise WaveformError("not a noise rawfile: no frequency or onoise_spectrum column")
    freq = data[:, 0]
    labels = {label: column for column, label in enumerate(names)
              if label.startswith("onoise_") and label != "onoise_spectrum"}
    if not labels:
        raise WaveformError("the noise rawfile has no device columns")

    powers = {}
    for label, column in labels.items():
        name = label.split()[0]
        if any(name[:i] in labels for i, letter in enumerate(name) if letter == "_" and i > len("onoise")):
            continue
        device = name[len("onoise_n."):].rsplit(".", 1)[0] if name.startswith("onoise_n.") else name[len("onoise_"):]
        powers[device] = powers.get(device, 0.0) + np.trapezoid(data[:, column] ** 2, freq)

    total = np.trapezoid(data[:, names.index("onoise_spectrum")] ** 2, freq)
    if not math.isclose(sum(powers.values()), total, rel_tol=0.01):
        raise WaveformError(f"device noise adds up to {sum(powers.values()):.4g} V2, "
                            f"onoise_spectrum to {total:.4g} V2")
    return powers


def worst(totals):
    """The polarity of larger jitter and its figure, from {polarity: total}."""
    if not totals:
        raise ValueError("no jitter totals")
    for name, value in totals.items():
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"jitter total of {name!r} must be zero or positive, got {value}")
    name = max(totals, key=totals.get)
    return name, totals[name]
