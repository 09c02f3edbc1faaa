import sys

from kanfold import bench, calibration, converter as cv, fit

MV_PER_LSB = cv.LSB * 1000
SPAN = (-1.5, -0.5, 0.5, 1.5)


def ramp(amplifiers):
    # code centres from 1.5 LSB below the lowest transition to 1.5 LSB above the highest
    low = 2 * amplifiers[0] + 1 - 2
    high = 2 * amplifiers[-1] + 1 + 1
    return [cv.code_centre(code) for code in range(low, high + 1)]


def plans():
    halves = (list(range(0, 16)), list(range(16, 32)))
    return [
        bench.Plan(amplifiers, ramps=[(f"after{index}", ramp(amplifiers), 4e-9)],
                   early=[(f"before{index}", ramp(amplifiers), 4e-9)])
        for index, amplifiers in enumerate(halves)
    ]


def path_fit(ramp_data, a, vdd):
    data, timing, start, xs = ramp_data
    k = 2 * a + 1
    points = []
    for offset, x in enumerate(xs):
        distance = round((x - cv.transition(k)) / cv.LSB, 6)
        if distance in SPAN:
            points.append((x, bench.amplifier_dt(data, timing, start + offset, a, vdd), distance))
    if len(points) != len(SPAN):
        raise RuntimeError(f"amplifier {a}: {len(points)} ramp points near T{k}, expected {len(SPAN)}")
    x0, slope = fit.zero_fit([p[0] for p in points], [p[1] for p in points])
    near = [p for p in points if abs(p[2]) == 0.5]
    _, near_slope = fit.zero_fit([p[0] for p in near], [p[1] for p in near])
    offset_lsb = (x0 - cv.transition(k)) / cv.LSB
    return offset_lsb, fit.gain_ps_per_mv(slope), fit.gain_ps_per_mv(near_slope)


def main():
    env = cv.environment()
    vdd = env["vdd"]
    result = bench.calibrate_and_convert(env, plans())

    before, after, gain, range_lsb = {}, {}, {}, {}
    for a in range(cv.AMPLIFIERS):
        index = a // 16
        before[a], slope_before, _ = path_fit(result.ramps[f"before{index}"], a, vdd)
        after[a], _, gain[a] = path_fit(result.ramps[f"after{index}"], a, vdd)
        range_lsb[a] = calibration.MAGNITUDE_MAX * result.step[a] / slope_before / MV_PER_LSB

    offset_max = max(abs(value) for value in after.values())
    margin = min(range_lsb[a] - abs(before[a]) for a in range(cv.AMPLIFIERS))
    print(f"offset_trimmed_max_lsb = {offset_max:.4f}")
    print(f"trim_margin_lsb = {margin:.4f}")
    print(f"gain_min_ps_per_mv = {min(gain.values()):.4f}")
    print(f"offset_untrimmed_max_lsb = {max(abs(value) for value in before.values()):.4f}")
    print(f"cpu_s_per_conversion = {result.cpu_seconds / result.cycles:.3f}")
    for a in range(cv.AMPLIFIERS):
        sign, magnitude = result.codes[a]
        print(f"offset_before_lsb_a{a} = {before[a]:.4f}")
        print(f"offset_after_lsb_a{a} = {after[a]:.4f}")
        print(f"gain_ps_per_mv_a{a} = {gain[a]:.4f}")
        print(f"step_lsb_a{a} = {range_lsb[a] / calibration.MAGNITUDE_MAX:.4f}")
        print(f"code_a{a} = {calibration.signed(sign, magnitude)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
