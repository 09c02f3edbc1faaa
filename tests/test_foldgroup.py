import pytest

from kanfold import converter as cv, foldgroup, table


def signed_dts(codes, bit, size):
    return [size if table.encode(code)[0][bit] else -size for code in codes]


def test_fold_margin_known_answer():
    codes = list(range(64))
    xs = [cv.code_centre(code) for code in codes]
    dts = signed_dts(codes, 0, 30.0)
    dts[8] = 12.0
    assert foldgroup.fold_margin(xs, codes, dts, 0) == pytest.approx(12.0)


def test_fold_margin_ignores_points_near_a_transition():
    codes = list(range(64))
    xs = [cv.code_centre(code) for code in codes]
    dts = signed_dts(codes, 0, 30.0)
    # code 18 lies 1.5 LSB from T17 and reads 0 on bit 0, code 21 lies 4.5 LSB from it
    dts[18] = 50.0
    assert foldgroup.fold_margin(xs, codes, dts, 0) == pytest.approx(30.0)
    dts[21] = 50.0
    assert foldgroup.fold_margin(xs, codes, dts, 0) == pytest.approx(-50.0)


def test_fold_margin_picks_the_worst_in_both_orders():
    codes = [8, 24]
    xs = [cv.code_centre(code) for code in codes]
    for values in ((5.0, -20.0), (20.0, -5.0)):
        assert foldgroup.fold_margin(xs, codes, list(values), 0) == pytest.approx(5.0)


def test_fold_margin_fails_without_clear_points_or_with_short_input():
    with pytest.raises(ValueError):
        foldgroup.fold_margin([cv.code_centre(16)], [16], [3.0], 0)
    with pytest.raises(ValueError):
        foldgroup.fold_margin([cv.code_centre(8)], [8, 9], [3.0], 0)


def test_own_step_sign_and_size():
    assert foldgroup.own_step(20.0, -12.0, 48, 80, 0) == pytest.approx(1.0)
    assert foldgroup.own_step(-20.0, 12.0, 48, 80, 1) == pytest.approx(1.0)
    assert foldgroup.own_step(-20.0, 12.0, 48, 80, 0) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        foldgroup.own_step(1.0, 0.0, 80, 48, 0)


def test_group_members_and_transitions():
    assert foldgroup.amplifiers(3) == [3, 11, 19, 27]
    assert foldgroup.transitions_of(2) == [3, 19, 35, 51]
    with pytest.raises(ValueError):
        foldgroup.amplifiers(8)


def test_trim_bits_of_the_deck():
    assert foldgroup.trim_bits(64) == [1, 0, 0, 0, 0, 0, 0]
    assert foldgroup.trim_bits(5) == [0, 0, 0, 0, 1, 0, 1]
    with pytest.raises(ValueError):
        foldgroup.trim_bits(128)


def test_log_check_fails_on_errors():
    foldgroup.check_log("Note: Starting dynamic gmin stepping\nok\n", 0, "x")
    with pytest.raises(foldgroup.SimulationError):
        foldgroup.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 0, "x")
    with pytest.raises(foldgroup.SimulationError):
        foldgroup.check_log("", 1, "x")


def test_tie_cycles_hold_each_code_for_two_cycles():
    cycles = foldgroup.tie_cycles(1)
    assert len(cycles) == foldgroup.SEGMENTS * len(foldgroup.TIE_CODES) * foldgroup.TIE_REPEAT
    assert [cycle.codes[2] for cycle in cycles[8:12]] == [48, 48, 80, 80]
    assert all(cycle.codes[0] == foldgroup.MID_CODE for cycle in cycles[4:])


def test_steps_read_the_second_cycle_of_each_tie(monkeypatch):
    # a first cycle off by 30 ps must not reach the step
    start = 2
    readings = {}
    for segment in range(foldgroup.SEGMENTS):
        first = start + segment * len(foldgroup.TIE_CODES) * foldgroup.TIE_REPEAT
        low, high = 16.0 + segment, -16.0 - 3 * segment
        readings.update({first: low + 30.0, first + 1: low, first + 2: high - 30.0, first + 3: high})
    monkeypatch.setattr(foldgroup, "cycle_dt", lambda data, timing, n, vdd: readings[n])
    steps = foldgroup.steps_from(None, None, start, 0, 1.8)
    expected = [(16.0 + s - (-16.0 - 3 * s)) / 32 * foldgroup.polarity(s) for s in range(4)]
    assert [steps[a] for a in foldgroup.amplifiers(0)] == pytest.approx(expected)
