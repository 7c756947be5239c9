import pytest

from mintx.skew import best_pair, skew

PS = 1e-12
T0 = 300 * PS


def path_n(tau_n):
    return [(T0 + tau, T0 + 3 * tau) for tau in tau_n]


def path_p(tau_p, offset=0.0):
    return [(T0 + 2 * tau + offset, T0 + 4 * tau + offset) for tau in tau_p]


def test_equal_spacing_has_no_skew():
    tau = 69 * PS
    assert skew(T0, T0 + tau, T0 + 2 * tau, T0 + 3 * tau) == pytest.approx(0, abs=1e-18)


def test_delaying_b_makes_skew_positive():
    tau = 69 * PS
    assert skew(T0, T0 + tau + PS, T0 + 2 * tau, T0 + 3 * tau) == pytest.approx(0.75 * PS)


def test_known_best_pair():
    # these lobe times give a skew of 2.5 (tau_p - tau_n) + offset
    times_n = path_n([PS * value for value in (64.0, 65.9, 67.8, 69.7, 71.6, 73.5, 75.4, 77.3)])
    times_p = path_p([PS * value for value in (63.0, 65.5, 68.0, 70.5, 73.0, 75.5, 78.0, 80.5)], offset=-1.5 * PS)
    pair = best_pair(times_n, times_p)
    assert (pair.code_n, pair.code_p) == (3, 3)
    assert pair.skew == pytest.approx(2.5 * 0.8 * PS - 1.5 * PS)
    assert pair.tau_n == pytest.approx(69.7 * PS)
    assert pair.tau_p == pytest.approx(70.5 * PS)


def test_equal_skews_in_both_orders():
    # +2.5 ps and -2.5 ps of skew, the first pair nearer 69 ps
    near, far = 68.5 * PS, 70.5 * PS
    times_p = path_p([69.5 * PS])
    pair = best_pair(path_n([near, far]), times_p)
    assert pair.code_n == 0 and pair.tau_n == pytest.approx(near)
    pair = best_pair(path_n([far, near]), times_p)
    assert pair.code_n == 1 and pair.tau_n == pytest.approx(near)


def test_pair_outside_delay_window_is_never_chosen():
    times_n = path_n([66.5 * PS, 68.0 * PS])
    times_p = path_p([66.5 * PS, 68.6 * PS])
    pair = best_pair(times_n, times_p)
    assert (pair.code_n, pair.code_p) == (1, 1)
    assert pair.skew == pytest.approx(1.5 * PS)


def test_no_pair_in_window_fails():
    with pytest.raises(ValueError, match="no trim pair"):
        best_pair(path_n([60 * PS, 75 * PS]), path_p([69 * PS]))


def test_garbled_times_fail():
    with pytest.raises(ValueError, match=r"times_p\[1\]"):
        best_pair(path_n([69 * PS]), [(T0, T0 + 138 * PS), (T0,)])
    with pytest.raises(ValueError, match="not finite"):
        best_pair([(T0, float("nan"))], path_p([69 * PS]))


def test_line_delays_bound_the_search_when_given():
    # the lobe times alone put code 0 inside the window; the lines' own delays put it outside
    times_n = path_n([68.0 * PS, 69.0 * PS])
    times_p = path_p([68.0 * PS, 69.5 * PS])
    assert best_pair(times_n, times_p).code_n == 0
    pair = best_pair(times_n, times_p, taus_n=[66.0 * PS, 69.0 * PS], taus_p=[69.0 * PS, 69.0 * PS])
    assert pair.code_n == 1 and pair.tau_n == pytest.approx(69.0 * PS)


def test_line_delays_of_wrong_length_fail():
    with pytest.raises(ValueError, match="taus_n"):
        best_pair(path_n([69 * PS]), path_p([69 * PS]), taus_n=[69 * PS, 70 * PS])
