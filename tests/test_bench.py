import numpy as np
import pytest

from kanfold import bench, converter as cv, linearity, staircase


def test_bad_codes_counts_misses_and_steps_down():
    expected = [0, 1, 2, 3, 4]
    assert bench.bad_codes([0, 1, 2, 3, 4], expected) == 0
    assert bench.bad_codes([1, 2, 3, 4, 5], expected) == 0
    assert bench.bad_codes([0, 1, 4, 3, 4], expected) == 2
    assert bench.bad_codes([0, 2, 1, 3, 4], expected) == 1
    assert bench.bad_codes([0, None, 2, 3, 4], expected) == 1


def test_bad_codes_in_both_orders():
    assert bench.bad_codes([0, 3, 2], [0, 1, 2]) == 2
    assert bench.bad_codes([2, 3, 0], [2, 1, 0]) == 2


def test_probe_code_sign_and_limits():
    assert bench.probe_code(4.5) == (1, 10)
    assert bench.probe_code(-4.5) == (0, 10)
    assert bench.probe_code(0.1) == (1, bench.PROBE_LIMITS[0])
    assert bench.probe_code(-400.0) == (0, bench.PROBE_LIMITS[1])


def test_measured_step_follows_the_sign():
    assert bench.measured_step(9.0, 0.0, (1, 20)) == pytest.approx(0.45)
    assert bench.measured_step(-9.0, 0.0, (0, 20)) == pytest.approx(0.45)
    assert bench.measured_step(9.0, 18.0, (1, 20)) == pytest.approx(-0.45)


def test_fine_bit_and_polarity_of_each_segment():
    assert cv.fine_bit_of(0) == (0, 1)
    assert cv.fine_bit_of(8) == (0, -1)
    assert cv.fine_bit_of(19) == (6, 1)
    assert cv.fine_bit_of(31) == (14, -1)


def test_transitions_and_code_centres():
    assert cv.transition(1) == pytest.approx(-0.3875)
    assert cv.transition(63) == pytest.approx(0.3875)
    assert cv.code_centre(0) == pytest.approx(-0.39375)
    assert cv.amplifier_transition(16) == pytest.approx(cv.transition(33))


def test_stepped_level_changes_only_where_it_moves():
    points = cv.stepped([0.0, 0.0, 1.0, 1.0, 0.0], [0.0, 1.0, 2.0, 3.0, 4.0])
    assert points == [(0.0, 0.0), (2.0, 0.0), (2.0 + cv.EDGE, 1.0), (4.0, 1.0), (4.0 + cv.EDGE, 0.0)]


def test_timing_of_mixed_periods():
    timing = cv.Timing([cv.Cycle(x=0.0), cv.Cycle(x=0.0, period=2.5e-9)], start=1e-9)
    assert timing.rise(0) == pytest.approx(3e-9)
    assert timing.fall(0) == pytest.approx(5e-9)
    assert timing.rise(1) == pytest.approx(6.25e-9)
    assert timing.stop() == pytest.approx(8.75e-9)


def test_staircase_ramp_and_plans_cover_every_amplifier():
    xs, expected = staircase.ramp()
    assert len(xs) == 68 and expected[:3] == [0, 0, 0] and expected[-3:] == [63, 63, 63]
    for with_400 in (True, False):
        plans = staircase.plans(with_400)
        assert sorted(a for plan in plans for a in plan.amplifiers) == list(range(32))
        assert sum(len(part) for plan in plans for name, part, period in plan.ramps if period == 4e-9) == 68


def test_path_fit_known_line():
    # dt = 3.5 ps per LSB around a transition shifted by +0.4 LSB
    b = 10
    table = {}
    for a in (b - 1, b, b + 1):
        distance = (cv.amplifier_transition(a) - cv.amplifier_transition(b)) / cv.LSB
        table[(a, b)] = 3.5 * (distance - 0.4)
    offset, gain = linearity.path_fit(table, b)
    assert offset == pytest.approx(0.4)
    assert gain == pytest.approx(3.5 / 12.5)


def test_path_fit_sign_of_the_offset():
    b = 10
    table = {(a, b): 3.5 * ((cv.amplifier_transition(a) - cv.amplifier_transition(b)) / cv.LSB + 0.4)
             for a in (b - 1, b, b + 1)}
    offset, _ = linearity.path_fit(table, b)
    assert offset == pytest.approx(-0.4)


def test_path_fit_needs_two_points():
    with pytest.raises(ValueError):
        linearity.path_fit({(3, 3): 1.0}, 3)


def edges(rise_a, rise_b, period=4e-9):
    t = np.linspace(0, 2 * period, 4001)
    fa = np.clip((t - rise_a) / 50e-12, 0, 1) * 1.8
    fb = np.clip((t - rise_b) / 50e-12, 0, 1) * 1.8
    return t, fa, fb


def test_arbiter_dt_sign_and_size():
    timing = cv.Timing([cv.Cycle(x=0.0)], start=0.0)
    t, fa, fb = edges(2.5e-9, 2.51e-9)
    data = {"time": t, "v(xdut.fa3)": fa, "v(xdut.fb3)": fb}
    assert cv.arbiter_dt(data, timing, 0, 3, 1.8) == pytest.approx(10.0, abs=0.05)
    data = {"time": t, "v(xdut.fa3)": fb, "v(xdut.fb3)": fa}
    assert cv.arbiter_dt(data, timing, 0, 3, 1.8) == pytest.approx(-10.0, abs=0.05)


def test_arbiter_dt_without_an_edge_fails():
    timing = cv.Timing([cv.Cycle(x=0.0)], start=0.0)
    t, fa, _ = edges(2.5e-9, 2.5e-9)
    data = {"time": t, "v(xdut.fa0)": fa, "v(xdut.fb0)": np.zeros_like(t)}
    with pytest.raises(ValueError):
        cv.arbiter_dt(data, timing, 0, 0, 1.8)


def test_environment_needs_signoff():
    with pytest.raises(RuntimeError):
        cv.environment()


def held_data(words, period=4e-9):
    timing = cv.Timing([cv.Cycle(x=0.0)] * (len(words) + 1), start=0.0)
    t = np.linspace(0, timing.stop(), 20001)
    data = {"time": t}
    for pin in [f"fine{i}" for i in range(16)] + [f"coarse{j}" for j in range(3)]:
        data[f"v({pin})"] = np.zeros_like(t)
    for n, (fine, coarse) in enumerate(words):
        window = (t >= timing.rise(n) + 1e-9) & (t < timing.rise(n + 1) + 1e-9)
        for i, bit in enumerate(fine):
            data[f"v(fine{i})"][window] = 1.8 * bit
        for j, bit in enumerate(coarse):
            data[f"v(coarse{j})"][window] = 1.8 * bit
    return data, timing


def test_convert_reads_each_word_at_the_next_rising_edge():
    from kanfold import table
    words = [table.encode(code) for code in (5, 40)]
    data, timing = held_data(words)
    codes, text = bench.convert((data, timing, 0, [0.0, 0.0]), 1.8)
    assert codes == [5, 40]
    assert len(text) == 2


def test_convert_marks_a_garbled_word():
    words = [((1, 0) * 8, (0, 0, 0))]
    data, timing = held_data(words)
    codes, text = bench.convert((data, timing, 0, [0.0]), 1.8)
    assert codes == [None] and len(text) == 1
