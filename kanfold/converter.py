import math
import os
from dataclasses import dataclass
from itertools import accumulate
from pathlib import Path

from kanfold import calibration, measure

ROOT = Path(__file__).resolve().parent.parent
VCM = 1.1
LSB = 0.0125
AMPLIFIERS = 32
TRIM_BITS = 7
FINE = 16
COARSE = 3
EDGE = 50e-12
SOURCE_OHMS = 50
LOGIC_OHMS = 500
PIN_LOAD = 10e-15
LOGIC_DELAY = 0.3e-9
INPUT_LEAD = 0.1e-9
DT_LEVEL = 0.5
MAX_STEP = "15p"
PRINT_STEP = "1n"
FULL_SCALE = 0.4
CODES = 64
SAMPLING_GATE = "xdut.xsampler.phib"
HOLD_SAVES = (
    ["v(xdut.hp)", "v(xdut.hn)", f"v({SAMPLING_GATE})"]
    + [f"v(xdut.oa{a})" for a in range(AMPLIFIERS)]
    + [f"v(xdut.ob{a})" for a in range(AMPLIFIERS)]
)


def transition(k):
    return -0.4 + k * LSB


def code_centre(code):
    return -0.4 + (code + 0.5) * LSB


def amplifier_transition(a):
    return transition(2 * a + 1)


def ideal_code(x):
    return min(CODES - 1, max(0, math.floor((x + FULL_SCALE) / LSB)))


def fine_bit_of(a):
    # amplifier a = 8 s + g drives folded signal g, read by fine bit 2 g; odd segments reach
    # the arbiter with sides a and b exchanged
    segment, group = divmod(a, 8)
    return 2 * group, (-1 if segment % 2 else 1)


@dataclass
class Cycle:
    x: float
    cal: int = 0
    tap: int | None = None
    period: float = 4e-9


@dataclass
class Sine:
    amplitude: float
    frequency: float
    delay: float

    def value(self, t):
        if t <= self.delay:
            return 0.0
        return self.amplitude * math.sin(2 * math.pi * self.frequency * (t - self.delay))

    def slope(self, t):
        if t <= self.delay:
            return 0.0
        omega = 2 * math.pi * self.frequency
        return self.amplitude * omega * math.cos(omega * (t - self.delay))

    def source(self, sign):
        # phase 0, because ngspice holds a SIN source at offset + amplitude * sin(phase) before its delay
        return f"sin(0 {sign * self.amplitude / 2:.9g} {self.frequency:.12g} {self.delay:.12g} 0 0)"


def aligned_sine(amplitude, frequency, phase, at, earliest):
    # The sine starts from zero at the first of its zero crossings from earliest on, with
    # either sign, so that it has the given phase at time at.
    turns = phase / (2 * math.pi)
    half = math.floor(2 * frequency * (at - earliest) - 2 * turns)
    delay = at - (turns + half / 2) / frequency
    return Sine(amplitude if half % 2 == 0 else -amplitude, frequency, delay)


class Timing:
    def __init__(self, cycles, start=1e-9):
        self.periods = [cycle.period for cycle in cycles]
        self.starts = [start + offset for offset in accumulate([0.0] + self.periods[:-1])]

    def rise(self, n):
        return self.starts[n] + self.periods[n] / 2

    def fall(self, n):
        return self.starts[n] + self.periods[n]

    def stop(self):
        return self.fall(len(self.periods) - 1) + self.periods[-1] / 2


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RuntimeError(f"not started by signoff: {', '.join(missing)} unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "corner": os.environ["SIGNOFF_CORNER"],
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


def stepped(values, times):
    points = [(0.0, values[0])]
    level = values[0]
    for t, value in zip(times[1:], values[1:]):
        if value != level:
            points.append((t, level))
            points.append((t + EDGE, value))
            level = value
    return points


def clock(timing, vdd):
    points = [(0.0, 0.0)]
    for n in range(len(timing.periods)):
        for t, low, high in ((timing.rise(n), 0.0, vdd), (timing.fall(n), vdd, 0.0)):
            points.append((t - EDGE / 2, low))
            points.append((t + EDGE / 2, high))
    return points


def trim_pin(a, bit):
    return f"trim{TRIM_BITS * a + bit}"


def deck(cycles, vdd, header, netlist, title, offsets=False, sine=None):
    timing = Timing(cycles)
    n = len(cycles)
    # The input steps just before the track phase and the calibration pins just after it starts,
    # so that neither disturbs the taps or the pins while the amplifiers decide.
    change = [0.0] + [timing.fall(i - 1) - INPUT_LEAD for i in range(1, n)]
    logic = [0.0] + [timing.fall(i - 1) + LOGIC_DELAY for i in range(1, n)]
    lines = [title, f".include {header}", f".include {netlist}", ".options klu bypass=1"]
    for block in ("vtamp_array", "kanfold"):
        lines.append(f".include {ROOT / 'circuits' / (block + '.spice')}")

    lines.append("")
    lines.append("* supply and references")
    lines.append("* ngspice turns a node named vdd on a long instance line into {vdd}, so the supply net is vpwr")
    lines.append(f"vdd vpwr 0 {vdd}")
    lines.append(f"vrefp vrefp 0 {VCM + 0.2}")
    lines.append(f"vrefn vrefn 0 {VCM - 0.2}")

    lines.append("")
    lines.append("* clock through 50 ohm: low tracks, high evaluates")
    lines.append(f"vclk clks 0 {pwl(clock(timing, vdd))}")
    lines.append(f"rclk clks clk {SOURCE_OHMS}")

    lines.append("")
    lines.append("* input through 50 ohm per side")
    xs = [cycle.x for cycle in cycles]
    lines.append(f"vinp inps 0 {pwl(stepped([VCM + x / 2 for x in xs], change))}")
    lines.append(f"vinn inns 0 {pwl(stepped([VCM - x / 2 for x in xs], change))}")
    plus, minus = "inps", "inns"
    if sine:
        lines.append("* sine in series, exactly zero before its delay")
        lines.append(f"vsinep sinep {plus} {sine.source(1)}")
        lines.append(f"vsinen sinen {minus} {sine.source(-1)}")
        plus, minus = "sinep", "sinen"
    if offsets:
        lines.append("* offsets in series, altered between blocks")
        lines.append(f"voffp {plus} inpo dc 0")
        lines.append(f"voffn {minus} inno dc 0")
        plus, minus = "inpo", "inno"
    lines.append(f"rinp {plus} vinp {SOURCE_OHMS}")
    lines.append(f"rinn {minus} vinn {SOURCE_OHMS}")

    lines.append("")
    lines.append("* calibration pins, driven like logic outputs")
    digital = {"cal": stepped([cycle.cal * vdd for cycle in cycles], logic)}
    for a in range(AMPLIFIERS):
        digital[f"tap_sel{a}"] = stepped([vdd if cycle.tap == a else 0.0 for cycle in cycles], logic)
    for name, points in digital.items():
        source = f"{points[0][1]:.6g}" if len(points) == 1 else pwl(points)
        lines.append(f"v{name} {name}s 0 {source}")
        lines.append(f"r{name} {name}s {name} {LOGIC_OHMS}")
    lines.append("* trim codes, altered between passes")
    for a in range(AMPLIFIERS):
        for bit, value in enumerate(calibration.trim_bits(calibration.MIDDLE)):
            pin = trim_pin(a, bit)
            lines.append(f"v{pin} {pin}s 0 dc {value * vdd:.6g}")
            lines.append(f"r{pin} {pin}s {pin} {LOGIC_OHMS}")

    lines.append("")
    lines.append("* converter and the back end's pin loads")
    sel = " ".join(f"tap_sel{a}" for a in range(AMPLIFIERS))
    trim = " ".join(trim_pin(a, bit) for a in range(AMPLIFIERS) for bit in range(TRIM_BITS))
    fine = " ".join(f"fine{i}" for i in range(FINE))
    lines.append(f"xdut vinp vinn vrefp vrefn clk cal {sel} {trim} {fine} coarse0 coarse1 coarse2 vpwr 0 kanfold")
    for pin in [f"fine{i}" for i in range(FINE)] + [f"coarse{j}" for j in range(COARSE)]:
        lines.append(f"c{pin} {pin} 0 {PIN_LOAD:.3g}")
    lines.append(".end")
    return "\n".join(lines) + "\n", timing


def set_trims(session, codes, vdd, previous=None):
    # codes maps amplifier to its offset-binary code; only changed pins are altered
    changed = 0
    for a, code in codes.items():
        bits = calibration.trim_bits(code)
        old = None
        if previous and a in previous:
            old = calibration.trim_bits(previous[a])
        for bit, value in enumerate(bits):
            if old is None or old[bit] != value:
                session.command(f"alter v{trim_pin(a, bit)} dc={value * vdd:.6g}")
                changed += 1
    return changed


def run_until(session, t, stop, saves, data_path, started, keep=()):
    # Delete all removes the save list too, and a transient started without one keeps every node.
    # Nodes in keep are saved but not written. ngspice takes its save list when the transient
    # starts and ignores one given before a resume, so keep must hold from the first call.
    session.command("delete all")
    session.command("save " + " ".join(list(saves) + list(keep)))
    if t < stop:
        session.command(f"stop when time > {t:.6g}")
    if started:
        session.command("resume")
    else:
        # The print step sizes ngspice's first allocation of every vector, so it stays coarse and the
        # ceiling is given on its own: 15 ps there took 4.1 GB a session against 2.6 GB.
        session.command(f"tran {PRINT_STEP} {stop:.6g} 0 {MAX_STEP}")
    return dump(session, saves, data_path)


def dump(session, saves, data_path):
    # a file left by an earlier stop must never be read as this one's
    Path(data_path).unlink(missing_ok=True)
    session.command(f"wrdata {data_path} " + " ".join(saves))
    return measure.read_wrdata(data_path, saves, single_scale=True)


def held_bits(data, timing, n, vdd):
    at = timing.rise(n + 1)
    fine = [measure.logic_level(data["time"], data[f"v(fine{i})"], at, vdd) for i in range(FINE)]
    coarse = [measure.logic_level(data["time"], data[f"v(coarse{j})"], at, vdd) for j in range(COARSE)]
    return fine, coarse


def arbiter_dt(data, timing, n, bit, vdd):
    # time of fb less time of fa at half supply, in ps: positive when side a wins
    t, half = data["time"], DT_LEVEL * vdd
    window = (timing.rise(n), timing.fall(n))
    ta = measure.first_crossing(t, data[f"v(xdut.fa{bit})"], half, "rise", *window)
    tb = measure.first_crossing(t, data[f"v(xdut.fb{bit})"], half, "rise", *window)
    return (tb - ta) * 1e12


def sampling_edge(data, timing, n, vdd):
    # the sampling switches' n gate falling through half supply, near the rising clock edge
    after = timing.rise(n) - timing.periods[n] / 4
    return measure.first_crossing(data["time"], data[f"v({SAMPLING_GATE})"], DT_LEVEL * vdd, "fall",
                                  after, timing.fall(n))


def decision_instant(data, timing, n, a, after, vdd):
    # the first of amplifier a's two squared edges through half supply
    times = []
    for side in ("oa", "ob"):
        found = measure.crossings(data["time"], data[f"v(xdut.{side}{a})"], DT_LEVEL * vdd, "fall")
        found = found[(found >= after) & (found <= timing.fall(n))]
        times += list(found[:1])
    if not times:
        raise ValueError(f"amplifier {a} has no falling edge between {after:.6g} and {timing.fall(n):.6g} s")
    return float(min(times))


def nearest_amplifier(x):
    return min(range(AMPLIFIERS), key=lambda a: abs(x - amplifier_transition(a)))
