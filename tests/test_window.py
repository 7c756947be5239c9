import pytest
from conftest import CASES

from mintx.window import best_code, evaluate, line_limits, main, passes, run_folder, shortfall, shrink, sweep, window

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


def write_sweep(root, corner="tt", drop=None, replace=None):
    """Run folders under root/runs from tests/cases/window_sweep.txt, and the two limits files under root/signoff."""
    (root / "signoff").mkdir()
    (root / "signoff/mintx.limits.toml").write_text((CASES / "window_limits.toml").read_text())
    (root / "signoff/mintx.toml").write_text((CASES / "window_project.toml").read_text())
    for line in (CASES / "window_sweep.txt").read_text().splitlines():
        if not line or line.startswith("#"):
            continue
        bench, code, *figures = line.split()
        folder = run_folder(root / "runs", bench, corner, int(code))
        folder.mkdir(parents=True)
        text = "".join(f"{name} = {value}\n" for name, value in (item.split("=") for item in figures))
        if replace and (bench, int(code)) == replace[:2]:
            text = text.replace(*replace[2:])
        if drop != (bench, int(code)):
            (folder / "run.log").write_text("ngspice log\n" + text)
    return root / "runs"


def test_each_line_takes_its_own_delay_and_pulse(tmp_path):
    runs = write_sweep(tmp_path)
    results = evaluate(runs, ["tt"], line_limits(tmp_path))
    line_n, line_p = results["tt", "N"], results["tt", "P"]
    # line N: 10.6 GHz at 58 ps and 12 dB at 76 ps of tau_n
    assert (line_n["low"], line_n["high"]) == pytest.approx((58.0, 76.0))
    assert line_n["code"] == 3
    # line P: the same rows on tau_p, and pol_match under 0.95 from 73 ps
    assert (line_p["low"], line_p["high"]) == pytest.approx((58.0, 73.0))
    assert (line_p["inner_low"], line_p["inner_high"]) == pytest.approx((62.0, 69.0))
    assert line_p["code"] == 5


def test_limits_by_line(tmp_path):
    write_sweep(tmp_path)
    limits = line_limits(tmp_path)
    assert limits["N"] == {"f10_hi_ghz": (None, 10.6), "lf_reject_db": (12, None)}
    assert limits["P"] == {"f10_hi_ghz": (None, 10.6), "lf_reject_db": (12, None), "pol_match": (0.95, None)}


def test_negative_pulse_without_a_pulse_row_fails(tmp_path):
    write_sweep(tmp_path)
    project = tmp_path / "signoff/mintx.toml"
    project.write_text(project.read_text().replace('figure = "pulse_neg.lf_reject_db"', 'figure = "pulse_x.lf"'))
    with pytest.raises(ValueError, match="no row on lf_reject_db"):
        line_limits(tmp_path)


def test_report_names_both_lines(tmp_path):
    runs = write_sweep(tmp_path)
    output = tmp_path / "window.rst"
    main([str(runs), str(output), "--root", str(tmp_path), "--corners", "tt", "--label", "a test sweep"])
    text = output.read_text()
    assert "on a test sweep" in text
    assert "Window 58.00 (closed) to 76.00 ps (closed), less one LSB 62.00 to 72.00 ps, code 011 at 68.00 ps." in text
    assert "Window 58.00 (closed) to 73.00 ps (closed), less one LSB 62.00 to 69.00 ps, code 101 at 64.00 ps." in text
    assert "     - 0.920" in text


def test_missing_line_delay_fails(tmp_path):
    runs = write_sweep(tmp_path, replace=("dline", 4, "tau_p_ps", "tau_x_ps"))
    with pytest.raises(SystemExit, match="no tau_p_ps at tt, code 100"):
        main([str(runs), str(tmp_path / "out.rst"), "--root", str(tmp_path), "--corners", "tt", "--label", "x"])
    assert not (tmp_path / "out.rst").exists()


def test_garbled_figure_fails(tmp_path):
    runs = write_sweep(tmp_path, replace=("pulse_neg", 5, "pol_match = 0.990", "pol_match = 0.99x"))
    with pytest.raises(SystemExit, match="pol_match is missing"):
        main([str(runs), str(tmp_path / "out.rst"), "--root", str(tmp_path), "--corners", "tt", "--label", "x"])


def test_missing_negative_run_fails(tmp_path):
    runs = write_sweep(tmp_path, drop=("pulse_neg", 2))
    with pytest.raises(SystemExit, match="pulse_neg/tt_code_at_2.0/run.log is missing"):
        main([str(runs), str(tmp_path / "out.rst"), "--root", str(tmp_path), "--corners", "tt", "--label", "x"])


def test_empty_window_is_written_and_fails(tmp_path):
    runs = write_sweep(tmp_path)
    project = tmp_path / "signoff/mintx.toml"
    project.write_text(project.read_text().replace("min = 0.95", "min = 0.995"))
    output = tmp_path / "window.rst"
    with pytest.raises(SystemExit, match="no window at tt line P"):
        main([str(runs), str(output), "--root", str(tmp_path), "--corners", "tt", "--label", "x"])
    assert "No window (no code passes every pulse row)." in output.read_text()


def test_shortfall_is_the_worst_share_of_a_limit():
    # 6 dB under a 12 dB row is half its limit, 11.66 GHz over 10.6 a tenth
    assert shortfall({"f10_hi_ghz": 11.66, "lf_reject_db": 6.0}, LIMITS) == pytest.approx(0.5)
    assert shortfall({"f10_hi_ghz": 10.0, "lf_reject_db": 13.2}, LIMITS) == pytest.approx(-0.0566, abs=1e-3)
    assert shortfall({"f10_hi_ghz": 10.0}, LIMITS) == float("inf")
    assert shortfall({}, LIMITS) == float("inf")


def test_best_code_takes_the_passing_code_nearest_the_target_in_both_orders():
    taus = {1: 76.0, 2: 69.5, 3: 63.0}
    rows = {code: figures(tau) for code, tau in taus.items()}
    for order in (list(rows), list(reversed(rows))):
        assert best_code({code: rows[code] for code in order}, taus, LIMITS, 69.0) == 2
        assert best_code({code: rows[code] for code in order}, taus, LIMITS, 64.0) == 3


def test_best_code_without_a_pass_takes_the_least_miss_in_both_orders():
    taus = {0: 80.0, 1: 74.0}
    rows = {0: {"f10_hi_ghz": 9.0, "lf_reject_db": 9.0}, 1: {"f10_hi_ghz": 9.0, "lf_reject_db": 11.0}}
    for order in ([0, 1], [1, 0]):
        assert best_code({code: rows[code] for code in order}, taus, LIMITS, 69.0) == 1
    rows[1] = {}
    assert best_code(rows, taus, LIMITS, 69.0) == 0
    with pytest.raises(ValueError):
        best_code({}, taus, LIMITS, 69.0)
