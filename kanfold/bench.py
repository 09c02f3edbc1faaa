import threading
from dataclasses import dataclass, field

from kanfold import calibration, converter as cv, measure, table
from kanfold.session import Session, Slots

NOMINAL_STEP_PS = 0.45
PROBE_LIMITS = (8, 56)
DRAW_TOLERANCE_PS = 0.05
SAVES = (
    [f"v(fine{i})" for i in range(cv.FINE)]
    + [f"v(coarse{j})" for j in range(cv.COARSE)]
    + [f"v(xdut.fa{i})" for i in range(cv.FINE)]
    + [f"v(xdut.fb{i})" for i in range(cv.FINE)]
    + ["i(vdd)", "i(vrefp)", "i(vrefn)", "v(vpwr)", "v(vrefp)", "v(vrefn)"]
)


def amplifier_dt(data, timing, n, a, vdd):
    bit, polarity = cv.fine_bit_of(a)
    return polarity * cv.arbiter_dt(data, timing, n, bit, vdd)


def probe_code(dt0):
    sign = 1 if dt0 > 0 else 0
    magnitude = round(abs(dt0) / NOMINAL_STEP_PS)
    return sign, min(PROBE_LIMITS[1], max(PROBE_LIMITS[0], magnitude))


def measured_step(dt0, dt1, probe):
    # ps per code along the chosen sign, including the other amplifiers' coupling
    return (dt0 - dt1) / calibration.signed(*probe)


@dataclass
class Plan:
    amplifiers: list
    ramps: list = field(default_factory=list)
    early: list = field(default_factory=list)
    check: bool = False


@dataclass
class Result:
    dt0: dict = field(default_factory=dict)
    dt1: dict = field(default_factory=dict)
    probe: dict = field(default_factory=dict)
    step: dict = field(default_factory=dict)
    codes: dict = field(default_factory=dict)
    ramps: dict = field(default_factory=dict)
    tied: dict = field(default_factory=dict)
    cpu_seconds: float = 0.0
    cycles: int = 0
    points: int = 0
    draw_check: list = field(default_factory=list)


class Worker(threading.Thread):
    def __init__(self, index, plan, env, shared):
        super().__init__(name=f"worker{index}")
        self.index = index
        self.plan = plan
        self.env = env
        self.shared = shared
        self.error = None
        self.ramp_data = []

    def cycles(self):
        cal = self.plan.amplifiers
        cycles = [cv.Cycle(x=0.0, cal=1, tap=0), cv.Cycle(x=0.0, cal=1, tap=0)]
        marks = {}
        for name, xs, period in self.plan.early:
            marks[name] = len(cycles)
            cycles += [cv.Cycle(x=x, period=period) for x in xs]
        if cal:
            marks["pass0"] = len(cycles)
            cycles += [cv.Cycle(x=0.0, cal=1, tap=a) for a in cal]
            marks["spacer0"] = len(cycles)
            cycles.append(cv.Cycle(x=0.0, cal=1, tap=cal[0]))
            marks["pass1"] = len(cycles)
            cycles += [cv.Cycle(x=0.0, cal=1, tap=a) for a in cal]
        marks["spacer1"] = len(cycles)
        if self.plan.check and cal:
            cycles.append(cv.Cycle(x=0.0, cal=1, tap=cal[0]))
            marks["check"] = len(cycles)
            cycles += [cv.Cycle(x=0.0, cal=1, tap=a) for a in cal]
        first = self.plan.ramps[0][1][0] if self.plan.ramps else 0.0
        cycles.append(cv.Cycle(x=first))
        for name, xs, period in self.plan.ramps:
            marks[name] = len(cycles)
            cycles += [cv.Cycle(x=x, period=period) for x in xs]
        cycles.append(cv.Cycle(x=cycles[-1].x, period=cycles[-1].period))
        return cycles, marks

    def run(self):
        try:
            self.work()
        except BaseException as error:
            self.error = error
            self.shared["abort"].set()
            self.shared["barrier"].abort()

    def work(self):
        env, vdd = self.env, self.env["vdd"]
        folder = env["dir"]
        cycles, marks = self.cycles()
        text, timing = cv.deck(cycles, vdd, env["header"], env["netlist"], f"kanfold converter, worker {self.index}")
        deck_path = folder / f"worker{self.index}.sp"
        deck_path.write_text(text)
        data_path = folder / f"worker{self.index}.data"
        session = Session(deck_path, folder / f"worker{self.index}.log")
        session.command("set wr_singlescale")
        session.command("save " + " ".join(SAVES))
        stop = timing.stop()
        result = self.shared["result"]

        # warm-up: amplifier 0 tied to its taps at code 0 in every worker
        data = cv.run_until(session, timing.fall(1) + cv.LOGIC_DELAY, stop, SAVES, data_path, False)
        self.shared["draw"][self.index] = amplifier_dt(data, timing, 1, 0, vdd)

        # code 0 pass, then a probe near each amplifier's code with every amplifier probed at once,
        # so that the probe pass sees nearly the loading of the final codes
        if self.plan.amplifiers:
            data = cv.run_until(session, timing.fall(marks["spacer0"] - 1) + cv.LOGIC_DELAY, stop, SAVES, data_path, True)
            for offset, a in enumerate(self.plan.amplifiers):
                result.dt0[a] = amplifier_dt(data, timing, marks["pass0"] + offset, a, vdd)
        self.shared["barrier"].wait()
        probes = {a: probe_code(dt0) for a, dt0 in result.dt0.items()}
        result.probe.update(probes)
        cv.set_trims(session, probes, vdd)

        if self.plan.amplifiers:
            data = cv.run_until(session, timing.fall(marks["spacer1"] - 1) + cv.LOGIC_DELAY, stop, SAVES, data_path, True)
            for offset, a in enumerate(self.plan.amplifiers):
                dt1 = amplifier_dt(data, timing, marks["pass1"] + offset, a, vdd)
                result.dt1[a] = dt1
                result.step[a] = measured_step(result.dt0[a], dt1, probes[a])

                # The probe pass moves every amplifier at once, as the final codes will, and the
                # amplifiers couple through the shared hold nodes. So the code comes from the line
                # through the probe with the nominal step; the two passes' difference carries that
                # coupling and is only reported.
                intercept = dt1 + calibration.signed(*probes[a]) * NOMINAL_STEP_PS
                result.codes[a] = calibration.code_from_linear(intercept, NOMINAL_STEP_PS)

        self.shared["barrier"].wait()
        cv.set_trims(session, dict(result.codes), vdd, previous=probes)
        data = cv.run_until(session, stop, stop, SAVES, data_path, True)
        for name, xs, period in self.plan.early + self.plan.ramps:
            result.ramps[name] = (data, timing, marks[name], xs)
        for name in ("pass0", "pass1", "check"):
            if name in marks:
                record_tied(result, name, data, timing, marks[name], self.plan.amplifiers, vdd)
        self.shared["cpu"][self.index] = session.close()
        self.shared["cycles"][self.index] = len(cycles)
        self.shared["points"][self.index] = len(data["time"])


def record_tied(result, name, data, timing, start, amplifiers, vdd):
    # a tied cycle of amplifier a also holds its neighbours a-1 and a+1 at +-2 LSB from their transitions
    table = result.tied.setdefault(name, {})
    for offset, a in enumerate(amplifiers):
        for b in (a - 1, a, a + 1):
            if 0 <= b < cv.AMPLIFIERS:
                table[(a, b)] = amplifier_dt(data, timing, start + offset, b, vdd)


def calibrate_and_convert(env, plans):
    result = Result()
    shared = {
        "result": result,
        "barrier": threading.Barrier(len(plans)),
        "abort": threading.Event(),
        "draw": {},
        "cpu": {},
        "cycles": {},
        "points": {},
    }
    workers = [Worker(index, plan, env, shared) for index, plan in enumerate(plans)]
    with Slots(len(workers)):
        for worker in workers:
            worker.start()
        for worker in workers:
            worker.join()
    errors = [worker.error for worker in workers if worker.error is not None]
    real = [error for error in errors if not isinstance(error, threading.BrokenBarrierError)]
    if real or errors:
        raise (real or errors)[0]
    missing = [a for a in range(cv.AMPLIFIERS) if a not in result.codes]
    if missing:
        raise RuntimeError(f"no trim code for amplifiers {missing}")

    # every worker expands the same netlist with the same seed, so each must see the same draw
    draws = list(shared["draw"].values())
    if len(draws) != len(plans) or max(draws) - min(draws) > DRAW_TOLERANCE_PS:
        raise RuntimeError(f"workers disagree on amplifier 0 at code 0: {shared['draw']} ps")
    result.draw_check = draws
    result.cpu_seconds = sum(shared["cpu"].values())
    result.cycles = sum(shared["cycles"].values())
    result.points = sum(shared["points"].values())
    return result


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


def power_mw(ramp, vdd):
    data, timing, start, xs = ramp
    t0, t1 = timing.starts[start], timing.fall(start + len(xs) - 1)
    total = 0.0
    for source, node in (("vdd", "vpwr"), ("vrefp", "vrefp"), ("vrefn", "vrefn")):
        total += measure.average_power_mw(data["time"], data[f"v({node})"], data[f"i({source})"], t0, t1)
    return total


def fold_separation(ramp, vdd, clearance=4.0):
    # smallest |time difference| at a fine arbiter whose nearest transition is at least
    # `clearance` LSB from the input: how firmly the folded edges stay apart away from a transition
    data, timing, start, xs = ramp
    least = float("inf")
    for offset, x in enumerate(xs):
        for bit in range(cv.FINE):
            nearest = min(abs(x - cv.transition(k)) for k in range(1, 64) if (k - 1) % cv.FINE == bit)
            if nearest / cv.LSB >= clearance:
                least = min(least, abs(cv.arbiter_dt(data, timing, start + offset, bit, vdd)))
    return least
