import numpy as np
import pytest

from kanfold import trimbank


def test_cycles_hold_each_code_and_end_with_the_gain_points():
    sequence = trimbank.cycles()
    assert len(sequence) == trimbank.WARM_UP + 130 * trimbank.HOLD
    body = sequence[trimbank.WARM_UP:]
    assert [cycle.code for cycle in body[:7]] == [0, 0, 0, 1, 1, 1, 2]
    assert body[-1].offset > 0 > body[-4].offset
    assert body[-1].code == 64


def test_held_takes_the_last_and_first_of_each_group():
    last, first = trimbank.held([1, 2, 3, 4, 5, 6], hold=3)
    assert last == [3, 6]
    assert first == [1, 4]
    with pytest.raises(ValueError):
        trimbank.held([1, 2, 3, 4], hold=3)
    with pytest.raises(ValueError):
        trimbank.held([], hold=3)


def test_code_steps_sign_and_size():
    dts = 100.0 - 1.8 * np.arange(128)
    assert trimbank.code_steps(dts) == pytest.approx(np.full(127, 1.8))
    assert trimbank.code_steps(dts[::-1]) == pytest.approx(np.full(127, -1.8))
    with pytest.raises(ValueError):
        trimbank.code_steps(dts[:100])
    bad = dts.copy()
    bad[5] = np.nan
    with pytest.raises(ValueError):
        trimbank.code_steps(bad)


def test_gain_needs_the_high_reading_later():
    assert trimbank.gain_per_lsb(-6.0, 7.0) == pytest.approx(13.0)
    with pytest.raises(ValueError):
        trimbank.gain_per_lsb(7.0, -6.0)


def test_summary_known_answer_and_worst_in_both_orders():
    steps = np.full(127, 2.0)
    steps[63] = 6.0
    steps[31] = -1.0
    for order in (steps, steps[::-1]):
        result = trimbank.summary(order, 12.0)
        mean = order.mean()
        assert result["step_max_lsb"] == pytest.approx(0.5)
        assert result["step_min_lsb"] == pytest.approx(-1.0 / 12.0)
        assert result["dnl_max_steps"] == pytest.approx(6.0 / mean - 1)
        assert result["range_lsb"] == pytest.approx(order.sum() / 12.0)
    with pytest.raises(ValueError):
        trimbank.summary(-steps, 12.0)
