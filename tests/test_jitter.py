import pytest

from mintx.jitter import combine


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
