import threading
from dataclasses import dataclass, field

from kanfold import calibration, converter as cv, foldgroup, measure, table
from kanfold.session import Session, Slots

DRAW_TOLERANCE_PS = 0.05
SAVES = (
    [f"v(fine{i})" for i in range(cv.FINE)]
    + [f"v(coarse{j})" for j in range(cv.COARSE)]
    + [f"v(xdut.fa{i})" for i in range(cv.FINE)]
    + [f"v(xdut.fb{i})" for i in range(cv.FINE)]
    + ["i(vdd)", "i(vrefp)", "i(vrefn)", "i(vclk)", "v(vpwr)", "v(vrefp)", "v(vrefn)", "v(clks)"]
)


def amplifier_dt(data, timing, n, a, vdd):
    bit, polarity = cv.fine_bit_of(a)
    return polarity * cv.arbiter_dt(data, timing, n, bit, vdd)


@dataclass
class Segment:
    name: str
    xs: list = field(default_factory=list)
    ties: list = field(default_factory=list)
    period: float = 4e-9
    reach: int = 2
    sine: tuple | None = None

    def lead(self):
        return 1 if self.ties else 0

    def cycles(self):
        # a tied segment repeats its first tap once, so that the sampler settles after the jump
        # from wherever the previous segment left the tap mux
        if self.ties:
            ties = self.ties[:1] + list(self.ties)
            return [cv.Cycle(x=0.0, cal=1, tap=a, period=self.period) for a in ties]
        return [cv.Cycle(x=x, period=self.period) for x in self.xs]


@dataclass
class Result:
    readings: dict = field(default_factory=dict)
    ramps: dict = field(default_factory=dict)
    codes: list = field(default_factory=list)
    steps: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0
    cycles: int = 0
    points: int = 0
    draw_check: list = field(default_factory=list)
    sines: dict = field(default_factory=dict)
    memory_gb: float = 0.0


class Worker(threading.Thread):
    """One ngspice session in pipe mode that runs its stages in one transient. Between stages it
    waits for every worker's readings, takes the new codes from `decide` and alters the trim pins."""

    def __init__(self, index, stages, env, shared):
        super().__init__(name=f"worker{index}")
        self.index = index
        self.stages = stages
        self.env = env
        self.shared = shared
        self.error = None

    def layout(self):
        # amplifier 0 tied at the middle code in every worker, so that workers can compare draws
        cycles = [cv.Cycle(x=0.0, cal=1, tap=0), cv.Cycle(x=0.0, cal=1, tap=0)]
        marks, ends = {}, []
        for stage in self.stages:
            for segment in stage:
                marks[segment.name] = len(cycles) + segment.lead()
                cycles += segment.cycles()
            ends.append(len(cycles) - 1)
        cycles.append(cv.Cycle(x=cycles[-1].x, period=cycles[-1].period))
        return cycles, marks, ends

    def run(self):
        try:
            self.work()
        except BaseException as error:
            self.error = error
            self.shared["barrier"].abort()

    def sine(self, cycles, marks):
        # one sine a deck, from the zero crossing that lets it reach its phase at the segment's
        # first rising edge without moving the pins before the previous segment's last decision
        chunks = [segment for stage in self.stages for segment in stage if segment.sine]
        if not chunks:
            return None, None
        if len(chunks) > 1:
            raise ValueError(f"worker {self.index} has {len(chunks)} sine segments, a deck holds one")
        segment = chunks[0]
        first = marks[segment.name]
        timing = cv.Timing(cycles)
        amplitude, frequency, phase = segment.sine
        sine = cv.aligned_sine(amplitude, frequency, phase, timing.rise(first), timing.starts[first] - cv.INPUT_LEAD)
        if sine.delay > timing.starts[first]:
            raise ValueError(f"sine {segment.name} starts at {sine.delay:.6g} s, after its first track phase began")
        return segment, sine

    def work(self):
        env, vdd = self.env, self.env["vdd"]
        folder = env["dir"]
        cycles, marks, ends = self.layout()
        chunk, sine = self.sine(cycles, marks)
        keep = cv.HOLD_SAVES if sine else ()
        text, timing = cv.deck(cycles, vdd, env["header"], env["netlist"], f"kanfold converter, worker {self.index}",
                               sine=sine)
        deck_path = folder / f"worker{self.index}.sp"
        deck_path.write_text(text)
        data_path = folder / f"worker{self.index}.data"
        session = Session(deck_path, folder / f"worker{self.index}.log")
        session.command("set wr_singlescale")
        session.command("save " + " ".join(SAVES + list(keep)))
        stop = timing.stop()
        result = self.shared["result"]
        codes = {a: calibration.MIDDLE for a in range(cv.AMPLIFIERS)}
        started = False

        for number, (stage, end) in enumerate(zip(self.stages, ends)):
            last = number == len(self.stages) - 1
            until = stop if last else timing.fall(end) + cv.LOGIC_DELAY
            data = cv.run_until(session, until, stop, SAVES, data_path, started, keep)
            started = True
            if number == 0:
                self.shared["draw"][self.index] = amplifier_dt(data, timing, 1, 0, vdd)
            for segment in stage:
                record(result, segment, data, timing, marks[segment.name], vdd)
            if last:
                if sine:
                    hold = cv.dump(session, cv.HOLD_SAVES, folder / f"worker{self.index}.hold.data")
                    since = timing.starts[marks[chunk.name]] - cv.INPUT_LEAD
                    result.sines[chunk.name] = (window(hold, since), timing, marks[chunk.name], sine)
                break

            self.shared["barrier"].wait()
            new = self.shared["decide"](number, result)
            if self.index == 0:
                result.codes.append(dict(new))
            self.shared["barrier"].wait()
            cv.set_trims(session, new, vdd, previous=codes)
            codes = dict(new)

        self.shared["memory"][self.index] = peak_gb(session.process.pid)
        self.shared["cpu"][self.index] = session.close()
        self.shared["cycles"][self.index] = len(cycles)
        self.shared["points"][self.index] = len(data["time"])


def window(data, since):
    keep = data["time"] >= since
    return {name: values[keep] for name, values in data.items()}


def peak_gb(pid):
    with open(f"/proc/{pid}/status") as file:
        for line in file:
            if line.startswith("VmHWM:"):
                return int(line.split()[1]) * 1024 / 1e9
    raise RuntimeError(f"no peak memory for process {pid}")


def record(result, segment, data, timing, start, vdd):
    if not segment.ties:
        result.ramps[segment.name] = (data, timing, start, list(segment.xs))
        return

    # a tied cycle of amplifier a also reads its neighbours, 2 LSB apart each
    for offset, a in enumerate(segment.ties):
        for b in range(a - segment.reach, a + segment.reach + 1):
            if 0 <= b < cv.AMPLIFIERS:
                result.readings[(segment.name, a, b)] = amplifier_dt(data, timing, start + offset, b, vdd)


def split(items, parts):
    return [list(items[index::parts]) for index in range(parts)]


def own_steps(env):
    # each amplifier's step with the others held, from the fold-group decks at the same corner
    steps, cpu, cycles = {}, 0.0, 0
    for group in range(8):
        group_steps, group_cpu, group_cycles = foldgroup.group_steps(env, group)
        steps.update(group_steps)
        cpu += group_cpu
        cycles += group_cycles
    bad = {a: step for a, step in steps.items() if not step > 0}
    if bad:
        raise RuntimeError(f"own steps that are not positive: {bad}")
    return steps, cpu, cycles


def reserve(worker_stages):
    # the run's place among the runs waiting for memory slots, taken before its own-step decks
    longest = max(len(Worker(index, stages, {}, {}).layout()[0]) for index, stages in enumerate(worker_stages))
    return Slots(len(worker_stages), longest).register()


def calibrate(env, worker_stages, decide, slots=None):
    result = Result()
    shared = {
        "result": result,
        "barrier": threading.Barrier(len(worker_stages)),
        "decide": decide,
        "draw": {},
        "cpu": {},
        "cycles": {},
        "points": {},
        "memory": {},
    }
    workers = [Worker(index, stages, env, shared) for index, stages in enumerate(worker_stages)]
    with slots or reserve(worker_stages):
        for worker in workers:
            worker.start()
        for worker in workers:
            worker.join()
    errors = [worker.error for worker in workers if worker.error is not None]
    real = [error for error in errors if not isinstance(error, threading.BrokenBarrierError)]
    if real or errors:
        raise (real or errors)[0]

    # every worker expands the same netlist with the same seed, so each must see the same draw
    draws = list(shared["draw"].values())
    if len(draws) != len(workers) or max(draws) - min(draws) > DRAW_TOLERANCE_PS:
        raise RuntimeError(f"workers disagree on amplifier 0 at the middle code: {shared['draw']} ps")
    result.draw_check = draws
    result.cpu_seconds = sum(shared["cpu"].values())
    result.cycles = sum(shared["cycles"].values())
    result.points = sum(shared["points"].values())
    result.memory_gb = max(shared["memory"].values())
    return result


def tied_dt(readings, name, b):
    # the difference of amplifier b at its own tap, or where it was not tied itself, the line
    # through its readings from the nearest tied neighbours on either side
    if (name, b, b) in readings:
        return readings[(name, b, b)]
    points = sorted((2 * (a - b), dt) for (segment, a, read), dt in readings.items() if segment == name and read == b)
    below = [point for point in points if point[0] < 0]
    above = [point for point in points if point[0] > 0]
    if not below or not above:
        raise ValueError(f"amplifier {b} has no reading on both sides in {name}: {points}")
    (x0, y0), (x1, y1) = below[-1], above[0]
    return y0 + (y1 - y0) * (0 - x0) / (x1 - x0)


def convert(ramp, vdd):
    data, timing, start, xs = ramp
    codes, words = [], []
    for offset in range(len(xs)):
        n = start + offset
        try:
            fine, coarse = cv.held_bits(data, timing, n, vdd)
        except ValueError as error:
            words.append(f"unreadable: {error}")
            codes.append(None)
            continue
        words.append("".join(map(str, fine)) + " " + "".join(map(str, coarse)))
        try:
            codes.append(table.decode(fine, coarse))
        except ValueError:
            codes.append(None)
    return codes, words


def bad_codes(codes, expected):
    bad = 0
    previous = None
    for code, ideal in zip(codes, expected):
        if code is None or abs(code - ideal) > 1 or (previous is not None and code < previous):
            bad += 1
        if code is not None:
            previous = code
    return bad


# the converter's power by pin: the supply, the ladder's two references, and the clock pin, counted at
# the clock source (behind its 50 ohm), where a driver's supply would pay for it
POWER_PINS = (("supply", (("vdd", "vpwr"),)), ("ladder", (("vrefp", "vrefp"), ("vrefn", "vrefn"))),
              ("clock_pin", (("vclk", "clks"),)))


def power_parts_mw(ramp):
    data, timing, start, xs = ramp
    t0, t1 = timing.starts[start], timing.fall(start + len(xs) - 1)
    return {part: sum(measure.average_power_mw(data["time"], data[f"v({node})"], data[f"i({source})"], t0, t1)
                      for source, node in pins)
            for part, pins in POWER_PINS}


def ramp_margin(ramp, expected, vdd):
    data, timing, start, xs = ramp
    least = None
    for bit in range(cv.FINE):
        dts = [cv.arbiter_dt(data, timing, start + offset, bit, vdd) for offset in range(len(xs))]
        value = foldgroup.fold_margin(xs, expected, dts, bit)
        least = value if least is None else min(least, value)
    return least
