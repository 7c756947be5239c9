import numpy as np
import pytest

from conftest import PEAK_FREQUENCY, fifth_derivative, fifth_derivative_spectrum
from mintx.psd import analytic_psd, continuous_psd, line_levels, mask_margin, prbs10
from mintx.waveform import WaveformError

T_BIT = 1e-9
STEP = 1e-12
T0 = 5e-9


def prbs_record(bits, peak=0.15):
    pulse = fifth_derivative(STEP * np.arange(1000), 0.4e-9, peak)
    t = T0 + STEP * np.arange(len(bits) * 1000 + 1)
    v = np.append(np.kron(bits, pulse), 0.0)
    return t, v


@pytest.fixture(scope="module")
def full_period():
    bits = prbs10(1023, 0x3FF)
    freq, psd = continuous_psd(*prbs_record(bits), T_BIT, T0, len(bits))
    return bits, freq, psd


def test_prbs10_is_maximal_length():
    bits = prbs10(2046, 0x155)
    assert np.array_equal(bits[:1023], bits[1023:])
    assert bits[:1023].sum() == 512
    assert not any(np.array_equal(bits[:1023], np.roll(bits[:1023], shift)) for shift in (1, 7, 511))
    with pytest.raises(ValueError):
        prbs10(10, 0)


def test_full_period_matches_analytic(full_period):
    bits, freq, psd = full_period
    near = (freq > 0.85 * PEAK_FREQUENCY) & (freq < 1.15 * PEAK_FREQUENCY)
    expected = analytic_psd(fifth_derivative_spectrum(freq[near] + 0.5e6), bits.mean(), T_BIT)
    assert np.abs(psd[near] - expected).max() < 0.5


def test_doubled_amplitude_adds_6_db(full_period):
    bits, freq, psd = full_period
    _, doubled = continuous_psd(*prbs_record(bits, peak=0.3), T_BIT, T0, len(bits))
    near = (freq > 6e9) & (freq < 8e9)
    assert doubled[near] - psd[near] == pytest.approx(20 * np.log10(2), abs=0.01)


def test_mean_pulse_lines():
    bits = prbs10(1023, 0x3FF)
    freq, level = line_levels(*prbs_record(bits), T_BIT, T0, len(bits), f_max=12e9)
    assert freq == pytest.approx(1e9 * np.arange(1, 13))
    mean_spectrum = bits.mean() * fifth_derivative_spectrum(freq) / T_BIT
    expected = 10 * np.log10(2 * mean_spectrum ** 2 / 50 / 1e-3)
    assert level == pytest.approx(expected, abs=0.05)


def test_short_or_garbled_record_fails():
    bits = prbs10(1024, 0x3FF)
    t, v = prbs_record(bits)
    with pytest.raises(WaveformError, match="1024 bit slots"):
        continuous_psd(t[:-5000], v[:-5000], T_BIT, T0, 1024)
    with pytest.raises(WaveformError, match="1024 bit slots"):
        continuous_psd(t, v, T_BIT, T0 - 1e-9, 1024)
    backwards = t.copy()
    backwards[1000], backwards[1001] = t[1001], t[1000]
    with pytest.raises(WaveformError, match="time does not increase"):
        continuous_psd(backwards, v, T_BIT, T0, 1024)
    v[1234] = np.nan
    with pytest.raises(WaveformError, match="NaN"):
        continuous_psd(t, v, T_BIT, T0, 1024)


def test_mask_margin_picks_the_worst_bin():
    freq = 1e6 * np.arange(12000)
    flat = np.full(freq.shape, -90.0)
    assert mask_margin(freq, flat) == (pytest.approx(-75.3 + 90), 960e6)
    for first, second in ((-50.0, -47.0), (-47.0, -50.0)):
        psd = flat.copy()
        psd[4000], psd[10599] = first, second
        worst = 4000 if first > second else 10599
        assert mask_margin(freq, psd) == (pytest.approx(-41.3 - max(first, second)), freq[worst])
    psd = flat.copy()
    psd[10600] = -50.0
    assert mask_margin(freq, psd) == (pytest.approx(-1.3), 10600e6)
    with pytest.raises(ValueError):
        mask_margin(freq[:-1], flat)


def test_cusp_lobe_matches_its_spectrum():
    # a squared triangle of half-width h, the current shape of a device driven past threshold
    # by a triangle, has the spectrum 4/(h w^2) - 4 sin(w h)/(h^2 w^3)
    half, peak = 60e-12, 0.2
    offset = STEP * np.arange(1000) - 400e-12
    pulse = peak * np.clip(1 - np.abs(offset) / half, 0, None) ** 2
    bits = prbs10(1023, 0x3FF)
    t = T0 + STEP * np.arange(len(bits) * 1000 + 1)
    v = np.append(np.kron(bits, pulse), 0.0)
    freq, psd = continuous_psd(t, v, T_BIT, T0, len(bits))

    band = (freq > 0.5e9) & (freq < 10e9)
    omega = 2 * np.pi * (freq[band] + 0.5e6)
    spectrum = peak * (4 / (half * omega ** 2) - 4 * np.sin(omega * half) / (half ** 2 * omega ** 3))
    expected = analytic_psd(spectrum, bits.mean(), T_BIT)
    assert np.abs(psd[band] - expected).max() < 0.5
