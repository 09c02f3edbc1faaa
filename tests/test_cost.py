import math
import threading
from pathlib import Path

import pytest

from kanfold import converter as cv, cost

CASES = Path(__file__).parent / "cases"
RC_DECK = """cost runner check
v1 a 0 pulse(0 1 1n 10p 10p 2n 4n)
r1 a b 1k
c1 b 0 1p
.end
"""


def sample(cpu_warm, cpu_end, released, ended, points_warm=1000, points_end=2140):
    return cost.Sample(cpu_warm, cpu_end, points_warm, points_end, released, ended)


def test_cpu_seconds_come_from_the_user_and_system_ticks():
    text = (CASES / "ngspice.stat").read_text()
    assert cost.stat_cpu_seconds(text, 100) == pytest.approx(15.0, rel=1e-12)
    assert cost.stat_cpu_seconds(text, 250) == pytest.approx(6.0, rel=1e-12)


def test_a_garbled_stat_line_fails():
    with pytest.raises(ValueError):
        cost.stat_cpu_seconds((CASES / "short.stat").read_text(), 100)
    with pytest.raises(ValueError):
        cost.stat_cpu_seconds((CASES / "empty.data").read_text(), 100)
    with pytest.raises(ValueError):
        cost.stat_cpu_seconds((CASES / "ngspice.stat").read_text(), 0)


def test_cpu_a_cycle_leaves_the_setup_out():
    assert cost.cpu_per_cycle(31.5, 79.5, 4) == pytest.approx(12.0, rel=1e-12)
    assert cost.cpu_per_cycle(0.0, 40.0, 4) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("cpu_warm, cpu_end, cycles", [
    (31.5, 31.5, 4), (40.0, 30.0, 4), (31.5, 79.5, 0), (31.5, 79.5, -4), (31.5, 79.5, 4.0),
    (math.nan, 79.5, 4), (31.5, math.inf, 4), (-1.0, 79.5, 4),
])
def test_a_cpu_time_that_cannot_be_a_measured_window_fails(cpu_warm, cpu_end, cycles):
    with pytest.raises(ValueError):
        cost.cpu_per_cycle(cpu_warm, cpu_end, cycles)


@pytest.mark.parametrize("order", [1, -1])
def test_a_step_gives_mean_worst_and_the_machines_rate(order):
    samples = [sample(20.0, 60.0, 100.0, 150.0), sample(22.0, 78.0, 100.2, 180.0)][::order]
    step = cost.summary(samples, 4, 95.0, 1.5, 3.25)
    assert sorted(step.cpu_per_cycle) == pytest.approx([10.0, 14.0], rel=1e-12)
    assert max(step.cpu_per_cycle) == pytest.approx(14.0, rel=1e-12)
    assert step.window == pytest.approx(80.0, rel=1e-12)
    assert step.cycles_per_second == pytest.approx(0.1, rel=1e-12)
    assert step.points_per_cycle == pytest.approx(285.0, rel=1e-12)
    assert (step.sessions, step.wall, step.load_start, step.load_end) == (2, 95.0, 1.5, 3.25)


def test_a_step_with_nothing_measured_fails():
    with pytest.raises(ValueError):
        cost.summary([], 4, 95.0, 1.0, 1.0)
    with pytest.raises(ValueError):
        cost.summary([sample(20.0, 60.0, 100.0, 100.0)], 4, 95.0, 1.0, 1.0)
    with pytest.raises(ValueError):
        cost.summary([sample(20.0, 60.0, 100.0, 150.0, points_end=1000)], 4, 95.0, 1.0, 1.0)


@pytest.mark.parametrize("rates, paying", [
    ({1: 0.10, 2: 0.20, 4: 0.38, 6: 0.50, 8: 0.51}, 6),
    ({1: 0.10, 2: 0.20, 4: 0.38, 6: 0.50, 8: 0.60}, 8),
    ({1: 0.10, 2: 0.20, 4: 0.40, 6: 0.35, 8: 0.30}, 4),
    ({1: 0.30, 2: 0.20, 4: 0.10}, 1),
    ({6: 0.50, 8: 0.53}, 8),
    ({6: 0.50, 8: 0.52}, 6),
])
def test_the_paying_sessions_stop_where_the_rate_stops_rising(rates, paying):
    assert cost.paying_sessions(rates) == paying
    assert cost.paying_sessions(dict(reversed(list(rates.items())))) == paying


@pytest.mark.parametrize("rates", [{}, {4: math.nan}, {4: -0.1}, {4: 0.0}, {0: 0.1}, {4: "0.1"}, {4.0: 0.1}])
def test_a_missing_or_garbled_rate_fails(rates):
    with pytest.raises(ValueError):
        cost.paying_sessions(rates)


def test_the_steps_end_at_the_machines_slots():
    assert cost.counts(8) == [1, 2, 4, 6, 8]
    assert cost.counts(7) == [1, 2, 4, 6, 7]
    assert cost.counts(3) == [1, 2, 3]
    assert cost.counts(1) == [1]
    with pytest.raises(ValueError):
        cost.counts(0)


def test_the_deck_measures_whole_cycles_after_the_warm_up():
    plan = cost.cycles()
    assert [cycle.x for cycle in plan[:cost.WARM_UP]] == [0.0] * cost.WARM_UP
    assert [cycle.x for cycle in plan[cost.WARM_UP:]] == pytest.approx([cv.code_centre(code) for code in cost.CODES])
    timing = cv.Timing(plan)
    window = timing.fall(len(plan) - 1) - timing.fall(cost.WARM_UP - 1)
    assert window == pytest.approx(len(cost.CODES) * 4e-9, rel=1e-9)


def test_printed_values_are_read_once_and_must_be_numbers():
    output = "ngspice 60 -> print cost_points cost_time\ncost_points = 1.410000e+03\ncost_time = 2.000000e-08\n"
    assert cost.printed(output, "cost_points") == 1410
    assert cost.printed(output, "cost_time") == pytest.approx(2e-8)
    with pytest.raises(ValueError):
        cost.printed(output, "cost_cycles")
    with pytest.raises(ValueError):
        cost.printed("cost_time = nan\n", "cost_time")
    with pytest.raises(ValueError):
        cost.printed(output + output, "cost_time")


def environment(tmp_path, corner="tt", seed=""):
    return {"corner": corner, "seed": seed, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}


@pytest.mark.parametrize("corner, seed", [("slow", ""), ("tt", "1")])
def test_the_deck_runs_at_tt_without_mismatch_only(tmp_path, monkeypatch, corner, seed):
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\n")
    with pytest.raises(RuntimeError):
        cost.inputs(environment(tmp_path, corner, seed), tmp_path / "run")


def test_the_deck_needs_signoffs_startup_file(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(RuntimeError):
        cost.inputs(environment(tmp_path), tmp_path / "run")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    with pytest.raises(RuntimeError):
        cost.inputs(environment(tmp_path), tmp_path / "run")


def test_inputs_are_copied_into_the_run_folder(tmp_path, monkeypatch):
    for name, text in (("header.spice", "* tt\n"), ("cells.spice", "* cells\n"), (".spiceinit", "set ngbehavior=hsa\n")):
        (tmp_path / name).write_text(text)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    monkeypatch.chdir(tmp_path)
    header, netlist = cost.inputs(environment(tmp_path), Path("run"))
    assert Path(header).read_text() == "* tt\n" and Path(netlist).read_text() == "* cells\n"
    # absolute, because every session runs in its own folder
    assert Path(header).parent == tmp_path.resolve() / "run" / "inputs"
    assert Path(netlist).is_absolute()
    assert (tmp_path / "run" / "inputs" / ".spiceinit").is_file()


def test_a_runner_stops_after_the_warm_up_and_ends_at_the_stop(tmp_path):
    runner = cost.Runner(tmp_path / "session0", RC_DECK, ["v(b)"], 5e-9, 20e-9, threading.Barrier(1))
    runner.run()
    assert runner.error is None
    result = runner.sample
    assert 0 < result.points_warm < result.points_end
    assert 0 <= result.cpu_warm <= result.cpu_end
    assert result.released <= result.ended


def test_a_runner_whose_warm_up_is_past_the_stop_fails(tmp_path):
    runner = cost.Runner(tmp_path / "session0", RC_DECK, ["v(b)"], 30e-9, 20e-9, threading.Barrier(1))
    runner.run()
    assert runner.error is not None
    assert runner.sample is None


def test_a_step_needs_the_memory_of_its_sessions_available():
    cost.check_memory(8, CASES / "meminfo_24g.txt")
    cost.check_memory(2, CASES / "meminfo_8g.txt")
    with pytest.raises(cost.SimulationError):
        cost.check_memory(3, CASES / "meminfo_8g.txt")
    with pytest.raises(cost.SimulationError):
        cost.check_memory(1, CASES / "empty.data")


def test_a_row_prints_mean_worst_and_rate():
    step = cost.summary([sample(20.0, 60.0, 100.0, 150.0), sample(22.0, 78.0, 100.2, 180.0)], 4, 95.0, 1.5, 3.25)
    assert cost.row(step) == "| 2 | 12.00 | 14.00 | 0.1000 | 285 | 95 | 1.50 | 3.25 |"
    assert cost.HEADING.count("|") == 2 * cost.row(step).count("|")
