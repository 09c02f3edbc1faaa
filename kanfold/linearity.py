import sys

from kanfold import bench, calibration, converter as cv, fit

MV_PER_LSB = cv.LSB * 1000
HALVES = (list(range(0, 16)), list(range(16, 32)))


def plans():
    return [bench.Plan(amplifiers, check=True) for amplifiers in HALVES]


def path_fit(table, b):
    # Input points: the tap of b and the taps of its neighbours, 2 LSB either side, each applied
    # through the sampler with cal = 1. A neighbour of another group reaches b's own arbiter.
    xs, dts = [], []
    for a in (b - 1, b, b + 1):
        if (a, b) in table:
            xs.append(cv.amplifier_transition(a))
            dts.append(table[(a, b)])
    x0, slope = fit.zero_fit(xs, dts)
    return (x0 - cv.amplifier_transition(b)) / cv.LSB, fit.gain_ps_per_mv(slope)


def main():
    env = cv.environment()
    result = bench.calibrate_and_convert(env, plans())

    before, after, gain, step_lsb = {}, {}, {}, {}
    for b in range(cv.AMPLIFIERS):
        before[b], gain_before = path_fit(result.tied["pass0"], b)
        after[b], gain[b] = path_fit(result.tied["check"], b)
        step_lsb[b] = result.step[b] / gain_before / MV_PER_LSB

    range_lsb = {b: calibration.MAGNITUDE_MAX * step_lsb[b] for b in range(cv.AMPLIFIERS)}
    print(f"offset_trimmed_max_lsb = {max(abs(v) for v in after.values()):.4f}")
    print(f"trim_margin_lsb = {min(range_lsb[b] - abs(before[b]) for b in range(cv.AMPLIFIERS)):.4f}")
    print(f"gain_min_ps_per_mv = {min(gain.values()):.4f}")
    print(f"offset_untrimmed_max_lsb = {max(abs(v) for v in before.values()):.4f}")
    print(f"step_max_lsb = {max(step_lsb.values()):.4f}")
    print(f"cpu_s_per_conversion = {result.cpu_seconds / result.cycles:.3f}")
    print(f"simulated_cycles = {result.cycles}")
    print(f"points_per_cycle = {result.points / result.cycles:.1f}")
    for b in range(cv.AMPLIFIERS):
        sign, magnitude = result.codes[b]
        print(f"offset_before_lsb_a{b} = {before[b]:.4f}")
        print(f"offset_after_lsb_a{b} = {after[b]:.4f}")
        print(f"gain_ps_per_mv_a{b} = {gain[b]:.4f}")
        print(f"step_lsb_a{b} = {step_lsb[b]:.4f}")
        print(f"code_a{b} = {calibration.signed(sign, magnitude)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
