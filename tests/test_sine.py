import math
import re

import numpy as np
import pytest

from kanfold import bench, converter as cv, spectrum, staircase, table

VDD = 1.8
GRID = 5e-12
EDGE_DELAY = 30e-12
LATE = 0.3e-9
CORNER_EDGE = 20e-12


def layouts(with_sine=True):
    plans = staircase.stages(True, with_sine)
    return [(bench.Worker(index, plan, {}, {}),) + bench.Worker(index, plan, {}, {}).layout()[:2]
            for index, plan in enumerate(plans)]


def sample_cycles(marks, index):
    first = marks[f"sine{index}"] + staircase.WARMUP
    return range(first, first + staircase.SINE_LENGTH // staircase.WORKERS)


def source_value(text, side, t):
    # what ngspice's SIN(VO VA FREQ TD THETA PHASE) gives, read back from the deck
    line = next(line for line in text.splitlines() if line.startswith(f"vsine{side} "))
    vo, va, freq, td, theta, phase = (float(value) for value in re.search(r"sin\((.*)\)", line).group(1).split())
    assert theta == 0
    if t <= td:
        return vo + va * math.sin(math.radians(phase))
    return vo + va * math.sin(2 * math.pi * freq * (t - td) + math.radians(phase))


def test_every_sample_lands_on_the_coherent_record():
    record = staircase.sine_record()
    size = staircase.SINE_LENGTH // staircase.WORKERS
    for worker, cycles, marks in layouts():
        chunk, sine = worker.sine(cycles, marks)
        timing = cv.Timing(cycles)
        mark = marks[chunk.name]
        assert timing.starts[mark] - cv.INPUT_LEAD <= sine.delay <= timing.starts[mark]
        for j, n in enumerate(sample_cycles(marks, worker.index)):
            assert sine.value(timing.rise(n)) == pytest.approx(record[worker.index * size + j], abs=1e-12)
        # the warm-up cycles sit on the same sine, one and two samples earlier
        for back in (1, 2):
            k = (worker.index * size - back) % staircase.SINE_LENGTH
            assert sine.value(timing.rise(mark + staircase.WARMUP - back)) == pytest.approx(record[k], abs=1e-12)


def test_the_deck_source_gives_the_record_and_nothing_before_its_delay():
    record = staircase.sine_record()
    size = staircase.SINE_LENGTH // staircase.WORKERS
    for worker, cycles, marks in layouts():
        _, sine = worker.sine(cycles, marks)
        text, timing = cv.deck(cycles, VDD, "header", "netlist", "title", sine=sine)
        assert "rinp sinep vinp 50" in text and "rinn sinen vinn 50" in text
        for j, n in enumerate(sample_cycles(marks, worker.index)):
            t = timing.rise(n)
            difference = source_value(text, "p", t) - source_value(text, "n", t)
            assert difference == pytest.approx(record[worker.index * size + j], abs=1e-9)
        delay = float(re.search(r"vsinep .* (\S+) 0 0\)", text).group(1))
        assert delay == pytest.approx(sine.delay, abs=1e-18)
        for t in (0.0, timing.rise(5), delay):
            assert source_value(text, "p", t) == 0.0 and source_value(text, "n", t) == 0.0


def test_the_sine_adds_66_cycles_a_worker_and_no_source_without_it():
    with_sine = layouts(True)
    without = layouts(False)
    for (worker, cycles, marks), (plain, plain_cycles, _) in zip(with_sine, without):
        assert len(cycles) - len(plain_cycles) == staircase.WARMUP + staircase.SINE_LENGTH // staircase.WORKERS
        assert plain.sine(plain_cycles, {}) == (None, None)
        assert "sin(" not in cv.deck(plain_cycles, VDD, "header", "netlist", "title")[0]


def test_two_sine_segments_in_one_worker_raise():
    segment = staircase.sine_segment(0, 2)
    worker = bench.Worker(0, [[segment, bench.Segment("again", xs=[0.0], sine=segment.sine)]], {}, {})
    cycles, marks, _ = worker.layout()
    with pytest.raises(ValueError):
        worker.sine(cycles, marks)


def test_aligned_sine_keeps_its_phase_in_both_signs():
    frequency = staircase.sine_frequency()
    for phase in (0.3, 0.3 + math.pi, 5.0, -2.0):
        sine = cv.aligned_sine(0.38, frequency, phase, 20e-9, 10e-9)
        assert 10e-9 <= sine.delay < 10e-9 + 0.5 / frequency
        assert sine.value(20e-9) == pytest.approx(0.38 * math.sin(phase), abs=1e-12)
        assert sine.slope(20e-9) == pytest.approx(0.38 * 2 * math.pi * frequency * math.cos(phase), rel=1e-9)
        assert sine.value(sine.delay) == 0.0


def test_ideal_codes():
    assert cv.ideal_code(-0.5) == 0 and cv.ideal_code(0.5) == 63
    assert cv.ideal_code(cv.code_centre(17)) == 17
    assert cv.ideal_code(cv.transition(40) + 1e-6) == 40
    assert cv.ideal_code(cv.transition(40) - 1e-6) == 39


def test_unreadable_words_count_32_codes_away():
    assert staircase.counted(None, 5) == 37
    assert staircase.counted(None, 40) == 8
    assert staircase.counted(12, 40) == 12


def ideal_rows():
    return [{"input": x, "code": cv.ideal_code(x), "held_edge": x, "held_decision": x, "ideal_edge": x,
             "slope_edge": 0.0, "common_decision": cv.VCM} for x in staircase.sine_record()]


def test_an_unreadable_word_never_raises_the_sndr():
    rows = ideal_rows()
    for k, row in enumerate(rows):
        row["slope_edge"] = math.cos(k)
        row["held_edge"] = row["held_decision"] = row["input"] * (1 + 1e-3 * math.sin(3 * k))
    base = staircase.sine_figures(rows)[0]
    assert base["sine_unreadable"] == 0
    assert base["sine_sndr_db"] == pytest.approx(6.02 * 6 + 1.76 - 0.45, abs=0.3)
    for k in range(0, staircase.SINE_LENGTH, 7):
        lost = [dict(row) for row in rows]
        lost[k]["code"] = None
        figures = staircase.sine_figures(lost)[0]
        assert figures["sine_unreadable"] == 1
        assert figures["sine_sndr_db"] < base["sine_sndr_db"] - 3


def test_sine_figures_need_the_whole_record():
    with pytest.raises(ValueError):
        staircase.sine_figures(ideal_rows()[:-1])


def cubic_dbc(amplitude, c):
    return 20 * math.log10(abs(c) * amplitude ** 3 / 4 / (amplitude + 3 * c * amplitude ** 3 / 4))


def pulse(points, low_from, high_from):
    # a falling edge centred on low_from and a rising one starting at high_from
    half = CORNER_EDGE / 2
    points += [(low_from - half, VDD), (low_from + half, 0.0), (high_from, 0.0), (high_from + CORNER_EDGE, VDD)]


def synthetic(worker, cycles, marks, codes, c_edge, c_late, common_mv):
    """Waveforms of one worker's sine: the n gate falls 30 ps after each rising edge, the held
    difference carries c_edge x^3 until 0.3 ns into the hold and c_late x^3 after it, the common
    mode swings at twice the input frequency, and every amplifier's squared edges fall 0.5 ns
    plus 10 ps an amplifier after the edge (side b 60 ps earlier on odd amplifiers)."""
    chunk, sine = worker.sine(cycles, marks)
    timing = cv.Timing(cycles)
    mark = marks[chunk.name]
    since = timing.starts[mark] - cv.INPUT_LEAD
    t = np.arange(since, timing.stop(), GRID)
    gate = [(0.0, VDD)]
    oa = {a: [(0.0, VDD)] for a in range(cv.AMPLIFIERS)}
    ob = {a: [(0.0, VDD)] for a in range(cv.AMPLIFIERS)}
    difference = np.zeros_like(t)
    common = np.full_like(t, cv.VCM)
    fine = np.zeros((cv.FINE, len(t)))
    coarse = np.zeros((cv.COARSE, len(t)))
    size = staircase.SINE_LENGTH // staircase.WORKERS

    for n in range(mark, len(cycles) - 1):
        rise, fall = timing.rise(n), timing.fall(n)
        edge = rise + EDGE_DELAY
        pulse(gate, edge, fall + EDGE_DELAY)
        hold = (t >= edge) & (t < fall)
        x = sine.value(edge)
        difference[hold] = np.where(t[hold] < edge + LATE, x + c_edge * x ** 3, x + c_late * x ** 3)
        k = worker.index * size + n - mark - staircase.WARMUP
        phase = 2 * math.pi * staircase.SINE_BIN * k / staircase.SINE_LENGTH + staircase.SINE_PHASE
        common[hold] = cv.VCM + common_mv / 1000 * math.sin(2 * phase + 0.3)
        for a in range(cv.AMPLIFIERS):
            fall_a = rise + 0.5e-9 + a * 10e-12
            pulse(oa[a], fall_a, fall + 0.1e-9)
            pulse(ob[a], fall_a + (-60e-12 if a % 2 else 60e-12), fall + 0.1e-9)
        if n - mark >= staircase.WARMUP:
            bits = ((0, 1) * 8, (0, 0, 0)) if codes[k] is None else table.encode(codes[k])
            valid = (t >= rise + 0.8e-9) & (t < timing.rise(n + 1) + 0.8e-9)
            fine[:, valid] = np.array(bits[0])[:, None] * VDD
            coarse[:, valid] = np.array(bits[1])[:, None] * VDD

    def wave(points):
        times, values = zip(*points)
        return np.interp(t, times, values)

    data = {"time": t, f"v({cv.SAMPLING_GATE})": wave(gate)}
    data["v(xdut.hp)"] = common + difference / 2
    data["v(xdut.hn)"] = common - difference / 2
    for a in range(cv.AMPLIFIERS):
        data[f"v(xdut.oa{a})"] = wave(oa[a])
        data[f"v(xdut.ob{a})"] = wave(ob[a])
    for i in range(cv.FINE):
        data[f"v(fine{i})"] = fine[i]
    for j in range(cv.COARSE):
        data[f"v(coarse{j})"] = coarse[j]
    return data, timing, mark, chunk, sine


def synthetic_result(codes, c_edge=-0.2, c_late=-0.6, common_mv=5.0):
    result = bench.Result()
    for worker, cycles, marks in layouts():
        data, timing, mark, chunk, sine = synthetic(worker, cycles, marks, codes, c_edge, c_late, common_mv)
        result.ramps[chunk.name] = (data, timing, mark, list(chunk.xs))
        result.sines[chunk.name] = (data, timing, mark, sine)
    return result


def test_sine_part_on_synthetic_waveforms():
    record = staircase.sine_record()
    codes = [cv.ideal_code(x) for x in record]
    codes[10] = None
    codes[20] += 1
    result = synthetic_result(codes)
    rows = staircase.sine_samples(result, VDD)
    figures, counted, ideal = staircase.sine_figures(rows)

    assert ideal == [cv.ideal_code(x) for x in record]
    assert counted[10] == staircase.counted(None, ideal[10]) and counted[20] == ideal[20] + 1
    assert figures["sine_unreadable"] == 1
    assert figures["sine_sndr_db"] == pytest.approx(spectrum.sndr_db(counted, 63, 128), abs=1e-9)
    assert figures["sine_hd3_dbc"] == pytest.approx(spectrum.harmonic_dbc(counted, 63, 128), abs=1e-9)

    amplitude = staircase.sine_amplitude()
    assert figures["sine_hold_hd3_edge_dbc"] == pytest.approx(cubic_dbc(amplitude, -0.2), abs=0.05)
    assert figures["sine_hold_hd3_decision_dbc"] == pytest.approx(cubic_dbc(amplitude, -0.6), abs=0.05)
    assert figures["sine_hold_cm_2f_mv"] == pytest.approx(5.0, abs=0.01)

    rises = [cv.Timing(cycles).rise(n) for worker, cycles, marks in layouts() for n in sample_cycles(marks, worker.index)]
    for row, rise in zip(rows, rises):
        assert row["edge"] == pytest.approx(rise + EDGE_DELAY, abs=1e-14)
        a = row["amplifier"]
        assert a == cv.nearest_amplifier(row["input"])
        expected = rise + 0.5e-9 + a * 10e-12 - (60e-12 if a % 2 else 0.0)
        assert row["decision"] == pytest.approx(expected, abs=1e-14)
    assert len({row["amplifier"] for row in rows}) > 20


def test_the_two_hold_figures_are_not_swapped():
    codes = [cv.ideal_code(x) for x in staircase.sine_record()]
    figures = staircase.sine_figures(staircase.sine_samples(synthetic_result(codes, -0.6, -0.2, 2.0), VDD))[0]
    amplitude = staircase.sine_amplitude()
    assert figures["sine_hold_hd3_edge_dbc"] == pytest.approx(cubic_dbc(amplitude, -0.6), abs=0.05)
    assert figures["sine_hold_hd3_decision_dbc"] == pytest.approx(cubic_dbc(amplitude, -0.2), abs=0.05)
    assert figures["sine_hold_cm_2f_mv"] == pytest.approx(2.0, abs=0.01)


def test_a_missing_decision_edge_raises():
    codes = [cv.ideal_code(x) for x in staircase.sine_record()]
    result = synthetic_result(codes)
    data = result.sines["sine1"][0]
    for a in range(cv.AMPLIFIERS):
        data[f"v(xdut.oa{a})"][:] = VDD
        data[f"v(xdut.ob{a})"][:] = VDD
    with pytest.raises(ValueError):
        staircase.sine_samples(result, VDD)


def test_the_sine_part_prints_its_figures_and_writes_its_table(tmp_path, capsys):
    from kanfold import measure
    codes = [cv.ideal_code(x) for x in staircase.sine_record()]
    env = {"vdd": VDD, "dir": tmp_path, "corner": "tt", "seed": ""}
    figures = staircase.sine_part(env, staircase.stages(True, True), synthetic_result(codes))
    printed = measure.parse_figures(capsys.readouterr().out)
    assert printed["sine_cycles"] == 132 and printed["sine_unreadable"] == 0
    assert printed["sine_sndr_db"] == pytest.approx(figures["sine_sndr_db"], abs=1e-3)
    assert set(printed) == set(figures) | {"sine_cycles"}
    lines = (tmp_path / "sine_250.txt").read_text().splitlines()
    assert lines[0].startswith("# corner tt, seed none") and len(lines) == 2 + staircase.SINE_LENGTH
    columns = lines[1].split()
    first = dict(zip(columns, lines[2].split()))
    assert int(first["code"]) == int(first["ideal"]) == codes[0]
    assert float(first["input_v"]) == pytest.approx(staircase.sine_record()[0], abs=1e-6)
