import math

import numpy as np
import pytest

from kanfold.calibration import MIDDLE, code_from_line, residual_codes, search, trim_bits


@pytest.mark.parametrize("dt, expected", [
    (10.4, 74),
    (-10.4, 53),
    (9.99, 73),
    (0.4, 64),
    (-0.4, 63),
    (200.0, 127),
    (-200.0, 0),
])
def test_known_codes(dt, expected):
    assert code_from_line(dt, MIDDLE, 1.0) == expected


def test_ties_stay_under_corrected():
    # dt = 0 at a trial code is not above, so the bit is dropped
    assert code_from_line(10.0, MIDDLE, 1.0) == 73
    assert code_from_line(0.0, MIDDLE, 1.0) == 63


def test_reference_code_and_step():
    assert code_from_line(10.4, 80, 1.0) == 90
    assert code_from_line(10.4, 80, 2.0) == 85
    assert code_from_line(-10.4, 80, 0.5) == 59


def test_residual_sweep_in_both_directions():
    step = 0.7
    for dt in np.arange(-40.0, 40.0, 0.0131):
        code = code_from_line(dt, MIDDLE, step)
        residual = dt - (code - MIDDLE) * step
        assert 0 < residual <= step + 1e-12
        assert residual_codes(residual, step) == pytest.approx(residual / step)


def test_trial_codes():
    codes = []

    def decide(code):
        codes.append(code)
        return 74.4 - code > 0

    assert search(decide) == 74
    assert codes == [64, 96, 80, 72, 76, 74, 75]


def test_a_bank_that_is_not_monotonic():
    # bit 4 weighs less than bits 3 to 0 together, so dt is not monotonic in the code
    weights = {6: 60.0, 5: 30.0, 4: 14.0, 3: 8.0, 2: 4.5, 1: 2.0, 0: 1.2}

    def dt_of(code, dt0):
        return dt0 - sum(weight for bit, weight in weights.items() if code >> bit & 1)

    for dt0, expected, trials in [
        (75.0, 80, [64, 96, 80, 88, 84, 82, 81]),
        (45.0, 48, [64, 32, 48, 56, 52, 50, 49]),
    ]:
        codes = []

        def decide(code):
            codes.append(code)
            return bool(dt_of(code, dt0) > 0)

        assert search(decide) == expected
        assert codes == trials


def test_decide_must_answer_with_a_boolean():
    with pytest.raises(ValueError):
        search(lambda code: None)
    with pytest.raises(ValueError):
        search(lambda code: 1)


@pytest.mark.parametrize("dt, code, step", [
    (10.0, MIDDLE, 0.0),
    (10.0, MIDDLE, -1.0),
    (math.nan, MIDDLE, 1.0),
    (math.inf, MIDDLE, 1.0),
    (10.0, MIDDLE, math.nan),
    (10.0, 128, 1.0),
    (10.0, -1, 1.0),
    (10.0, 64.0, 1.0),
])
def test_bad_line_inputs(dt, code, step):
    with pytest.raises(ValueError):
        code_from_line(dt, code, step)


def test_pins_most_significant_first():
    assert trim_bits(64) == [1, 0, 0, 0, 0, 0, 0]
    assert trim_bits(1) == [0, 0, 0, 0, 0, 0, 1]
    assert trim_bits(74) == [1, 0, 0, 1, 0, 1, 0]
    assert trim_bits(127) == [1] * 7


@pytest.mark.parametrize("code", [-1, 128, 2.0, True])
def test_bad_codes_raise(code):
    with pytest.raises(ValueError):
        trim_bits(code)


@pytest.mark.parametrize("dt, step", [(1.0, 0.0), (math.nan, 1.0), (1.0, -2.0)])
def test_bad_residual_inputs(dt, step):
    with pytest.raises(ValueError):
        residual_codes(dt, step)
