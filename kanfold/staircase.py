import math
import os
import sys
import threading

import numpy as np

from kanfold import bench, calibration, converter as cv, logic_power, spectrum

WORKERS = 2
COARSE_STRIDE = 4
BEYOND = ((-0.5, 0), (-0.41, 0))
ABOVE = ((0.41, 63), (0.5, 63))
FAST_PERIOD = 2.5e-9

SINE_LENGTH = 128
SINE_BIN = 63
SINE_DBFS = -0.45
SINE_PERIOD = 4e-9
WARMUP = 2
HOLD_READ = 20e-12
# A quarter of a phase step away from the phases where two samples share a level. The sine then
# starts 16 ps before its segment, inside the 0.1 ns in which the staircase moves its own input.
SINE_PHASE = 2 * math.pi * 29.75 / SINE_LENGTH


def sine_amplitude():
    return cv.FULL_SCALE * 10 ** (SINE_DBFS / 20)


def sine_frequency():
    return SINE_BIN / (SINE_LENGTH * SINE_PERIOD)


def sine_record():
    k = np.arange(SINE_LENGTH)
    return sine_amplitude() * np.sin(2 * np.pi * SINE_BIN * k / SINE_LENGTH + SINE_PHASE)


def sine_segment(index, workers):
    # worker index takes its own run of samples; the phase is the record's at the first warm-up edge
    if SINE_LENGTH % workers:
        raise ValueError(f"{SINE_LENGTH} samples do not split over {workers} workers")
    size = SINE_LENGTH // workers
    first = index * size - WARMUP
    phase = SINE_PHASE + 2 * math.pi * SINE_BIN * first / SINE_LENGTH
    return bench.Segment(f"sine{index}", xs=[0.0] * (WARMUP + size), period=SINE_PERIOD,
                         sine=(sine_amplitude(), sine_frequency(), phase))


def ramp():
    points = list(BEYOND) + [(cv.code_centre(code), code) for code in range(64)] + list(ABOVE)
    return [x for x, _ in points], [code for _, code in points]


def stages(with_400, with_sine=False, workers=WORKERS):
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
        if with_sine:
            ramps.append(sine_segment(index, workers))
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


def hold_sample(hold, timing, n, sampled, vdd):
    t = hold["time"]

    def read(at):
        plus = np.interp(at, t, hold["v(xdut.hp)"])
        minus = np.interp(at, t, hold["v(xdut.hn)"])
        return float(plus - minus), float((plus + minus) / 2)

    edge = cv.sampling_edge(hold, timing, n, vdd)
    held, _ = read(edge + HOLD_READ)
    # The amplifier nearest balance is taken from the input at the clock edge. The held difference
    # 20 ps after the sampling edge would pick wrong ones, because it stands about 8% above the
    # input there at tt and settles only within the next 150 ps.
    a = cv.nearest_amplifier(sampled)
    decision = cv.decision_instant(hold, timing, n, a, edge, vdd)
    held_decision, common = read(decision)
    return {"edge": edge, "held_edge": held, "amplifier": a, "decision": decision,
            "held_decision": held_decision, "common_decision": common}


def sine_samples(result, vdd, workers=WORKERS):
    rows = []
    for index in range(workers):
        hold, timing, start, sine = result.sines[f"sine{index}"]
        data, _, _, xs = result.ramps[f"sine{index}"]
        first = start + WARMUP
        codes, _ = bench.convert((data, timing, first, xs[WARMUP:]), vdd)
        for offset, code in enumerate(codes):
            n = first + offset
            sampled = sine.value(timing.rise(n))
            row = hold_sample(hold, timing, n, sampled, vdd)
            edge = row["edge"]
            row.update(code=code, input=sampled, ideal_edge=sine.value(edge), slope_edge=sine.slope(edge))
            rows.append(row)
    return rows


def counted(code, ideal):
    # A word the table cannot decode counts as the code 32 away from its sample's ideal one, half
    # the range, so that it lowers the SNDR and never raises it.
    if code is not None:
        return code
    return ideal + 32 if ideal < 32 else ideal - 32


def sine_figures(rows):
    if len(rows) != SINE_LENGTH:
        raise ValueError(f"{len(rows)} sine samples, expected {SINE_LENGTH}")
    ideal = [cv.ideal_code(row["input"]) for row in rows]
    codes = [counted(row["code"], code) for row, code in zip(rows, ideal)]
    figures = {
        "sine_sndr_db": spectrum.sndr_db(codes, SINE_BIN, SINE_LENGTH),
        "sine_sfdr_db": spectrum.sfdr_db(codes, SINE_BIN, SINE_LENGTH),
        "sine_hd3_dbc": spectrum.harmonic_dbc(codes, SINE_BIN, SINE_LENGTH),
        "sine_unreadable": sum(1 for row in rows if row["code"] is None),
    }
    held = [row["held_edge"] for row in rows]
    figures["sine_hold_hd3_edge_dbc"] = spectrum.harmonic_dbc(held, SINE_BIN, SINE_LENGTH)

    # hold mode: what a linear fit against the input and its slope at the edge leaves
    late = np.array([row["held_decision"] for row in rows])
    basis = np.column_stack([
        [row["ideal_edge"] for row in rows],
        [row["slope_edge"] / (2 * math.pi * sine_frequency()) for row in rows],
        np.ones(SINE_LENGTH),
    ])
    fit = np.linalg.lstsq(basis, late, rcond=None)[0]
    residual = late - basis @ fit
    third = spectrum.harmonic_bin(SINE_BIN, SINE_LENGTH, 3)
    figures["sine_hold_hd3_decision_dbc"] = 20 * math.log10(
        spectrum.amplitude(residual, third, SINE_LENGTH) / spectrum.amplitude(late, SINE_BIN, SINE_LENGTH))

    second = spectrum.harmonic_bin(SINE_BIN, SINE_LENGTH, 2)
    common = [row["common_decision"] for row in rows]
    figures["sine_hold_cm_2f_mv"] = spectrum.amplitude(common, second, SINE_LENGTH) * 1000
    return figures, codes, ideal


def sine_report(path, rows, codes, ideal, heading):
    with open(path, "w") as file:
        file.write(f"# {heading}\n")
        file.write("sample input_v ideal code readable held_edge_v held_decision_v common_decision_v amplifier\n")
        for k, (row, code, best) in enumerate(zip(rows, codes, ideal)):
            file.write(f"{k} {row['input']:+.6f} {best} {code} {int(row['code'] is not None)} "
                       f"{row['held_edge']:+.6f} {row['held_decision']:+.6f} {row['common_decision']:.6f} "
                       f"{row['amplifier']}\n")


def sine_part(env, plans, result):
    rows = sine_samples(result, env["vdd"])
    figures, codes, ideal = sine_figures(rows)
    heading = (f"corner {env['corner']}, seed {env['seed'] or 'none'}, vdd {env['vdd']} V, bin {SINE_BIN} of "
               f"{SINE_LENGTH} at {SINE_DBFS} dBFS, {1 / SINE_PERIOD / 1e6:.0f} MS/s")
    sine_report(env["dir"] / "sine_250.txt", rows, codes, ideal, heading)
    print(f"sine_sndr_db = {figures['sine_sndr_db']:.3f}")
    print(f"sine_sfdr_db = {figures['sine_sfdr_db']:.3f}")
    print(f"sine_hd3_dbc = {figures['sine_hd3_dbc']:.3f}")
    print(f"sine_unreadable = {figures['sine_unreadable']}")
    print(f"sine_cycles = {sum(len(segment.xs) for plan in plans for segment in plan[-1] if segment.sine)}")
    print(f"sine_hold_hd3_edge_dbc = {figures['sine_hold_hd3_edge_dbc']:.3f}")
    print(f"sine_hold_hd3_decision_dbc = {figures['sine_hold_hd3_decision_dbc']:.3f}")
    print(f"sine_hold_cm_2f_mv = {figures['sine_hold_cm_2f_mv']:.3f}")
    return figures


def power_lines(converter_power, logic_figures):
    """The converter's power by pin, the logic's figures, and their total, which the power row judges."""
    lines = [f"power_{part}_mw = {value:.4f}" for part, value in converter_power.items()]
    lines += [f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}"
              for name, value in logic_figures.items()]
    lines.append(f"power_mw = {sum(converter_power.values()) + logic_figures['power_logic_mw']:.4f}")
    return lines


class LogicPower(threading.Thread):
    def __init__(self, env):
        super().__init__(name="logic_power")
        self.env = env
        self.figures = {}
        self.error = None

    def run(self):
        try:
            self.figures = logic_power.measure_logic(self.env["dir"] / "logic_power", self.env["vdd"], self.env["header"])
        except Exception as error:
            self.error = error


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
    with_sine = with_400 or os.environ.get("KANFOLD_SINE") == "1"
    plans = stages(with_400, with_sine)
    # the calibration logic's power after done, a small deck beside the converter's sessions
    logic = LogicPower(env)
    logic.start()
    slots = bench.reserve(plans)
    steps, step_cpu, step_cycles = bench.own_steps(env)
    rule = Rule(steps)
    result = bench.calibrate(env, plans, rule, slots)
    xs, expected = ramp()

    names = [f"ramp{index}" for index in range(WORKERS)]
    codes, words = join(result, names, vdd)
    report(env["dir"] / "staircase_250.txt", xs, expected, codes, words)
    print(f"bad_codes = {bench.bad_codes(codes, expected)}")
    parts = [bench.power_parts_mw(result.ramps[name]) for name in names]
    converter_power = {part: sum(each[part] for each in parts) / len(parts) for part in parts[0]}
    logic.join()
    if logic.error:
        raise logic.error
    for line in power_lines(converter_power, logic.figures):
        print(line)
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
    print(f"session_peak_gb = {result.memory_gb:.3f}")
    if with_sine:
        sine_part(env, plans, result)
    for a in range(cv.AMPLIFIERS):
        print(f"code_a{a} = {rule.refined[a]}")
        print(f"probe_a{a} = {rule.probe[a]}")
        print(f"residual_codes_a{a} = {values[a]:.3f}")
        print(f"step_ps_a{a} = {steps[a]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
