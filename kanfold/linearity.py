import sys

from kanfold import bench, calibration, converter as cv, fit

WORKERS = 2
MV_PER_LSB = cv.LSB * 1000
REACH_LSB = 3

# inputs every 4 LSB from T0 to T64 put one point 1 LSB from every odd transition and
# another 3 LSB away on its other side
INPUTS = [cv.transition(4 * j) for j in range(17)]


def stages(workers=WORKERS):
    parts = bench.split(INPUTS, workers)
    return [
        [[bench.Segment(f"settle{index}", xs=part[:1]), bench.Segment(f"before{index}", xs=part)],
         [bench.Segment(f"after{index}", xs=part)]]
        for index, part in enumerate(parts)
    ]


def near(x):
    amplifiers = []
    for a in range(cv.AMPLIFIERS):
        if abs(x - cv.amplifier_transition(a)) <= REACH_LSB * cv.LSB + 1e-9:
            amplifiers.append(a)
    return amplifiers


def points(result, prefix, vdd):
    table = {a: [] for a in range(cv.AMPLIFIERS)}
    for name, (data, timing, start, xs) in result.ramps.items():
        if not name.startswith(prefix):
            continue
        for offset, x in enumerate(xs):
            for a in near(x):
                table[a].append((x, bench.amplifier_dt(data, timing, start + offset, a, vdd)))
    return table


def path_fit(samples, a):
    # zero of the amplifier's time difference through its gates and arbiter, in LSB from T_k
    xs = [x for x, _ in samples]
    dts = [dt for _, dt in samples]
    x0, slope = fit.zero_fit(xs, dts)
    return (x0 - cv.amplifier_transition(a)) / cv.LSB, slope


def margin_codes(dt, step):
    # codes left in the direction the rule moves, after reaching the transition
    need = dt / step
    if need >= 0:
        return calibration.CODE_MAX - calibration.MIDDLE - need
    return calibration.MIDDLE + need


class Rule:
    def __init__(self, steps, vdd):
        self.steps = steps
        self.vdd = vdd
        self.before = {}
        self.slopes = {}
        self.dt = {}
        self.codes = {}

    def __call__(self, stage, result):
        table = points(result, "before", self.vdd)
        for a in range(cv.AMPLIFIERS):
            self.before[a], self.slopes[a] = path_fit(table[a], a)
            self.dt[a] = -self.slopes[a] * self.before[a] * cv.LSB
            self.codes[a] = calibration.code_from_line(self.dt[a], calibration.MIDDLE, self.steps[a])
        return dict(self.codes)


def main():
    env = cv.environment()
    vdd = env["vdd"]
    plans = stages()
    slots = bench.reserve(plans)
    steps, step_cpu, step_cycles = bench.own_steps(env)
    rule = Rule(steps, vdd)
    result = bench.calibrate(env, plans, rule, slots)

    table = points(result, "after", vdd)
    after, gain, step_lsb, margin = {}, {}, {}, {}
    for a in range(cv.AMPLIFIERS):
        after[a], slope = path_fit(table[a], a)
        gain[a] = fit.gain_ps_per_mv(slope)
        step_lsb[a] = steps[a] / fit.gain_ps_per_mv(rule.slopes[a]) / MV_PER_LSB
        margin[a] = margin_codes(rule.dt[a], steps[a]) * step_lsb[a]

    print(f"offset_trimmed_max_lsb = {max(abs(value) for value in after.values()):.4f}")
    print(f"trim_margin_lsb = {min(margin.values()):.4f}")
    print(f"gain_min_ps_per_mv = {min(gain.values()):.4f}")
    print(f"offset_untrimmed_max_lsb = {max(abs(value) for value in rule.before.values()):.4f}")
    print(f"step_max_lsb = {max(step_lsb.values()):.4f}")
    print(f"step_min_lsb = {min(step_lsb.values()):.4f}")
    print(f"converter_cycles = {result.cycles}")
    print(f"converter_cpu_s = {result.cpu_seconds:.1f}")
    print(f"cpu_s_per_cycle = {result.cpu_seconds / result.cycles:.3f}")
    print(f"points_per_cycle = {result.points / result.cycles:.1f}")
    print(f"step_deck_cycles = {step_cycles}")
    print(f"step_deck_cpu_s = {step_cpu:.1f}")
    for a in range(cv.AMPLIFIERS):
        print(f"offset_before_lsb_a{a} = {rule.before[a]:.4f}")
        print(f"offset_after_lsb_a{a} = {after[a]:.4f}")
        print(f"gain_ps_per_mv_a{a} = {gain[a]:.4f}")
        print(f"step_lsb_a{a} = {step_lsb[a]:.4f}")
        print(f"code_a{a} = {rule.codes[a]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
