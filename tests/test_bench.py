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


def test_staircase_stages_cover_every_amplifier_and_code():
    xs, expected = staircase.ramp()
    assert len(xs) == 68 and expected[:3] == [0, 0, 0] and expected[-3:] == [63, 63, 63]
    for with_400 in (True, False):
        plans = staircase.stages(with_400)
        for name in ("probe", "refine", "check"):
            tied = sorted(a for plan in plans for stage in plan for segment in stage
                          if segment.name == name for a in segment.ties)
            assert tied == list(range(32))
        assert [[segment.name for segment in stage] for stage in plans[0][1:4]] == [["probe"], ["refine"], ["check"]]
        ramps = [x for plan in plans for segment in plan[-1] if segment.name.startswith("ramp") for x in segment.xs]
        assert ramps == xs
        fast = [segment for plan in plans for segment in plan[-1] if segment.name.startswith("fast")]
        assert bool(fast) == with_400


def test_tied_dt_direct_and_between_neighbours():
    readings = {("pass0", 4, 4): 7.0, ("pass0", 4, 5): -3.0, ("pass0", 8, 5): 21.0, ("pass0", 8, 8): 2.0}
    assert bench.tied_dt(readings, "pass0", 4) == 7.0
    # amplifier 5 read 2 LSB above (tie at 4) and 6 LSB below (tie at 8) its transition
    assert bench.tied_dt(readings, "pass0", 5) == pytest.approx(-3.0 + 24.0 * 2 / 8)


def test_tied_dt_needs_both_sides():
    readings = {("pass0", 4, 5): -3.0, ("pass0", 4, 6): 1.0}
    with pytest.raises(ValueError):
        bench.tied_dt(readings, "pass0", 5)


def test_staircase_rule_anchors_at_the_probe():
    from kanfold import bench as b
    steps = {a: 2.0 for a in range(32)}
    rule = staircase.Rule(steps)
    result = b.Result()
    for a in range(32):
        result.readings[("pass0", a, a)] = 21.0 if a % 2 else -21.0
    probe = rule(0, result)
    assert probe[1] == 74 and probe[0] == 53
    for a in range(32):
        result.readings[("probe", a, a)] = 3.0
    final = rule(1, result)
    assert final[1] == 75 and final[0] == 54
    # the refine pass moves only the amplifiers that left [0, 1 step)
    for a in range(32):
        result.readings[("refine", a, a)] = 1.0
    result.readings[("refine", 3, 3)] = 2.5
    result.readings[("refine", 4, 4)] = -0.5
    refined = rule(2, result)
    assert refined[3] == final[3] + 1 and refined[4] == final[4] - 1
    assert all(refined[a] == final[a] for a in range(32) if a not in (3, 4))
    assert rule(3, result) == refined


def test_moves_take_out_the_own_code_change():
    from kanfold import bench as b
    result = b.Result()
    steps = {a: 2.0 for a in range(32)}
    for a in range(32):
        result.readings[("probe", a, a)] = 10.0
        result.readings[("refine", a, a)] = 4.0
    # a code 3 above the probe takes 6 ps off by itself, so amplifier 7 moved +1.5 ps and 9 moved -1.5 ps
    result.readings[("refine", 7, 7)] = 5.5
    result.readings[("refine", 9, 9)] = 2.5
    old = {a: 60 for a in range(32)}
    new = {a: 63 for a in range(32)}
    moves = staircase.moved(result, steps, "refine", "probe", (old, new))
    assert moves[7] == pytest.approx(1.5) and moves[9] == pytest.approx(-1.5) and moves[0] == pytest.approx(0.0)
    with pytest.raises(KeyError):
        staircase.moved(result, steps, "check", "refine", (old, new))


def test_residuals_count_both_ends():
    assert staircase.outside({0: 0.0, 1: 0.99, 2: 0.5}) == 0
    assert staircase.outside({0: -0.01, 1: 0.5}) == 1
    assert staircase.outside({0: 1.0, 1: 1.5, 2: 0.2}) == 2


def test_path_fit_known_line():
    # 3.5 ps per LSB around a transition 0.4 LSB above T_k
    a = 10
    samples = [(cv.amplifier_transition(a) + d * cv.LSB, 3.5 * (d - 0.4)) for d in (-1, 3)]
    offset, slope = linearity.path_fit(samples, a)
    assert offset == pytest.approx(0.4)
    assert slope == pytest.approx(3.5 / cv.LSB)
    samples = [(cv.amplifier_transition(a) + d * cv.LSB, 3.5 * (d + 0.4)) for d in (-3, 1)]
    assert linearity.path_fit(samples, a)[0] == pytest.approx(-0.4)


def test_path_fit_needs_two_points():
    with pytest.raises(ValueError):
        linearity.path_fit([(cv.amplifier_transition(3), 1.0)], 3)


def test_linearity_inputs_reach_every_amplifier_on_both_sides():
    for a in range(32):
        sides = [x - cv.amplifier_transition(a) for x in linearity.INPUTS if a in linearity.near(x)]
        assert min(sides) < 0 < max(sides)


def test_margin_codes_in_the_direction_of_the_rule():
    assert linearity.margin_codes(10.0, 2.0) == pytest.approx(58.0)
    assert linearity.margin_codes(-10.0, 2.0) == pytest.approx(59.0)
    assert linearity.margin_codes(140.0, 2.0) < 0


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


class Commands:
    def __init__(self):
        self.lines = []

    def command(self, text):
        self.lines.append(text)


def test_timing_offsets_move_the_input_by_the_shift():
    from kanfold import timing
    text, _ = cv.deck([cv.Cycle(x=0.0)] * 2, 1.8, "header", "netlist", "title", offsets=True)
    assert "voffp inps inpo dc 0" in text and "rinp inpo vinp 50" in text
    session = Commands()
    timing.shift_inputs(session, 0.01)
    # vinp = inps - voffp and vinn = inns - voffn, so x rises by -2 voffp
    values = {line.split()[1]: float(line.split("dc=")[1]) for line in session.lines}
    assert -values["voffp"] + values["voffn"] == pytest.approx(0.01)


def test_reserve_weighs_a_run_by_its_longest_worker(tmp_path, monkeypatch):
    from kanfold import session
    monkeypatch.setattr(session, "SLOT_FOLDER", tmp_path)
    slots = bench.reserve(staircase.stages(True))
    lengths = [len(bench.Worker(index, stages, {}, {}).layout()[0]) for index, stages in enumerate(staircase.stages(True))]
    assert slots.count == 2 and slots.weight == max(lengths) > min(lengths)
    assert bench.reserve(linearity.stages()).weight < bench.reserve(staircase.stages(False)).weight < slots.weight
    assert len(list(tmp_path.glob("ticket.*"))) == 3


def test_power_parts_by_pin_over_the_ramp():
    timing = cv.Timing([cv.Cycle(x=0.0) for _ in range(4)])
    t = np.linspace(0.0, timing.stop(), 201)
    ones = np.ones_like(t)
    data = {"time": t, "v(vpwr)": 1.8 * ones, "i(vdd)": -2e-3 * ones, "v(vrefp)": 1.3 * ones, "i(vrefp)": -1e-4 * ones,
            "v(vrefn)": 0.9 * ones, "i(vrefn)": 1e-4 * ones, "v(clks)": 0.9 * ones, "i(vclk)": -1e-4 * ones}
    parts = bench.power_parts_mw((data, timing, 1, [0.0, 0.0]))
    # the reference below the ladder takes its current back, so it counts against the top one
    assert parts == pytest.approx({"supply": 3.6, "ladder": 0.13 - 0.09, "clock_pin": 0.09}, rel=1e-9)


def test_power_lines_add_the_logic_to_the_converter():
    lines = staircase.power_lines({"supply": 7.0, "ladder": 0.4, "clock_pin": 0.2},
                                  {"logic_registers": 286, "power_logic_mw": 0.05})
    assert lines == ["power_supply_mw = 7.0000", "power_ladder_mw = 0.4000", "power_clock_pin_mw = 0.2000",
                     "logic_registers = 286", "power_logic_mw = 0.0500", "power_mw = 7.6500"]
    with pytest.raises(KeyError):
        staircase.power_lines({"supply": 7.0}, {"logic_registers": 286})
