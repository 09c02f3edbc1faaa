import math
import os
import re
import shutil
import statistics
import sys
import threading
import time
from dataclasses import dataclass
from pathlib import Path

from kanfold import bench, converter as cv
from kanfold.session import SESSION_GIB, Session, SimulationError, Slots, machine_slots, memory_kib

WARM_UP = 2
CODES = (8, 24, 40, 56)
COUNTS = (1, 2, 4, 6)

# Sessions pay while they raise the machine's cycles a wall second by this fraction. A smaller
# gain does not pay for the memory and the core that each session takes from the rest of CI.
PAYING_GAIN = 0.05


@dataclass
class Sample:
    cpu_warm: float
    cpu_end: float
    points_warm: int
    points_end: int
    released: float
    ended: float


@dataclass
class Step:
    sessions: int
    cpu_per_cycle: list
    cycles_per_second: float
    points_per_cycle: float
    wall: float
    window: float
    load_start: float
    load_end: float


def counts(machine):
    if machine < 1:
        raise ValueError(f"a machine with {machine} slots runs no session")
    return sorted({count for count in COUNTS if count <= machine} | {machine})


def cycles():
    plan = [cv.Cycle(x=0.0) for _ in range(WARM_UP)]
    return plan + [cv.Cycle(x=cv.code_centre(code)) for code in CODES]


def stat_cpu_seconds(text, ticks):
    # the command name in parentheses may hold spaces, so fields are counted after the last ')'
    try:
        fields = text[text.rindex(")") + 1:].split()
        user, system = int(fields[11]), int(fields[12])
    except (ValueError, IndexError):
        raise ValueError(f"not a /proc stat line: {text[:80]!r}") from None
    if user < 0 or system < 0 or not ticks > 0:
        raise ValueError(f"negative CPU ticks or tick rate in {text[:80]!r}")
    return (user + system) / ticks


def process_cpu_seconds(pid):
    return stat_cpu_seconds(Path(f"/proc/{pid}/stat").read_text(), os.sysconf("SC_CLK_TCK"))


def printed(output, name):
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output)
    if len(values) != 1:
        raise ValueError(f"ngspice printed {len(values)} values of {name}")
    value = float(values[0])
    if not math.isfinite(value):
        raise ValueError(f"ngspice printed {name} = {values[0]}")
    return value


def position(session):
    session.command("let cost_points = length(time)")
    session.command("let cost_time = time[length(time) - 1]")
    output = session.command("print cost_points cost_time")
    return int(printed(output, "cost_points")), printed(output, "cost_time")


def cpu_per_cycle(cpu_warm, cpu_end, cycles):
    if not (isinstance(cycles, int) and cycles > 0):
        raise ValueError(f"{cycles} measured cycles")
    if not (math.isfinite(cpu_warm) and math.isfinite(cpu_end)) or cpu_warm < 0 or cpu_end <= cpu_warm:
        raise ValueError(f"CPU time {cpu_warm} s at the end of the warm-up and {cpu_end} s at the end")
    return (cpu_end - cpu_warm) / cycles


def summary(samples, cycles, wall, load_start, load_end):
    if not samples:
        raise ValueError("a step with no session")
    per_cycle = [cpu_per_cycle(sample.cpu_warm, sample.cpu_end, cycles) for sample in samples]
    window = max(sample.ended for sample in samples) - min(sample.released for sample in samples)
    if not window > 0:
        raise ValueError(f"a measured window of {window} s")
    points = [sample.points_end - sample.points_warm for sample in samples]
    if min(points) <= 0:
        raise ValueError(f"no time points in the measured window: {points}")
    return Step(
        sessions=len(samples),
        cpu_per_cycle=per_cycle,
        cycles_per_second=len(samples) * cycles / window,
        points_per_cycle=statistics.fmean(points) / cycles,
        wall=wall,
        window=window,
        load_start=load_start,
        load_end=load_end,
    )


def paying_sessions(rates, gain=PAYING_GAIN):
    # the fewest sessions within the gain of the best rate; more sessions than that do not pay
    if not rates:
        raise ValueError("no measured step")
    for count, rate in rates.items():
        if not (isinstance(count, int) and count > 0 and isinstance(rate, float) and math.isfinite(rate) and rate > 0):
            raise ValueError(f"{count} sessions at {rate} cycles a second")
    best = max(rates.values())
    return min(count for count, rate in rates.items() if rate * (1 + gain) >= best)


class Runner(threading.Thread):
    def __init__(self, folder, text, saves, warm_end, stop, barrier):
        super().__init__(name=folder.name)
        self.folder = folder
        self.text = text
        self.saves = saves
        self.warm_end = warm_end
        self.stop = stop
        self.barrier = barrier
        self.sample = None
        self.error = None

    def run(self):
        try:
            self.sample = self.measure()
        except BaseException as error:
            self.error = error
            self.barrier.abort()

    def measure(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        deck = self.folder / "cost.sp"
        deck.write_text(self.text)
        session = Session(deck, self.folder / "cost.log")
        try:
            # out of memory, the kernel ends a measuring session before any bench's
            Path(f"/proc/{session.process.pid}/oom_score_adj").write_text("1000")
            session.command("save " + " ".join(self.saves))
            session.command(f"stop when time > {self.warm_end:.6g}")
            session.command(f"tran {cv.PRINT_STEP} {self.stop:.6g} 0 {cv.MAX_STEP}")
            cpu_warm = process_cpu_seconds(session.process.pid)
            points_warm, reached = position(session)
            if not self.warm_end <= reached < self.stop:
                raise SimulationError(f"the warm-up stopped at {reached:.6g} s, not after {self.warm_end:.6g} s")

            # every session of a step starts its measured cycles at once
            self.barrier.wait()
            released = time.monotonic()
            session.command("delete all")
            session.command("save " + " ".join(self.saves))
            session.command("resume")
            ended = time.monotonic()
            cpu_end = process_cpu_seconds(session.process.pid)
            points_end, reached = position(session)
            if reached < self.stop * (1 - 1e-9):
                raise SimulationError(f"the transient ended at {reached:.6g} s, not {self.stop:.6g} s")
        except BaseException:
            session.process.kill()
            session.process.wait()
            session.log.close()
            raise
        session.close()
        return Sample(cpu_warm, cpu_end, points_warm, points_end, released, ended)


def check_memory(count, meminfo=None):
    # Work outside the slots can hold memory that the slots count on. The step stops rather than
    # let the kernel end a session, its own or another's.
    available = memory_kib("MemAvailable", meminfo) / 2**20
    if available < count * SESSION_GIB:
        raise SimulationError(f"{count} sessions need {count * SESSION_GIB:.1f} GiB and {available:.1f} GiB is available")


def step(count, text, timing, folder):
    warm_end, stop = timing.fall(WARM_UP - 1), timing.fall(len(timing.periods) - 1)
    barrier = threading.Barrier(count)
    runners = [Runner(folder / f"sessions{count}" / f"session{index}", text, bench.SAVES, warm_end, stop, barrier) for index in range(count)]
    with Slots(count, len(timing.periods), capped=False):
        check_memory(count)
        load_start = os.getloadavg()[0]
        started = time.monotonic()
        for runner in runners:
            runner.start()
        for runner in runners:
            runner.join()
        wall = time.monotonic() - started
        load_end = os.getloadavg()[0]
    errors = [runner.error for runner in runners if runner.error is not None]
    real = [error for error in errors if not isinstance(error, threading.BrokenBarrierError)]
    if errors:
        raise (real or errors)[0]
    return summary([runner.sample for runner in runners], len(CODES), wall, load_start, load_end)


def inputs(env, folder):
    if env["corner"] != "tt" or env["seed"]:
        raise RuntimeError(f"the cost deck runs at tt without mismatch, not at {env['corner']} with seed '{env['seed']}'")
    startup = os.environ.get("SPICE_USERINIT_DIR")
    if not startup or not Path(startup, ".spiceinit").is_file():
        raise RuntimeError("SPICE_USERINIT_DIR names no folder with signoff's .spiceinit")

    # copied, because the next signoff sim of the bench empties the folder they came from
    copies = (folder / "inputs").resolve()
    copies.mkdir(parents=True, exist_ok=True)
    header = shutil.copy(env["header"], copies / "header.spice")
    netlist = shutil.copy(env["netlist"], copies / "cells.spice")
    shutil.copy(Path(startup, ".spiceinit"), copies / ".spiceinit")
    os.environ["SPICE_USERINIT_DIR"] = str(copies)
    return header, netlist


HEADING = (
    "| sessions | CPU s a cycle, mean | worst | cycles a wall second | points a cycle | wall s | load at start | load at end |\n"
    "|---|---|---|---|---|---|---|---|"
)


def row(result):
    return (
        f"| {result.sessions} | {statistics.fmean(result.cpu_per_cycle):.2f} | {max(result.cpu_per_cycle):.2f} "
        f"| {result.cycles_per_second:.4f} | {result.points_per_cycle:.0f} | {result.wall:.0f} "
        f"| {result.load_start:.2f} | {result.load_end:.2f} |"
    )


def main(arguments):
    env = cv.environment()
    folder = env["dir"].resolve()
    header, netlist = inputs(env, folder)
    plan = cycles()
    text, timing = cv.deck(plan, env["vdd"], header, netlist, "kanfold converter cycle cost")
    machine = machine_slots()
    chosen = [int(argument) for argument in arguments] or counts(machine)
    if any(not 1 <= count <= machine for count in chosen):
        raise ValueError(f"session counts {chosen} outside 1 to the machine's {machine} slots")
    print(f"machine_slots = {machine}")
    print(f"measured_cycles = {len(CODES)}")
    print(HEADING, flush=True)

    # each row is printed as its step ends, so that a step that fails leaves the others
    rates = {}
    for count in chosen:
        result = step(count, text, timing, folder)
        rates[count] = result.cycles_per_second
        print(row(result), flush=True)
    print(f"paying_sessions = {paying_sessions(rates)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
