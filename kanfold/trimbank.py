import sys
from dataclasses import dataclass

import numpy as np

from kanfold import calibration, converter as cv, foldgroup, measure

# the outer amplifier at T1 and one beside the middle, at T33
AMPLIFIERS = (0, 16)
HOLD = 3
WARM_UP = 2
LOAD = "5f"


@dataclass
class Cycle:
    code: int
    offset: float = 0.0
    period: float = 4e-9


def cycles():
    sequence = [Cycle(code=0)] * WARM_UP
    for code in range(calibration.CODE_MAX + 1):
        sequence += [Cycle(code=code)] * HOLD
    for offset in (-0.5 * cv.LSB, 0.5 * cv.LSB):
        sequence += [Cycle(code=calibration.MIDDLE, offset=offset)] * HOLD
    return sequence


def deck(sequence, vdd, header, netlist):
    timing = cv.Timing(sequence)
    n = len(sequence)
    change = [0.0] + [timing.fall(i - 1) - cv.INPUT_LEAD for i in range(1, n)]
    logic = [0.0] + [timing.fall(i - 1) + cv.LOGIC_DELAY for i in range(1, n)]
    lines = ["kanfold trim bank sweep", f".include {header}", f".include {netlist}", ".options klu bypass=1"]

    lines += foldgroup.references_and_clock(timing, vdd)

    lines += ["", "* trim code, driven like logic outputs"]
    for bit in range(cv.TRIM_BITS):
        points = cv.stepped([((cycle.code >> bit) & 1) * vdd for cycle in sequence], logic)
        source = f"{points[0][1]:.6g}" if len(points) == 1 else cv.pwl(points)
        lines.append(f"vc{bit} c{bit}s 0 {source}")
        lines.append(f"rc{bit} c{bit}s c{bit} {cv.LOGIC_OHMS}")
    pins = " ".join(f"c{bit}" for bit in range(cv.TRIM_BITS - 1, -1, -1))

    lines += ["", "* each amplifier at its own transition, through 50 ohm per side onto its hold nodes"]
    for a in AMPLIFIERS:
        xs = [cv.amplifier_transition(a) + cycle.offset for cycle in sequence]
        lines.append(f"vinp{a} inps{a} 0 {cv.pwl(cv.stepped([cv.VCM + x / 2 for x in xs], change))}")
        lines.append(f"vinn{a} inns{a} 0 {cv.pwl(cv.stepped([cv.VCM - x / 2 for x in xs], change))}")
        lines.append(f"rinp{a} inps{a} hp{a} {cv.SOURCE_OHMS}")
        lines.append(f"rinn{a} inns{a} hn{a} {cv.SOURCE_OHMS}")
        lines.append(f"cwhp{a} hp{a} 0 30f")
        lines.append(f"cwhn{a} hn{a} 0 30f")
        lines.append(f"xa{a} hp{a} hn{a} t{63 - 2 * a} t{2 * a + 1} cka oa{a} ob{a} {pins} vpwr 0 vtamp")
        lines.append(f"cla{a} oa{a} 0 {LOAD}")
        lines.append(f"clb{a} ob{a} 0 {LOAD}")

    saves = [f"v({side}{a})" for a in AMPLIFIERS for side in ("oa", "ob")]
    lines += ["", ".control", "set wr_singlescale", "set numdgt=12", "save " + " ".join(saves)]
    lines.append(f"tran {cv.PRINT_STEP} {timing.stop():.6g} 0 {cv.MAX_STEP}")
    lines.append("wrdata trim_bank.data " + " ".join(saves))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", timing, saves


def cycle_dt(data, timing, n, a, vdd):
    # time of side b less time of side a at half supply on the squared outputs, in ps
    t, half = data["time"], cv.DT_LEVEL * vdd
    window = (timing.rise(n), timing.fall(n))
    ta = measure.first_crossing(t, data[f"v(oa{a})"], half, "fall", *window)
    tb = measure.first_crossing(t, data[f"v(ob{a})"], half, "fall", *window)
    return (tb - ta) * 1e12


def held(values, hold=HOLD):
    # the last and the first reading of every group of `hold` cycles
    values = list(values)
    if hold < 2 or not values or len(values) % hold:
        raise ValueError(f"{len(values)} readings do not fall in groups of {hold}")
    return values[hold - 1::hold], values[::hold]


def code_steps(dts):
    # ps moved by each code; raising the code slows side a, so a working step is positive
    dts = np.asarray(dts, dtype=float)
    if dts.shape != (calibration.CODE_MAX + 1,) or not np.all(np.isfinite(dts)):
        raise ValueError(f"need {calibration.CODE_MAX + 1} finite readings, one a code: {dts.shape}")
    return dts[:-1] - dts[1:]


def gain_per_lsb(dt_low, dt_high):
    # ps per LSB of input from readings 0.5 LSB below and above the transition
    gain = dt_high - dt_low
    if not np.isfinite(gain) or gain <= 0:
        raise ValueError(f"no positive gain: {dt_low} ps below, {dt_high} ps above")
    return gain


def summary(steps, gain):
    steps = np.asarray(steps, dtype=float)
    mean = steps.mean()
    if mean <= 0:
        raise ValueError(f"mean step is not positive: {mean}")
    return {
        "step_mean_ps": mean,
        "step_max_lsb": steps.max() / gain,
        "step_min_lsb": steps.min() / gain,
        "dnl_max_steps": steps.max() / mean - 1,
        "dnl_min_steps": steps.min() / mean - 1,
        "range_lsb": steps.sum() / gain,
    }


def main():
    env = cv.environment()
    vdd = env["vdd"]
    sequence = cycles()
    text, timing, saves = deck(sequence, vdd, env["header"], env["netlist"])
    data, cpu = foldgroup.run_deck(text, env["dir"], "trim_bank", "trim_bank.data", saves)

    results = {}
    for a in AMPLIFIERS:
        readings = [cycle_dt(data, timing, n, a, vdd) for n in range(WARM_UP, len(sequence))]
        last, first = held(readings)
        dts, (low, high) = last[:-2], last[-2:]
        gain = gain_per_lsb(low, high)
        results[a] = summary(code_steps(dts), gain)
        results[a]["memory_ps"] = max(abs(f - s) for f, s in zip(first[:-2], dts))
        results[a]["gain_ps_per_lsb"] = gain
        for name, value in results[a].items():
            print(f"{name}_a{a} = {value:.4f}")

    print(f"trim_step_max_lsb = {max(r['step_max_lsb'] for r in results.values()):.4f}")
    print(f"trim_step_min_lsb = {min(r['step_min_lsb'] for r in results.values()):.4f}")
    print(f"trim_dnl_max_steps = {max(r['dnl_max_steps'] for r in results.values()):.4f}")
    print(f"trim_dnl_min_steps = {min(r['dnl_min_steps'] for r in results.values()):.4f}")
    print(f"trim_range_min_lsb = {min(r['range_lsb'] for r in results.values()):.4f}")
    print(f"simulated_cycles = {len(sequence)}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
