import math

import pytest

from kanfold.fit import gain_ps_per_mv, zero_fit

X = [-0.010, -0.004, 0.003, 0.012]
Y = [1500.0 * (x - 0.0025) for x in X]


def test_known_line():
    x0, slope = zero_fit(X, Y)
    assert x0 == pytest.approx(0.0025, rel=1e-9)
    assert slope == pytest.approx(1500.0, rel=1e-9)
    assert gain_ps_per_mv(slope) == pytest.approx(1.5, rel=1e-9)


def test_least_squares_not_end_points():
    # the end points alone would give a zero at 2/3
    x0, slope = zero_fit([0.0, 1.0, 2.0], [-1.0, 1.0, 2.0])
    assert slope == pytest.approx(1.5, rel=1e-12)
    assert x0 == pytest.approx(5.0 / 9.0, rel=1e-12)


def test_sign_of_y():
    x0, slope = zero_fit(X, [-y for y in Y])
    assert x0 == pytest.approx(0.0025, rel=1e-9)
    assert slope == pytest.approx(-1500.0, rel=1e-9)


def test_point_order():
    order = [2, 0, 3, 1]
    shuffled = zero_fit([X[i] for i in order], [Y[i] for i in order])
    reversed_order = zero_fit(X[::-1], Y[::-1])
    for x0, slope in (shuffled, reversed_order):
        assert x0 == pytest.approx(0.0025, rel=1e-9)
        assert slope == pytest.approx(1500.0, rel=1e-9)


def test_extrapolation_limit():
    x0, slope = zero_fit([0.0, 0.001], [2.9, 3.9])
    assert x0 == pytest.approx(-0.0029, rel=1e-9)
    with pytest.raises(ValueError):
        zero_fit([0.0, 0.001], [3.1, 4.1])
    with pytest.raises(ValueError):
        zero_fit([0.0, 0.001], [-4.1, -3.1])


@pytest.mark.parametrize("x, y", [
    ([], []),
    ([0.001], [1.0]),
    ([0.0, 0.001, 0.002], [1.0, 2.0]),
    ([0.0, math.nan], [1.0, -1.0]),
    ([0.0, 0.001], [1.0, math.inf]),
    ([0.001, 0.001, 0.001], [-1.0, 0.0, 1.0]),
    ([0.0, 0.001, 0.002], [0.0, 0.0, 0.0]),
    ([0.0, 0.001, 0.002], [5.0, 5.0, 5.0]),
])
def test_bad_points_raise(x, y):
    with pytest.raises(ValueError):
        zero_fit(x, y)


def test_bad_slope_raises():
    with pytest.raises(ValueError):
        gain_ps_per_mv(math.nan)
