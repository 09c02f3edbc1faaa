import sys

from kanfold import bench, calibration, converter as cv

BEYOND = ((-0.5, 0), (-0.41, 0))
ABOVE = ((0.41, 63), (0.5, 63))


def ramp():
    points = list(BEYOND) + [(cv.code_centre(code), code) for code in range(64)] + list(ABOVE)
    return [x for x, _ in points], [code for _, code in points]


def plans(with_400):
    xs, _ = ramp()
    half = len(xs) // 2
    halves = (list(range(0, 16)), list(range(16, 32)))
    result = []
    for index, (amplifiers, part) in enumerate(zip(halves, (xs[:half], xs[half:]))):
        ramps = [(f"ramp{index}", part, 4e-9)]
        if with_400:
            ramps.append((f"fast{index}", part, 2.5e-9))
        result.append(bench.Plan(amplifiers, ramps))
    return result


def report(path, xs, expected, codes, words):
    with open(path, "w") as file:
        file.write("input_v expected code word\n")
        for x, ideal, code, word in zip(xs, expected, codes, words):
            file.write(f"{x:+.5f} {ideal} {code} {word}\n")


def main():
    env = cv.environment()
    vdd = env["vdd"]
    with_400 = env["corner"] == "tt" and not env["seed"]
    result = bench.calibrate_and_convert(env, plans(with_400))
    xs, expected = ramp()

    names = ["ramp0", "ramp1"]
    codes, words = [], []
    for name in names:
        part, part_words = bench.convert(result.ramps[name], vdd)
        codes += part
        words += part_words
    report(env["dir"] / "staircase_250.txt", xs, expected, codes, words)
    print(f"bad_codes = {bench.bad_codes(codes, expected)}")
    power = sum(bench.power_mw(result.ramps[name], vdd) for name in names) / len(names)
    print(f"power_mw = {power:.4f}")
    if with_400:
        fast0, words_fast0 = bench.convert(result.ramps["fast0"], vdd)
        fast1, words_fast1 = bench.convert(result.ramps["fast1"], vdd)
        fast, words_fast = fast0 + fast1, words_fast0 + words_fast1
        report(env["dir"] / "staircase_400.txt", xs, expected, fast, words_fast)
        print(f"bad_codes_400 = {bench.bad_codes(fast, expected)}")

    separation = min(bench.fold_separation(result.ramps[name], vdd) for name in names)
    print(f"fold_separation_min_ps = {separation:.3f}")
    errors = [abs(code - ideal) for code, ideal in zip(codes, expected) if code is not None]
    print(f"code_error_max = {max(errors) if errors else -1}")
    print(f"unreadable_words = {codes.count(None)}")
    print(f"untrimmed_dt_max_ps = {max(abs(v) for v in result.dt0.values()):.3f}")
    print(f"probe_step_min_ps = {min(result.step.values()):.4f}")
    print(f"probe_step_max_ps = {max(result.step.values()):.4f}")
    magnitudes = [m for _, m in result.codes.values()]
    print(f"trim_magnitude_max = {max(magnitudes)}")
    print(f"cpu_s_per_conversion = {result.cpu_seconds / result.cycles:.3f}")
    print(f"simulated_cycles = {result.cycles}")
    print(f"points_per_cycle = {result.points / result.cycles:.1f}")
    for a in range(cv.AMPLIFIERS):
        sign, magnitude = result.codes[a]
        print(f"code_a{a} = {calibration.signed(sign, magnitude)}")
        print(f"dt0_ps_a{a} = {result.dt0[a]:.3f}")
        print(f"step_ps_a{a} = {result.step[a]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
