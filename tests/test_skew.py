import numpy as np
import pytest

from mintx.skew import TAU_TARGET, best_code, codes_to_add, polarity_times, skew, worse
from mintx.waveform import WaveformError, read_wrdata

PS = 1e-12
T0 = 300 * PS
LO, HI = 62.08 * PS, 76.66 * PS


def tips(tau, offset=0.0):
    # slot k at T0 + k tau, with the second slot moved by offset (a skew of 0.75 offset)
    return (T0, T0 + tau + offset, T0 + 2 * tau, T0 + 3 * tau)


def test_equal_spacing_has_no_skew():
    assert skew(*tips(69 * PS)) == pytest.approx(0, abs=1e-18)


def test_each_slot_has_its_weight():
    tau = 69 * PS
    base = list(tips(tau))
    for slot, weight in enumerate((-0.25, 0.75, -0.75, 0.25)):
        moved = list(base)
        moved[slot] += PS
        assert skew(*moved) == pytest.approx(weight * PS)


def test_known_best_code():
    times = {1: tips(80 * PS, 0.4 * PS), 2: tips(69 * PS, 2.0 * PS), 3: tips(63 * PS, -1.2 * PS)}
    taus = {1: 80 * PS, 2: 69 * PS, 3: 63 * PS}
    best = best_code(times, taus, LO, HI)
    assert best.code == 3
    assert best.skew == pytest.approx(-0.9 * PS)
    assert best.tau == pytest.approx(63 * PS)


def test_smaller_skew_outside_the_window_is_never_chosen():
    times = {1: tips(80 * PS), 2: tips(69 * PS, 2.0 * PS)}
    best = best_code(times, {1: 80 * PS, 2: 69 * PS}, LO, HI)
    assert best.code == 2 and best.skew == pytest.approx(1.5 * PS)


@pytest.mark.parametrize("order", [(2, 3), (3, 2)])
def test_equal_skews_go_to_the_code_nearer_the_target(order):
    # +1.5 and -1.5 ps, code 2 nearer the delay target
    given = {2: (tips(TAU_TARGET + 0.5 * PS, 2.0 * PS), TAU_TARGET + 0.5 * PS),
             3: (tips(TAU_TARGET - 3.0 * PS, -2.0 * PS), TAU_TARGET - 3.0 * PS)}
    times = {code: given[code][0] for code in order}
    taus = {code: given[code][1] for code in order}
    best = best_code(times, taus, LO, HI)
    assert best.code == 2 and best.skew == pytest.approx(1.5 * PS)


def test_empty_window_fails():
    with pytest.raises(ValueError, match="no trim code"):
        best_code({1: tips(80 * PS), 3: tips(60 * PS)}, {1: 80 * PS, 3: 60 * PS}, LO, HI)


def test_garbled_search_input_fails():
    tau = {2: 69 * PS}
    with pytest.raises(ValueError, match="four tip times"):
        best_code({2: (T0, T0, T0)}, tau, LO, HI)
    with pytest.raises(ValueError, match="not finite"):
        best_code({2: (T0, np.nan, T0, T0)}, tau, LO, HI)
    with pytest.raises(ValueError, match="not a trim code"):
        best_code({8: tips(69 * PS)}, {8: 69 * PS}, LO, HI)
    with pytest.raises(ValueError, match="stage delays given"):
        best_code({2: tips(69 * PS), 3: tips(63 * PS)}, tau, LO, HI)
    with pytest.raises(ValueError, match="positive"):
        best_code({2: tips(69 * PS)}, {2: -69 * PS}, LO, HI)
    with pytest.raises(ValueError, match="empty"):
        best_code({}, {}, LO, HI)


@pytest.mark.parametrize("first, second, expected", [(1.0, -2.0, -2.0), (-2.0, 1.0, -2.0),
                                                      (3.0, -0.5, 3.0), (-0.5, 3.0, 3.0)])
def test_worse_keeps_the_larger_with_its_sign(first, second, expected):
    assert worse(first, second) == expected


def test_worse_of_nan_fails():
    with pytest.raises(ValueError, match="not finite"):
        worse(1.0, float("nan"))


def test_codes_next_to_the_window_are_added():
    assert codes_to_add({1: 80 * PS, 2: 69 * PS, 3: 61 * PS}, LO, HI) == []
    assert codes_to_add({1: 76 * PS, 2: 69 * PS, 3: 63 * PS}, LO, HI) == [0, 4]
    assert codes_to_add({1: 80 * PS, 2: 69 * PS, 3: 63 * PS}, LO, HI) == [4]
    assert codes_to_add({6: 70 * PS, 7: 65 * PS}, LO, HI) == [5]


def test_garbled_codes_run_fail():
    with pytest.raises(ValueError, match="no codes"):
        codes_to_add({}, LO, HI)
    with pytest.raises(ValueError, match="contiguous"):
        codes_to_add({1: 80 * PS, 3: 63 * PS}, LO, HI)
    with pytest.raises(ValueError, match="does not fall"):
        codes_to_add({1: 69 * PS, 2: 72 * PS}, LO, HI)
    with pytest.raises(ValueError, match="positive"):
        codes_to_add({1: float("nan"), 2: 69 * PS}, LO, HI)


def triangle(t, tip, sense, idle=0.6, depth=0.3, half=50 * PS):
    return idle + sense * depth * np.clip(1 - np.abs(t - tip) / half, 0, None)


def ramp(t, middle, rising, vdd=1.2, width=30 * PS):
    up = vdd * np.clip((t - middle) / width + 0.5, 0, 1)
    return up if rising else vdd - up


def record(edge_time, slot_tips, senses, tap0, tap4, rising):
    t = np.arange(19.9e-9, 20.95e-9, 0.5 * PS)
    gates = [(triangle(t, tip, sense), sense) for tip, sense in zip(slot_tips, senses)]
    return t, ramp(t, edge_time, rising), gates, [ramp(t, tap0, rising), ramp(t, tap4, rising)]


@pytest.mark.parametrize("rising, senses", [(True, (-1, 1, -1, 1)), (False, (1, -1, 1, -1))])
def test_polarity_times_known_answer(rising, senses):
    edge = 20.01e-9
    slot_tips = [edge + delay * PS for delay in (261.0, 352.5, 429.0, 506.0)]
    t, line_input, gates, taps = record(edge, slot_tips, senses, 20.1e-9, 20.1e-9 + 4 * 69.5 * PS, rising)
    found, tau = polarity_times(t, line_input, gates, taps, 0.6, 1 if rising else -1, 1 if rising else -1,
                                19.9e-9, 20.95e-9)
    assert found == pytest.approx((261.0 * PS, 352.5 * PS, 429.0 * PS, 506.0 * PS), abs=0.1 * PS)
    assert tau == pytest.approx(69.5 * PS, abs=0.01 * PS)


def test_polarity_times_wrong_edge_fails():
    edge = 20.01e-9
    t, line_input, gates, taps = record(edge, [edge + 300 * PS] * 4, (-1, 1, -1, 1), 20.1e-9, 20.38e-9, True)
    with pytest.raises(WaveformError, match="do not cross"):
        polarity_times(t, line_input, gates, taps, 0.6, -1, 1, 19.9e-9, 20.95e-9)


def test_polarity_times_wrong_gate_sense_fails():
    edge = 20.01e-9
    t, line_input, gates, taps = record(edge, [edge + 300 * PS] * 4, (-1, 1, -1, 1), 20.1e-9, 20.38e-9, True)
    flipped = [(wave, -sense) for wave, sense in gates]
    with pytest.raises(WaveformError, match="tip"):
        polarity_times(t, line_input, flipped, taps, 0.6, 1, 1, 19.9e-9, 20.95e-9)


def test_garbled_gate_record_fails(cases):
    with pytest.raises(WaveformError, match="not a number"):
        read_wrdata(cases / "skew_gates_garbled.txt", ["v(xdut.xcore0.ga)"])
