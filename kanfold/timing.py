import sys

from kanfold import converter as cv, fit, measure
from kanfold.session import Session, Slots

TARGETS = (1, 2, 16, 31, 32, 33, 63)
TOGGLES = (0.5, -0.5, 0.5)
FIT_POINTS = (-6, 0, 6)
FINE_POINTS = (-1, 1)
SAVES = [f"v(fine{i})" for i in range(cv.FINE)] + [f"v(xdut.fa{i})" for i in range(cv.FINE)] + [
    f"v(xdut.fb{i})" for i in range(cv.FINE)] + ["v(clk)"]


def fine_bit(k):
    return (k - 1) % cv.FINE


def cycles():
    plan = [cv.Cycle(x=0.0), cv.Cycle(x=0.0)]
    fits, blocks = {}, {}
    for k in TARGETS:
        fits[k] = len(plan)
        plan += [cv.Cycle(x=cv.transition(k) + side * cv.LSB) for side in FIT_POINTS]
    # each block repeats its first input once, because the input has just jumped from the far
    # end of the range and one track phase does not settle it
    for k in TARGETS:
        sides = FINE_POINTS[:1] + FINE_POINTS + TOGGLES
        plan += [cv.Cycle(x=cv.transition(k) + side * cv.LSB) for side in sides]
        blocks[k] = len(plan) - len(sides) + 1
    plan.append(cv.Cycle(x=plan[-1].x))
    return plan, fits, blocks


def shift_inputs(session, shift):
    # voffp runs from the source to the pin resistor, so the pin sees the source less voffp
    session.command(f"alter voffp dc={-shift / 2:.6g}")
    session.command(f"alter voffn dc={shift / 2:.6g}")


def main():
    env = cv.environment()
    vdd, folder = env["vdd"], env["dir"]
    plan, fits, blocks = cycles()
    text, timing = cv.deck(plan, vdd, env["header"], env["netlist"], "kanfold decision time", offsets=True)
    deck = folder / "timing.sp"
    deck.write_text(text)
    data_path = folder / "timing.data"
    with Slots(1, len(plan)):
        worst, cpu = measure_decisions(deck, folder, data_path, timing, fits, blocks, vdd)
    print(f"decision_ns = {worst:.4f}")
    print(f"converter_cycles = {len(plan)}")
    print(f"converter_cpu_s = {cpu:.1f}")
    return 0


def measure_decisions(deck, folder, data_path, timing, fits, blocks, vdd):
    session = Session(deck, folder / "timing.log")
    session.command("set wr_singlescale")
    session.command("save " + " ".join(SAVES))
    stop = timing.stop()

    first = blocks[TARGETS[0]] - 1
    data = cv.run_until(session, timing.fall(first - 1) - cv.INPUT_LEAD, stop, SAVES, data_path, False)
    shifts = {}
    for k in TARGETS:
        n = fits[k]
        # the untrimmed transition can lie several LSB from T_k, so the points span +-6 LSB
        dts = [cv.arbiter_dt(data, timing, n + j, fine_bit(k), vdd) for j in range(len(FIT_POINTS))]
        x0, slope = fit.zero_fit([cv.transition(k) + side * cv.LSB for side in FIT_POINTS], dts)
        shifts[k] = x0 - cv.transition(k)
        print(f"transition_shift_mv_t{k} = {shifts[k] * 1000:.3f}")

    worst = 0.0
    for index, k in enumerate(TARGETS):
        # refine the zero over +-1 LSB around the first fit, whose three points span 12 LSB
        start = blocks[k]
        shift_inputs(session, shifts[k])
        toggles = start + len(FINE_POINTS)
        data = cv.run_until(session, timing.fall(toggles - 1) - cv.INPUT_LEAD, stop, SAVES, data_path, True)
        dts = [cv.arbiter_dt(data, timing, start + j, fine_bit(k), vdd) for j in range(len(FINE_POINTS))]
        x0, _ = fit.zero_fit([shifts[k] + side * cv.LSB for side in FINE_POINTS], dts)
        shifts[k] = x0
        print(f"transition_mv_t{k} = {shifts[k] * 1000:.3f}")

        shift_inputs(session, shifts[k])
        # run through the next block's settle cycle, which reads the last toggle on its rising edge
        after = timing.fall(blocks[TARGETS[index + 1]] - 1) - cv.INPUT_LEAD if index + 1 < len(TARGETS) else stop
        data = cv.run_until(session, after, stop, SAVES, data_path, True)
        bit = fine_bit(k)
        delays = []
        for j in range(len(TOGGLES)):
            n = toggles + j
            clock = measure.first_crossing(data["time"], data["v(clk)"], vdd / 2, "rise", timing.rise(n) - 0.1e-9)
            level = measure.logic_level(data["time"], data[f"v(fine{bit})"], timing.rise(n), vdd)
            new = measure.logic_level(data["time"], data[f"v(fine{bit})"], timing.rise(n + 1), vdd)
            if new == level:
                if j == 0:
                    continue
                raise RuntimeError(f"T{k}: fine{bit} did not toggle at +-0.5 LSB in cycle {n}")
            edge = "rise" if new else "fall"
            change = measure.first_crossing(data["time"], data[f"v(fine{bit})"], vdd / 2, edge, clock, timing.rise(n + 1))
            delays.append((change - clock) * 1e9)
        if len(delays) < len(TOGGLES) - 1:
            raise RuntimeError(f"T{k}: only {len(delays)} decisions measured")
        print(f"decision_ns_t{k} = {max(delays):.4f}")
        worst = max(worst, max(delays))
    return worst, session.close()


if __name__ == "__main__":
    sys.exit(main())
