import numpy as np

from mintx.waveform import WaveformError, as_record, require_span

LOAD = 50.0
STEP = 1e-12
BIN = 1e6

# the specification's bound on the model's PRBS spectrum, dBm/MHz
PSD_LIMIT = -41.3

# indoor UWB emission mask in dBm/MHz, each level from its lower edge up
MASK = ((0.0, -41.3), (0.96e9, -75.3), (1.61e9, -53.3), (1.99e9, -51.3), (3.1e9, -41.3), (10.6e9, -51.3))


def prbs10(n_bits, seed_state=0x3FF):
    if not 0 < seed_state < 1024:
        raise ValueError(f"PRBS-10 seed state must be 1 to 1023, got {seed_state}")
    state = seed_state
    bits = np.empty(n_bits, dtype=int)
    for index in range(n_bits):
        bit = ((state >> 9) ^ (state >> 6)) & 1
        state = ((state << 1) | bit) & 0x3FF
        bits[index] = bit
    return bits


def _dbm(watts):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(watts / 1e-3)


def _slots(t, v, t_bit, t0, n_bits, dt):
    per_bit = t_bit / dt
    samples = int(round(per_bit))
    if samples < 2 or abs(per_bit - samples) > 1e-6 * per_bit:
        raise WaveformError(f"bit time {t_bit:.4g} s is not a whole number of {dt:.4g} s steps")
    if n_bits < 1:
        raise WaveformError(f"need at least one bit slot, got {n_bits}")
    t, v = as_record(t, v)
    grid = t0 + dt * np.arange(n_bits * samples)
    require_span(t, grid[0], grid[-1], f"{n_bits} bit slots")
    return np.interp(grid, t, v).reshape(n_bits, samples)


def continuous_psd(t, v, t_bit, t0, n_bits, dt=STEP):
    slots = _slots(t, v, t_bit, t0, n_bits, dt)
    residual = (slots - slots.mean(axis=0)).ravel()
    count = residual.size

    # one-sided line powers into the load
    lines = np.abs(np.fft.rfft(residual)) ** 2 / count ** 2 / LOAD
    lines[1:] *= 2
    if count % 2 == 0:
        lines[-1] /= 2

    # Removing the mean pulse also empties the continuous part's own line at each multiple of the bit
    # rate, which leaves a 3 dB notch there. Those lines take the mean of their neighbours.
    harmonics = np.arange(n_bits, len(lines) - 1, n_bits)
    lines[harmonics] = (lines[harmonics - 1] + lines[harmonics + 1]) / 2

    # Each line's power is spread over its own resolution cell and summed per 1 MHz bin. The record is
    # not zero-padded, because padding turns a whole PRBS period into a spectrum that swings by about
    # 4 dB each way.
    spacing = 1 / (count * dt)
    cell_edges = np.concatenate([[0.0], (np.arange(len(lines)) + 0.5) * spacing])
    cumulative = np.concatenate([[0.0], np.cumsum(lines)])
    bin_edges = BIN * np.arange(int(cell_edges[-1] // BIN) + 1)
    power = np.diff(np.interp(bin_edges, cell_edges, cumulative))
    return bin_edges[:-1], _dbm(power)


def line_levels(t, v, t_bit, t0, n_bits, f_max=20e9, dt=STEP):
    mean_pulse = _slots(t, v, t_bit, t0, n_bits, dt).mean(axis=0)
    coefficients = np.fft.rfft(mean_pulse) / mean_pulse.size
    harmonics = np.arange(1, min(len(coefficients), int(f_max * t_bit) + 1))
    return harmonics / t_bit, _dbm(2 * np.abs(coefficients[harmonics]) ** 2 / LOAD)


def analytic_psd(pulse_spectrum, p_one, t_bit):
    if not 0 < p_one < 1:
        raise ValueError(f"probability of a one must be between 0 and 1, got {p_one}")
    density = 2 * p_one * (1 - p_one) * np.abs(np.asarray(pulse_spectrum)) ** 2 / t_bit / LOAD
    return _dbm(density * BIN)


def mask_level(freq):
    edges = np.array([edge for edge, _ in MASK])
    levels = np.array([level for _, level in MASK])
    return levels[np.searchsorted(edges, np.asarray(freq), side="right") - 1]


def mask_margin(freq, psd):
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.shape != psd.shape or not freq.size:
        raise ValueError(f"{freq.size} frequencies against {psd.size} PSD values")
    if np.isnan(psd).any() or np.any(freq < 0):
        raise ValueError("NaN in the PSD or a negative frequency")
    margin = mask_level(freq) - psd
    worst = margin.argmin()
    return margin[worst], freq[worst]
