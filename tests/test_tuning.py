import pytest

from noovar import tuning


def bowed_curve(bow, points=23):
    vtunes = [0.40 + 0.02 * k for k in range(points)]
    codes = []
    for v in vtunes:
        x = (v - 0.46) / 0.24
        codes.append(2 + 11 * x + 4 * bow * 11 * x * (1 - x))
    return vtunes, codes


@pytest.mark.parametrize("bow", [0.02, -0.02, 0.05, -0.05])
def test_quadratic_gives_its_bow(bow):
    vtunes, codes = bowed_curve(bow)
    assert tuning.nonlinearity_pct(vtunes, codes) == pytest.approx(abs(bow) * 100, rel=0.02)


def test_straight_line_is_zero():
    vtunes, codes = bowed_curve(0.0)
    assert tuning.nonlinearity_pct(vtunes, codes) == pytest.approx(0.0, abs=1e-9)


def test_order_of_points_does_not_matter():
    vtunes, codes = bowed_curve(0.03)
    assert tuning.nonlinearity_pct(vtunes[::-1], codes[::-1]) == pytest.approx(3.0, rel=0.02)


def test_sweep_short_of_code_13_fails():
    vtunes, codes = bowed_curve(0.0, points=10)
    with pytest.raises(tuning.TuningError):
        tuning.nonlinearity_pct(vtunes, codes)


def test_falling_or_nan_curve_fails():
    vtunes, codes = bowed_curve(0.0)
    with pytest.raises(tuning.TuningError):
        tuning.nonlinearity_pct(vtunes, codes[::-1])
    codes[5] = float("nan")
    with pytest.raises(tuning.TuningError):
        tuning.nonlinearity_pct(vtunes, codes)


def test_too_few_points_fail():
    with pytest.raises(tuning.TuningError):
        tuning.nonlinearity_pct([0.5, 0.7], [2, 13])
