import math

import numpy as np

from mintx.waveform import WaveformError, crossing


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


def worst(totals):
    if not totals:
        raise ValueError("no jitter totals")
    for name, value in totals.items():
        if not (math.isfinite(value) and value >= 0):
            raise ValueError(f"jitter total {name!r} is {value}")
    name = max(totals, key=totals.get)
    return name, totals[name]


def last_lobe(t, load, gate, sign, start):
    """Trailing half-peak of the pulse's last lobe on the load: its time and |dv/dt| there.

    sign is the lobe's sign on the load (-1 for lobe D, 1 for lobe A'). The lobe's output gate swings the
    other way, and the lobe is the tip of the load nearest the gate's extremum, because the inner lobe of
    the same sign two slots earlier is the larger one.
    """
    if sign not in (1, -1):
        raise ValueError(f"sign must be 1 or -1, got {sign}")
    t, load, gate = (np.asarray(values, dtype=float) for values in (t, load, gate))
    before = t < start
    if not before.any() or before.all():
        raise WaveformError(f"the record must cover the edge at {start * 1e9:.3f} ns on both sides")
    load = load - load[before].mean()

    gate_tip = t[int(np.argmax(np.where(before, -np.inf, -sign * gate)))]
    near = (t > gate_tip - 50e-12) & (t < gate_tip + 100e-12)
    tip = int(np.argmax(np.where(near, sign * load, -np.inf)))
    if not sign * load[tip] > 0:
        raise WaveformError(f"no lobe of sign {sign:+d} on the load near the gate's tip at {gate_tip * 1e9:.4f} ns")

    found = crossing(t[tip:], load[tip:], load[tip] / 2, -sign, t[tip])
    if found is None:
        raise WaveformError("the last lobe has no trailing half-peak on the load")
    return found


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
