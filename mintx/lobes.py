import numpy as np
from scipy.optimize import least_squares

from mintx.pulse import LOBE_NAMES, NS, STEP, find_lobes
from mintx.waveform import WaveformError, as_record, require_span, uniform

SHAPE_RANGE = (1.0, 6.0)
WIDTH_RANGE = (2e-12, 150e-12)
DELAY_RANGE = 25e-12
FIELDS = ("delay_s", "rise_s", "fall_s", "amp_a", "shape")


def lobe(t, delay, rise, fall, amp, shape):
    """One lobe of output current: a power of a half cosine, rounded at its tip like the device current."""
    phase = np.where(t <= delay, (delay - t) / rise, (t - delay) / fall)
    return amp * np.where(phase < 1, np.cos(np.pi / 2 * np.clip(phase, 0, 1)), 0) ** shape


def lobe_sum(t, lobes):
    return sum(lobe(t, *(item[field] for field in FIELDS)) for item in lobes)


def fit_pole(t, current, voltage):
    """R and C of the out node from i = v/R + C dv/dt, both records relative to idle."""
    t, current = as_record(t, current)
    dv = np.gradient(voltage, t)
    design = np.column_stack([voltage, dv])
    (conductance, capacitance), *_ = np.linalg.lstsq(design, current, rcond=None)
    if not (conductance > 0 and capacitance > 0):
        raise WaveformError(f"out node fit gave G = {conductance:.4g} S and C = {capacitance:.4g} F, "
                            "both must be positive")
    residual = current - design @ np.array([conductance, capacitance])
    return 1 / conductance, capacitance, np.abs(residual).max() / np.abs(current).max()


def _half_time(times, current, index, direction):
    level = abs(current[index]) / 2
    step = index
    while 0 <= step + direction < len(current) and abs(current[step]) > level:
        step += direction
    return abs(times[step] - times[index])


def _start(times, current):
    peak = np.abs(current).max()
    start = []
    for value, _, delay in find_lobes(times, current, 0.0, peak):
        index = int(np.argmin(np.abs(times - delay)))
        for direction in (-1, 1):
            # a lobe of shape 1.5 is at half its peak 0.57 of its width from the tip
            width = float(np.clip(_half_time(times, current, index, direction) / 0.57, *WIDTH_RANGE))
            start.append(width)
        start[-2:] = [delay, *start[-2:], value, 1.5]
    return np.array(start)


def fit_lobes(t, current, t_edge):
    """Delay (from the data edge), rise, fall, amplitude and shape of the four lobes of the output current."""
    t, current = as_record(t, current)
    require_span(t, t_edge, t_edge + NS, "the lobe fit window")
    times, window = uniform(t, current, STEP, t_edge, t_edge + NS)
    offset = times - t_edge
    start = _start(offset, window)

    lower, upper = [], []
    for index in range(4):
        delay = start[5 * index]
        amp = start[5 * index + 3]
        lower += [delay - DELAY_RANGE, WIDTH_RANGE[0], WIDTH_RANGE[0], min(0, 3 * amp), SHAPE_RANGE[0]]
        upper += [delay + DELAY_RANGE, WIDTH_RANGE[1], WIDTH_RANGE[1], max(0, 3 * amp), SHAPE_RANGE[1]]
    start = np.clip(start, lower, upper)
    scale = np.array([1e-12, 1e-12, 1e-12, 1e-3, 1.0] * 4)

    def residual(x):
        lobes = [dict(zip(FIELDS, x[5 * i:5 * i + 5])) for i in range(4)]
        return (lobe_sum(offset, lobes) - window) / np.abs(window).max()

    result = least_squares(residual, start, bounds=(lower, upper), x_scale=scale, method="trf",
                           max_nfev=4000)
    if not result.success:
        raise WaveformError(f"lobe fit did not converge: {result.message}")
    lobes = [dict(zip(FIELDS, result.x[5 * i:5 * i + 5])) for i in range(4)]
    error = np.sqrt(np.mean(result.fun ** 2))
    return dict(zip(LOBE_NAMES, lobes)), error


def idle(t, v, t_edge):
    return uniform(t, v, STEP, t_edge - 0.4 * NS, t_edge - 0.05 * NS)[1].mean()


def model_params(t, current, out, t_edge, t_bit=NS):
    """The model's parameters from the core's current into out and the out voltage, both from one run."""
    t, current = as_record(t, current)
    current = current - idle(t, current, t_edge)
    out = out - idle(t, out, t_edge)
    times, current_grid = uniform(t, current, STEP, t_edge - 0.2 * NS, t_edge + 1.3 * NS)
    _, out_grid = uniform(t, out, STEP, t_edge - 0.2 * NS, t_edge + 1.3 * NS)
    resistance, capacitance, pole_error = fit_pole(times, current_grid, out_grid)
    lobes, lobe_error = fit_lobes(times, current_grid, t_edge)

    params = {"step_s": STEP, "bit_s": t_bit, "r_ohm": resistance, "c_f": capacitance}
    for name, figures in lobes.items():
        params.update({f"{name}_{field}": figures[field] for field in FIELDS})
    return params, pole_error, lobe_error
