import math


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
