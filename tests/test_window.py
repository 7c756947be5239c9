import pytest

from mintx.window import passes, shrink, sweep, window

LIMITS = {"f10_hi_ghz": (None, 10.6), "lf_reject_db": (12, None)}
TAUS = [80.0, 76.0, 72.0, 68.0, 64.0, 60.0, 56.0, 52.0]


def figures(tau):
    # the high edge rises and the low band gives way as the delay falls and rises
    return {"f10_hi_ghz": 10.0 + (64.0 - tau) * 0.1, "lf_reject_db": 12.0 + (76.0 - tau) * 0.5}


def test_known_window():
    low, high, closed_low, closed_high = window(TAUS, [figures(tau) for tau in TAUS], LIMITS)
    # 10.6 GHz at 58 ps, 12 dB at 76 ps
    assert low == pytest.approx(58.0)
    assert high == pytest.approx(76.0)
    assert closed_low and closed_high


def test_open_edge_is_the_last_code():
    rows = [figures(tau) for tau in TAUS]
    rows[0]["lf_reject_db"] = 13.0
    low, high, closed_low, closed_high = window(TAUS, rows, LIMITS)
    assert high == 80.0
    assert closed_low and not closed_high


def test_first_failing_row_sets_the_edge_in_both_orders():
    rows = [figures(tau) for tau in TAUS]
    rows[-2] = {"f10_hi_ghz": 10.0, "lf_reject_db": 14.0}
    rows[-1] = {"f10_hi_ghz": 11.8, "lf_reject_db": 6.0}
    for order in (LIMITS, dict(reversed(list(LIMITS.items())))):
        low, _, _, _ = window(TAUS, rows, order)
        # from 56 ps, lf_reject fails a quarter of the way to 52 ps and f10_hi a third
        assert low == pytest.approx(55.0)
    rows[-1] = {"f10_hi_ghz": 10.9, "lf_reject_db": 6.0}
    for order in (LIMITS, dict(reversed(list(LIMITS.items())))):
        low, _, _, _ = window(TAUS, rows, order)
        assert low == pytest.approx(55.0)
    rows[-1] = {"f10_hi_ghz": 11.8, "lf_reject_db": 10.0}
    for order in (LIMITS, dict(reversed(list(LIMITS.items())))):
        low, _, _, _ = window(TAUS, rows, order)
        assert low == pytest.approx(56.0 - 4.0 / 3)


def test_shrink_takes_the_local_step():
    taus = [80.0, 74.0, 69.0, 65.0]
    assert shrink(66.0, 78.0, taus) == pytest.approx((70.0, 72.0))


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="missing"):
        passes({"f10_hi_ghz": 9.0}, LIMITS)


def test_delays_must_fall_with_code():
    with pytest.raises(ValueError, match="fall"):
        window(list(reversed(TAUS)), [figures(tau) for tau in TAUS], LIMITS)


def test_nothing_passing_fails():
    rows = [{"f10_hi_ghz": 12.0, "lf_reject_db": 20.0} for _ in TAUS]
    with pytest.raises(ValueError, match="no code"):
        window(TAUS, rows, LIMITS)


def test_missing_run_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        sweep(tmp_path, "pulse", "tt")


def test_code_without_a_pulse_fails_and_bounds_the_window():
    rows = [figures(tau) for tau in TAUS]
    rows[0] = None
    rows[1]["lf_reject_db"] = 13.0
    low, high, _, closed_high = window(TAUS, rows, LIMITS)
    assert high == 76.0
    assert closed_high
