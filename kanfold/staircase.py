import sys

from kanfold import bench, calibration, converter as cv

WORKERS = 2
COARSE_STRIDE = 4
BEYOND = ((-0.5, 0), (-0.41, 0))
ABOVE = ((0.41, 63), (0.5, 63))
FAST_PERIOD = 2.5e-9


def ramp():
    points = list(BEYOND) + [(cv.code_centre(code), code) for code in range(64)] + list(ABOVE)
    return [x for x, _ in points], [code for _, code in points]


def stages(with_400, workers=WORKERS):
    xs, _ = ramp()
    amplifiers = list(range(cv.AMPLIFIERS))
    # the last amplifier closes the stride, so that every amplifier has a tie on either side
    coarse = amplifiers[::COARSE_STRIDE] + [amplifiers[-1]]
    size = -(-len(xs) // workers)
    plans = []
    for index in range(workers):
        part = xs[index * size:(index + 1) * size]
        mine = amplifiers[index * len(amplifiers) // workers:(index + 1) * len(amplifiers) // workers]
        # one cycle at the first input lets the sampler settle after calibration mode
        ramps = [bench.Segment(f"settle{index}", xs=part[:1]), bench.Segment(f"ramp{index}", xs=part)]
        if with_400:
            ramps.append(bench.Segment(f"fast{index}", xs=part, period=FAST_PERIOD))
        plans.append([
            [bench.Segment("pass0", ties=coarse[index * len(coarse) // workers:(index + 1) * len(coarse) // workers],
                           reach=COARSE_STRIDE - 1)],
            [bench.Segment("probe", ties=mine)],
            [bench.Segment("refine", ties=mine)],
            [bench.Segment("check", ties=mine)],
            ramps,
        ])
    return plans


class Rule:
    """The calibration logic's rule applied to lines: the middle-code pass places every
    amplifier near its code, and the code comes from the probe pass and the amplifier's own
    step, so the line is anchored where the others already hold nearly their final codes.
    The refine pass is the logic's next search: a code moves only where its residual has left
    [0, 1 step) as the others settled."""

    def __init__(self, steps):
        self.steps = steps
        self.probe = {}
        self.final = {}
        self.refined = {}

    def __call__(self, stage, result):
        if stage == 0:
            for b in range(cv.AMPLIFIERS):
                dt = bench.tied_dt(result.readings, "pass0", b)
                self.probe[b] = calibration.code_from_line(dt, calibration.MIDDLE, self.steps[b])
            return dict(self.probe)
        if stage == 1:
            for b in range(cv.AMPLIFIERS):
                dt = result.readings[("probe", b, b)]
                self.final[b] = calibration.code_from_line(dt, self.probe[b], self.steps[b])
            return dict(self.final)
        if stage == 2:
            for b in range(cv.AMPLIFIERS):
                dt = result.readings[("refine", b, b)]
                self.refined[b] = calibration.code_from_line(dt, self.final[b], self.steps[b])
            return dict(self.refined)
        return dict(self.refined)


def moved(result, steps, after, before, codes):
    # how far the others carried each amplifier between two tied passes, its own code change taken out
    old, new = codes
    return {b: result.readings[(after, b, b)] - result.readings[(before, b, b)] + (new[b] - old[b]) * steps[b]
            for b in range(cv.AMPLIFIERS)}


def residuals(result, rule):
    values = {b: calibration.residual_codes(result.readings[("check", b, b)], rule.steps[b])
              for b in range(cv.AMPLIFIERS)}
    settle = moved(result, rule.steps, "refine", "probe", (rule.probe, rule.final))
    last = moved(result, rule.steps, "check", "refine", (rule.final, rule.refined))
    return values, settle, last


def outside(values):
    return sum(1 for value in values.values() if not 0 <= value < 1)


def report(path, xs, expected, codes, words):
    with open(path, "w") as file:
        file.write("input_v expected code word\n")
        for x, ideal, code, word in zip(xs, expected, codes, words):
            file.write(f"{x:+.5f} {ideal} {code} {word}\n")


def join(result, names, vdd):
    codes, words = [], []
    for name in names:
        part, part_words = bench.convert(result.ramps[name], vdd)
        codes += part
        words += part_words
    return codes, words


def main():
    env = cv.environment()
    vdd = env["vdd"]
    with_400 = env["corner"] == "tt" and not env["seed"]
    plans = stages(with_400)
    slots = bench.reserve(plans)
    steps, step_cpu, step_cycles = bench.own_steps(env)
    rule = Rule(steps)
    result = bench.calibrate(env, plans, rule, slots)
    xs, expected = ramp()

    names = [f"ramp{index}" for index in range(WORKERS)]
    codes, words = join(result, names, vdd)
    report(env["dir"] / "staircase_250.txt", xs, expected, codes, words)
    print(f"bad_codes = {bench.bad_codes(codes, expected)}")
    power = sum(bench.power_mw(result.ramps[name], vdd) for name in names) / len(names)
    print(f"power_mw = {power:.4f}")
    if with_400:
        fast, fast_words = join(result, [f"fast{index}" for index in range(WORKERS)], vdd)
        report(env["dir"] / "staircase_400.txt", xs, expected, fast, fast_words)
        print(f"bad_codes_400 = {bench.bad_codes(fast, expected)}")

    size = -(-len(xs) // WORKERS)
    margins = [bench.ramp_margin(result.ramps[name], expected[index * size:(index + 1) * size], vdd)
               for index, name in enumerate(names)]
    print(f"fold_margin_ps = {min(margins):.3f}")
    values, settle, last = residuals(result, rule)
    print(f"trim_residual = {outside(values)}")
    print(f"refined_codes = {sum(1 for b in rule.final if rule.refined[b] != rule.final[b])}")
    print(f"residual_min_codes = {min(values.values()):.3f}")
    print(f"residual_max_codes = {max(values.values()):.3f}")
    print(f"tied_move_max_ps = {max(abs(move) for move in settle.values()):.3f}")
    print(f"check_move_max_ps = {max(abs(move) for move in last.values()):.3f}")
    errors = [abs(code - ideal) for code, ideal in zip(codes, expected) if code is not None]
    print(f"code_error_max = {max(errors) if errors else -1}")
    print(f"unreadable_words = {codes.count(None)}")
    untrimmed = [bench.tied_dt(result.readings, "pass0", b) for b in range(cv.AMPLIFIERS)]
    print(f"untrimmed_dt_max_ps = {max(abs(value) for value in untrimmed):.3f}")
    print(f"step_min_ps = {min(steps.values()):.4f}")
    print(f"step_max_ps = {max(steps.values()):.4f}")
    print(f"code_min = {min(rule.refined.values())}")
    print(f"code_max = {max(rule.refined.values())}")
    print(f"converter_cycles = {result.cycles}")
    print(f"converter_cpu_s = {result.cpu_seconds:.1f}")
    print(f"cpu_s_per_cycle = {result.cpu_seconds / result.cycles:.3f}")
    print(f"points_per_cycle = {result.points / result.cycles:.1f}")
    print(f"step_deck_cycles = {step_cycles}")
    print(f"step_deck_cpu_s = {step_cpu:.1f}")
    for a in range(cv.AMPLIFIERS):
        print(f"code_a{a} = {rule.refined[a]}")
        print(f"probe_a{a} = {rule.probe[a]}")
        print(f"residual_codes_a{a} = {values[a]:.3f}")
        print(f"step_ps_a{a} = {steps[a]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
