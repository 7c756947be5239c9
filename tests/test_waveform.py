import numpy as np
import pytest

from mintx.waveform import WaveformError, crossing, print_figures, read_raw, read_value, read_wrdata, tip_time, uniform


def test_reads_ngspice_wrdata(cases):
    t, load, source = read_wrdata(cases / "wrdata_rc.txt", ["v(out_load)", "V(IN)"])
    assert len(t) == len(load) == len(source) == 39
    assert t[0] == 0 and np.all(np.diff(t) > 0)


@pytest.mark.parametrize("name, message", [
    ("empty.txt", "empty file"),
    ("header_only.txt", "data rows"),
    ("few_points.txt", "data rows"),
    ("nan_value.txt", ":7: NaN"),
    ("time_backwards.txt", ":9: time does not increase"),
    ("short_row.txt", ":5: 1 fields"),
    ("text_value.txt", ":6: not a number"),
    ("other_column.txt", "no column 'v\\(out_load\\)'"),
])
def test_garbled_files_fail(cases, name, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(cases / name, "v(out_load)")


def test_repeated_time_keeps_the_later_row(cases):
    t, v = read_wrdata(cases / "time_repeated.txt", "v(out_load)")
    assert len(t) == 12 and t[-1] == pytest.approx(1.1e-10) and v[-1] == pytest.approx(0.012)


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt", "v(out_load)")


def test_uniform_is_linear_between_samples():
    t = np.array([0.0, 1e-12, 5e-12, 6e-12])
    v = np.array([0.0, 1.0, -3.0, 0.0])
    grid, values = uniform(t, v, 1e-12)
    assert len(grid) == 7
    assert values == pytest.approx([0, 1, 0, -1, -2, -3, 0])
    with pytest.raises(WaveformError, match="truncated"):
        uniform(t, v, 1e-12, 0, 7e-12)


def test_edge_file(cases, tmp_path):
    path = tmp_path / "edge.txt"
    path.write_text("t_edge = 2.05e-08\n")
    assert read_value(path, "t_edge") == 2.05e-8
    for name in ("edge_garbled.txt", "edge_two_lines.txt", "edge_wrong_name.txt", "empty.txt"):
        with pytest.raises(WaveformError):
            read_value(cases / name, "t_edge")
    with pytest.raises(WaveformError, match="cannot read"):
        read_value(tmp_path / "absent.txt", "t_edge")


def test_figures_never_print_nan(capsys):
    with pytest.raises(WaveformError, match="ratio"):
        print_figures({"vpp_mv": 300.0, "ratio": float("nan")})
    assert capsys.readouterr().out == ""
    print_figures({"vpp_mv": 301.25, "lobe_signs_ok": 1})
    assert capsys.readouterr().out == "vpp_mv = 301.25\nlobe_signs_ok = 1\n"


def test_raw_names_with_spaces_and_values(cases):
    names, data = read_raw(cases / "noise_rawfile.txt")
    assert names == ["frequency", "onoise_n.x1.xm1.nsg13_lv_pmos_idid",
                     "onoise_n.x1.xr1.nr1_body thermal noise", "onoise_spectrum"]
    assert data.shape == (2, 4)
    assert data[1, 0] == 1.0e7
    assert data[0, 2] == 4.0e-9


def test_raw_short_values_fail(cases, tmp_path):
    text = (cases / "noise_rawfile.txt").read_text().rsplit("\n", 3)[0] + "\n"
    path = tmp_path / "cut.raw"
    path.write_text(text)
    with pytest.raises(WaveformError, match="points"):
        read_raw(path)


def test_raw_not_a_rawfile_fails(tmp_path):
    path = tmp_path / "plain.txt"
    path.write_text("time v(out)\n0 1\n")
    with pytest.raises(WaveformError, match="rawfile"):
        read_raw(path)


def test_sweep_scale_is_named(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("v-sweep v(out)\n" + "".join(f"{0.1 * k} {1.2 - 0.1 * k}\n" for k in range(12)))
    level, out = read_wrdata(path, "v(out)", scale="v-sweep")
    assert level[3] == pytest.approx(0.3) and out[3] == pytest.approx(0.9)
    with pytest.raises(WaveformError, match="not time"):
        read_wrdata(path, "v(out)")


def test_crossing_time_and_slope():
    t = np.linspace(0, 10e-12, 11)
    ramp = 0.1e12 * t
    time, slope = crossing(t, ramp, 0.55, 1)
    assert time == pytest.approx(5.5e-12)
    assert slope == pytest.approx(0.1e12)
    assert crossing(t, ramp, 0.55, -1) is None
    assert crossing(t, ramp[::-1], 0.55, -1)[0] == pytest.approx(4.5e-12)
    assert crossing(t, ramp, 0.55, 1, after=6e-12) is None


def test_tip_time_between_samples():
    # a rounded tip at 3.3 ps sampled every 1 ps, as a minimum and as a maximum
    t = np.arange(0, 10e-12, 1e-12)
    hump = 1 - ((t - 3.3e-12) / 4e-12) ** 2
    assert tip_time(t, hump, 1) == pytest.approx(3.3e-12, abs=0.01e-12)
    assert tip_time(t, -hump, -1) == pytest.approx(3.3e-12, abs=0.01e-12)
    with pytest.raises(WaveformError, match="edge"):
        tip_time(t, hump, -1)
