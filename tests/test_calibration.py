import math

import numpy as np
import pytest

from kanfold.calibration import code_from_linear, search, signed, trim_bits


@pytest.mark.parametrize("dt0, expected", [
    (10.4, (1, 10)),
    (-10.4, (0, 10)),
    (9.99, (1, 9)),
    (100.0, (1, 63)),
    (-100.0, (0, 63)),
    (0.4, (1, 0)),
])
def test_known_codes(dt0, expected):
    assert code_from_linear(dt0, 1.0) == expected


def test_ties_stay_under_corrected():
    # dt = 0 at the trial code is not on the positive side, so the bit is dropped
    assert code_from_linear(10.0, 1.0) == (1, 9)
    assert code_from_linear(-10.0, 1.0) == (0, 10)
    assert code_from_linear(0.0, 1.0) == (0, 0)


def test_step_scales_the_code():
    assert code_from_linear(10.4, 2.0) == (1, 5)
    assert code_from_linear(10.4, 0.5) == (1, 20)


def test_residual_sweep():
    step = 0.7
    for dt0 in np.arange(-50.0, 50.0, 0.0131):
        if abs(dt0 / step - round(dt0 / step)) < 1e-6:
            continue
        s, m = code_from_linear(dt0, step)
        residual = dt0 - signed(s, m) * step
        assert m == min(63, math.floor(abs(dt0) / step))
        if m < 63:
            assert 0 <= math.copysign(1, dt0) * residual < step
        else:
            assert math.copysign(1, dt0) * residual >= 0


def test_trial_codes_and_decision_count():
    codes = []

    def decide(code):
        codes.append(code)
        return 10.4 - code > 0

    assert search(decide) == (1, 10)
    assert codes == [0, 32, 16, 8, 12, 10, 11]


def test_table_of_dt_per_code():
    # bit 4 weighs less than bits 3 to 0 together, so dt is not monotonic in the code
    weights = {5: 30.0, 4: 14.0, 3: 8.0, 2: 4.5, 1: 2.0, 0: 1.2}

    def table(dt0):
        dt = {}
        for m in range(64):
            shift = sum(weight for bit, weight in weights.items() if m >> bit & 1)
            dt[m] = dt0 - shift
            dt[-m] = dt0 + shift
        return dt

    for dt0, expected, trials in [
        (15.0, (1, 16), [0, 32, 16, 24, 20, 18, 17]),
        (-15.0, (0, 16), [0, -32, -16, -24, -20, -18, -17]),
        (25.5, (1, 27), [0, 32, 16, 24, 28, 26, 27]),
    ]:
        dt = table(dt0)
        codes = []

        def decide(code):
            codes.append(code)
            return bool(dt[code] > 0)

        assert search(decide) == expected
        assert codes == trials


def test_decide_must_answer_with_a_boolean():
    with pytest.raises(ValueError):
        search(lambda code: None)
    with pytest.raises(ValueError):
        search(lambda code: 1)


@pytest.mark.parametrize("dt0, step", [
    (10.0, 0.0),
    (10.0, -1.0),
    (math.nan, 1.0),
    (math.inf, 1.0),
    (10.0, math.nan),
    (10.0, math.inf),
])
def test_bad_linear_inputs(dt0, step):
    with pytest.raises(ValueError):
        code_from_linear(dt0, step)


def test_signed_and_pins():
    assert signed(1, 10) == 10
    assert signed(0, 10) == -10
    assert trim_bits(1, 10) == [1, 0, 0, 1, 0, 1, 0]
    assert trim_bits(1, 32) == [1, 1, 0, 0, 0, 0, 0]
    assert trim_bits(0, 1) == [0, 0, 0, 0, 0, 0, 1]
    assert trim_bits(0, 63) == [0, 1, 1, 1, 1, 1, 1]


@pytest.mark.parametrize("s, m", [(2, 0), (-1, 0), (1, 64), (1, -1), (1, 2.0)])
def test_bad_codes_raise(s, m):
    with pytest.raises(ValueError):
        signed(s, m)
    with pytest.raises(ValueError):
        trim_bits(s, m)
