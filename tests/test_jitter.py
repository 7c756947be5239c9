import numpy as np
import pytest

from mintx.jitter import combine, device_noise, worst
from mintx.waveform import WaveformError


def test_independent_parts_add_in_power():
    total, parts = combine([("s0", 0.3e-3, 1e9, None), ("s1", 0.3e-3, 1e9, None)])
    assert total == pytest.approx(0.4243, abs=1e-4)
    assert parts == pytest.approx({"s0": 0.3, "s1": 0.3})


def test_common_bias_parts_add_in_amplitude():
    total, _ = combine([("bias s0", 0.3e-3, 1e9, "line n"), ("bias s1", 0.6e-3, 2e9, "line n")])
    assert total == pytest.approx(0.6)


def test_groups_and_independent_parts_together():
    total, parts = combine([
        ("bias s0", 0.1e-3, 1e9, "line n"),
        ("stage s0", 0.3e-3, 1e9, None),
        ("bias s1", 0.1e-3, 1e9, "line n"),
        ("bias p", 0.2e-3, 1e9, "line p"),
    ])
    assert total == pytest.approx((0.2 ** 2 + 0.3 ** 2 + 0.2 ** 2) ** 0.5)
    assert list(parts) == ["bias s0", "stage s0", "bias s1", "bias p"]


@pytest.mark.parametrize("slew", [0.0, -1e9, float("nan")])
def test_bad_slew_fails(slew):
    with pytest.raises(ValueError, match="slew"):
        combine([("s0", 0.3e-3, slew, None)])


def test_bad_parts_fail():
    with pytest.raises(ValueError, match="twice"):
        combine([("s0", 0.3e-3, 1e9, None), ("s0", 0.3e-3, 1e9, None)])
    with pytest.raises(ValueError, match="noise"):
        combine([("s0", -0.3e-3, 1e9, None)])
    with pytest.raises(ValueError, match="no jitter parts"):
        combine([])


# flat densities over 1 GHz: xm1 has sources of 3 and 4 nV/rtHz beside its 5 nV/rtHz total
NOISE_NAMES = ["frequency", "inoise_spectrum", "onoise_n.xdut.xm1.nsg13_lv_nmos", "onoise_n.xdut.xm1.nsg13_lv_nmos_idid",
               "onoise_n.xdut.xm1.nsg13_lv_nmos_flicker", "onoise_n.xdut.xr1.nr1",
               "onoise_n.xdut.xr1.nr1_body thermal noise", "onoise_rload", "onoise_spectrum"]
NOISE_ROW = [0, 1e-9, 5e-9, 3e-9, 4e-9, 2e-9, 2e-9, 1e-9, 30 ** 0.5 * 1e-9]


def noise_table(row):
    data = np.array([row, row], dtype=float)
    data[:, 0] = [0, 1e9]
    return data


def test_device_noise_counts_each_device_once():
    powers = device_noise(NOISE_NAMES, noise_table(NOISE_ROW))
    assert powers == pytest.approx({"xdut.xm1": 25e-9, "xdut.xr1": 4e-9, "rload": 1e-9})


def test_device_noise_must_add_up_to_the_spectrum():
    row = list(NOISE_ROW)
    row[-1] = 60 ** 0.5 * 1e-9
    with pytest.raises(WaveformError, match="adds up"):
        device_noise(NOISE_NAMES, noise_table(row))
    with pytest.raises(WaveformError, match="onoise_spectrum"):
        device_noise(NOISE_NAMES[:-1], noise_table(NOISE_ROW[:-1]))


@pytest.mark.parametrize("totals", [{"pos": 0.31, "neg": 0.42}, {"neg": 0.42, "pos": 0.31}])
def test_worst_polarity_in_both_orders(totals):
    assert worst(totals) == ("neg", 0.42)


def test_bad_totals_fail():
    with pytest.raises(ValueError, match="no jitter totals"):
        worst({})
    with pytest.raises(ValueError, match="pos"):
        worst({"pos": float("nan"), "neg": 0.3})
