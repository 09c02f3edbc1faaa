import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from kanfold import converter as cv, measure, table

SEGMENTS = 4
MID_CODE = 64
TIE_CODES = (48, 80)
TIE_REPEAT = 2
CLEARANCE_LSB = 4.0
WARM_UP = 2
LOAD = "3f"
FAILURES = ("error", "timestep too small", "singular matrix", "no convergence", "aborted")


class SimulationError(RuntimeError):
    pass


@dataclass
class Cycle:
    x: float
    codes: tuple = (MID_CODE,) * SEGMENTS
    period: float = 4e-9


def amplifiers(group):
    if not 0 <= group < 8:
        raise ValueError(f"group must be 0 to 7: {group}")
    return [group + 8 * segment for segment in range(SEGMENTS)]


def polarity(segment):
    return -1 if segment % 2 else 1


def trim_bits(code):
    if not 0 <= code <= 127:
        raise ValueError(f"trim code out of range: {code}")
    return [(code >> bit) & 1 for bit in range(cv.TRIM_BITS - 1, -1, -1)]


def references_and_clock(timing, vdd):
    lines = ["", "* supply and references"]
    lines.append(f"vdd vpwr 0 {vdd}")
    lines.append(f"vrefp vrefp 0 {cv.VCM + 0.2}")
    lines.append(f"vrefn vrefn 0 {cv.VCM - 0.2}")
    taps = " ".join(f"t{k}" for k in range(1, 64, 2))
    lines.append(f"xladder vrefp vrefn {taps} 0 ladder")

    lines += ["", "* clock through 50 ohm and a two-stage driver like the array's last branch"]
    lines.append(f"vclk clks 0 {cv.pwl(cv.clock(timing, vdd))}")
    lines.append(f"rclk clks clk {cv.SOURCE_OHMS}")
    lines.append("xck1p ck1 clk vpwr vpwr sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    lines.append("xck1n ck1 clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
    lines.append("xck2p cka ck1 vpwr vpwr sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58")
    lines.append("xck2n cka ck1 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58")
    return lines


def deck(group, cycles, vdd, header, netlist, title, max_step):
    timing = cv.Timing(cycles)
    n = len(cycles)
    change = [0.0] + [timing.fall(i - 1) - cv.INPUT_LEAD for i in range(1, n)]
    logic = [0.0] + [timing.fall(i - 1) + cv.LOGIC_DELAY for i in range(1, n)]
    lines = [title, f".include {header}", f".include {netlist}", ".options klu bypass=1"]

    lines += references_and_clock(timing, vdd)

    lines += ["", "* input through 50 ohm per side, straight onto the hold nodes"]
    xs = [cycle.x for cycle in cycles]
    lines.append(f"vinp inps 0 {cv.pwl(cv.stepped([cv.VCM + x / 2 for x in xs], change))}")
    lines.append(f"vinn inns 0 {cv.pwl(cv.stepped([cv.VCM - x / 2 for x in xs], change))}")
    lines.append(f"rinp inps hp {cv.SOURCE_OHMS}")
    lines.append(f"rinn inns hn {cv.SOURCE_OHMS}")

    lines += ["", "* trim codes, driven like logic outputs"]
    for segment in range(SEGMENTS):
        series = [trim_bits(cycle.codes[segment]) for cycle in cycles]
        for bit in range(cv.TRIM_BITS):
            points = cv.stepped([levels[bit] * vdd for levels in series], logic)
            source = f"{points[0][1]:.6g}" if len(points) == 1 else cv.pwl(points)
            name = f"c{segment}_{bit}"
            lines.append(f"v{name} {name}s 0 {source}")
            lines.append(f"r{name} {name}s {name} {cv.LOGIC_OHMS}")

    lines += ["", "* the group's amplifiers"]
    for segment, a in enumerate(amplifiers(group)):
        pins = " ".join(f"c{segment}_{bit}" for bit in range(cv.TRIM_BITS))
        lines.append(f"xa{a} hp hn t{63 - 2 * a} t{2 * a + 1} cka oa{segment} ob{segment} {pins} vpwr 0 vtamp")
    lines.append("cwhp hp 0 30f")
    lines.append("cwhn hn 0 30f")
    if group == 7:
        lines.append("* coarse buffers, and the dummy on the fourth amplifier")
        for segment in range(SEGMENTS):
            for side in ("a", "b"):
                node = f"o{side}{segment}"
                lines.append(f"xc{side}{segment}p c{node} {node} vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
                lines.append(f"xc{side}{segment}n c{node} {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58")
                lines.append(f"cc{node} c{node} 0 {LOAD}")

    lines += ["", "* folding gates, the direct fine pair and its arbiter"]
    pins = " ".join(f"oa{segment} ob{segment}" for segment in range(SEGMENTS))
    lines.append(f"xg {pins} fan fbn vpwr 0 fold_gates")
    lines.append("xi fan fan fbn fbn fa fb vpwr 0 interp")
    lines.append("xarb fa fb clk q vpwr 0 arbiter")
    lines.append(f"cq q 0 {cv.PIN_LOAD:.3g}")
    lines.append("* halves of the two neighbouring interpolators")
    for node in ("fan", "fbn"):
        for index in (1, 2):
            out = f"{node}_load{index}"
            lines.append(f"x{out}p {out} {node} vpwr vpwr sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58")
            lines.append(f"x{out}n {out} {node} 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58")
            lines.append(f"c{out} {out} 0 {LOAD}")

    lines += ["", ".control", "set wr_singlescale", "save " + " ".join(SAVES)]
    lines.append(f"tran {cv.PRINT_STEP} {timing.stop():.6g} 0 {max_step}")
    lines.append("wrdata fold_group.data " + " ".join(SAVES))
    lines.append("quit")
    lines.append(".endc")
    lines.append(".end")
    return "\n".join(lines) + "\n", timing


SAVES = ("v(fa)", "v(fb)", "v(q)", "v(clk)", "i(vdd)")


def run(text, folder, name):
    return run_deck(text, folder, name, "fold_group.data", SAVES)


def run_deck(text, folder, name, data_name, saves):
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    data_path = folder / data_name
    deck_path.write_text(text)
    data_path.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log_path.write_text(done.stdout + done.stderr)
    check_log(done.stdout + done.stderr, done.returncode, log_path)
    data = measure.read_wrdata(data_path, saves, single_scale=True)
    data_path.rename(folder / f"{name}.data")
    return data, cpu


def check_log(text, code, where):
    if code != 0:
        raise SimulationError(f"ngspice exited with {code} (see {where})")
    for line in text.splitlines():
        lowered = line.strip().lower()
        if lowered.startswith("warning: vector") or lowered.startswith("note:"):
            continue
        if any(lowered.startswith(word) or f" {word}" in lowered for word in FAILURES):
            raise SimulationError(f"ngspice: '{line.strip()}' (see {where})")


def cycle_dt(data, timing, n, vdd):
    # time of fb less time of fa at half supply, in ps: positive when side a wins
    t, half = data["time"], cv.DT_LEVEL * vdd
    window = (timing.rise(n), timing.fall(n))
    ta = measure.first_crossing(t, data["v(fa)"], half, "rise", *window)
    tb = measure.first_crossing(t, data["v(fb)"], half, "rise", *window)
    return (tb - ta) * 1e12


def transitions_of(bit):
    return [16 * segment + bit + 1 for segment in range(SEGMENTS)]


def fold_margin(xs, expected, dts, bit, clearance=CLEARANCE_LSB):
    # smallest difference at a fine arbiter in the direction that the fixed table expects, over
    # inputs at least `clearance` LSB from every transition of that arbiter; a wrong one is negative
    if not len(xs) == len(expected) == len(dts):
        raise ValueError(f"lengths differ: {len(xs)} inputs, {len(expected)} codes, {len(dts)} differences")
    least = None
    for x, code, dt in zip(xs, expected, dts):
        distance = min(abs(x - cv.transition(k)) for k in transitions_of(bit)) / cv.LSB
        if distance < clearance:
            continue
        value = (1 if table.encode(code)[0][bit] else -1) * dt
        least = value if least is None else min(least, value)
    if least is None:
        raise ValueError(f"no input lies {clearance} LSB from the transitions of bit {bit}")
    return least


def own_step(dt_low, dt_high, code_low, code_high, segment):
    # ps per code at the amplifier's own outputs sense: raising the code slows side a
    if code_high <= code_low:
        raise ValueError(f"codes must rise: {code_low}, {code_high}")
    return polarity(segment) * (dt_low - dt_high) / (code_high - code_low)


def tie_cycles(group):
    # each tie code is held for two cycles and read on the second, because a floating bottom plate
    # of the trim bank carries the last code's charge through the first evaluation after a change
    cycles = []
    for segment, a in enumerate(amplifiers(group)):
        for code in TIE_CODES:
            codes = [MID_CODE] * SEGMENTS
            codes[segment] = code
            cycles += [Cycle(x=cv.amplifier_transition(a), codes=tuple(codes))] * TIE_REPEAT
    return cycles


def steps_from(data, timing, start, group, vdd):
    steps = {}
    for segment, a in enumerate(amplifiers(group)):
        n = start + (segment * len(TIE_CODES) + 1) * TIE_REPEAT - 1
        low = cycle_dt(data, timing, n, vdd)
        high = cycle_dt(data, timing, n + TIE_REPEAT, vdd)
        steps[a] = own_step(low, high, TIE_CODES[0], TIE_CODES[1], segment)
    return steps


def group_steps(env, group, max_step=None):
    cycles = [Cycle(x=0.0)] * WARM_UP + tie_cycles(group)
    cycles.append(Cycle(x=cycles[-1].x, codes=cycles[-1].codes))
    text, timing = deck(group, cycles, env["vdd"], env["header"], env["netlist"],
                        f"kanfold fold group {group}, own steps", max_step or cv.MAX_STEP)
    data, cpu = run(text, env["dir"], f"steps_group{group}")
    return steps_from(data, timing, WARM_UP, group, env["vdd"]), cpu, len(cycles)


def main():
    env = cv.environment()
    vdd, group = env["vdd"], 0
    codes = list(range(64))
    sweep = [Cycle(x=cv.code_centre(code)) for code in codes]
    cycles = [Cycle(x=sweep[0].x)] * WARM_UP + sweep + tie_cycles(group)
    ties = WARM_UP + len(sweep)
    offsets = [Cycle(x=cv.amplifier_transition(a)) for a in amplifiers(group)]
    cycles += offsets
    cycles.append(Cycle(x=cycles[-1].x))
    text, timing = deck(group, cycles, vdd, env["header"], env["netlist"], f"kanfold fold group {group}", cv.MAX_STEP)
    data, cpu = run(text, env["dir"], f"fold_group{group}")

    bit = 2 * group
    dts = [cycle_dt(data, timing, WARM_UP + index, vdd) for index in range(len(codes))]
    xs = [cv.code_centre(code) for code in codes]
    print(f"fold_margin_ps = {fold_margin(xs, codes, dts, bit):.3f}")
    steps = steps_from(data, timing, ties, group, vdd)
    for segment, a in enumerate(amplifiers(group)):
        dt = polarity(segment) * cycle_dt(data, timing, ties + len(TIE_CODES) * TIE_REPEAT * SEGMENTS + segment, vdd)
        print(f"step_ps_a{a} = {steps[a]:.4f}")
        print(f"untrimmed_dt_ps_a{a} = {dt:.3f}")
    print(f"step_min_ps = {min(steps.values()):.4f}")
    print(f"simulated_cycles = {len(cycles)}")
    print(f"cpu_s = {cpu:.1f}")
    with open(Path(env["dir"]) / "fold_group_sweep.txt", "w") as file:
        file.write("code dt_ps\n")
        for code, dt in zip(codes, dts):
            file.write(f"{code} {dt:+.3f}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
