"""Power of the calibration logic as it stays after done, on the kit's cells.

The logic is synthesised with Yosys onto sky130_fd_sc_hd (typical Liberty). After done nothing in it
changes, so its power is what its clock path and registers draw while the clock runs, and the leakage
of the rest. The deck holds every cell on the clock path (the clock gates and any buffer or inverter
behind clk) as in the netlist, and one register of each kind on each clock net, on the kit's
transistor netlists at the bench's corner, with its data pin tied to the value it holds. That
register has a supply source of its own, and where its clock net is the clk pin, a clock source of
its own as well; the energy of both counts once for every register it stands for. Where its clock
net is driven by a cell, the clock pins of the registers it stands for hang on that net as the
Liberty's pin capacitance, so that the driver sees its load. The gates' enables stand high for the
first cycles, so that every register loads its value as in the search, and low after them, as after
done: the logic bench checks that the synthesisable logic's gates close after done (edges_after_done),
and this deck checks that the gates' outputs then stay low. The power is averaged over whole clock periods after that, with every register holding 0 and
again holding 1; the larger of the two is taken. The other cells are combinational, with constant
inputs after done: their leakage is the Liberty's cell_leakage_power.
"""

import json
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from kanfold import foldgroup, measure

ROOT = Path(__file__).resolve().parents[1]
RTL = ("rtl/clock_gate.sv", "rtl/calibration.sv")
TOP = "calibration"
CLOCK_PORT = "clk"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
LIBERTY = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
CELL_SPICE = KIT / "spice" / "sky130_fd_sc_hd.spice"
PREFIX = "sky130_fd_sc_hd__"

PERIOD = 4e-9
FIRST_RISE = 1e-9
EDGE = 50e-12
SOURCE_OHMS = 50
LOAD_CYCLES = 2
SETTLE_CYCLES = 1
MEASURE_CYCLES = 8
MAX_STEP = "20p"

POWER_PINS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "0", "VNB": "0"}
CLOCK_PINS = ("CLK", "CLK_N")
INACTIVE_HIGH = ("RESET_B", "SET_B")
OUTPUTS = ("Q", "Q_N")


class LogicPowerError(RuntimeError):
    pass


@dataclass
class ClockPath:
    """The cells of a synthesised netlist that the deck simulates, with their nets named."""
    gates: list = field(default_factory=list)
    drivers: list = field(default_factory=list)
    registers: list = field(default_factory=list)
    others: dict = field(default_factory=dict)


def synthesise(folder, sources=RTL, liberty=LIBERTY):
    """Yosys onto the kit's cells; returns the path of the JSON netlist."""
    if shutil.which("yosys") is None:
        raise LogicPowerError("yosys not found on PATH")
    if not Path(liberty).is_file():
        raise LogicPowerError(f"missing Liberty: {liberty}")
    paths = [ROOT / source for source in sources]
    for path in paths:
        if not path.is_file():
            raise LogicPowerError(f"missing source: {path}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{TOP}.json"
    netlist.unlink(missing_ok=True)
    script = folder / "synthesis.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {liberty}",
        "read_verilog -sv -DKANFOLD_CELLS " + " ".join(str(path) for path in paths),
        f"synth -top {TOP} -flatten",
        f"dfflibmap -liberty {liberty}",
        f"abc -liberty {liberty}",
        # flattening leaves a record of each former instance's scope, which is no cell
        "delete t:$scopeinfo",
        "opt_clean",
        f"stat -liberty {liberty}",
        f"write_json {netlist.name}",
    ]) + "\n")
    done = subprocess.run(["yosys", "-q", "-l", "yosys.log", "-s", script.name], cwd=folder,
                          capture_output=True, text=True, env={**os.environ, "TMPDIR": "/tmp"})
    if done.returncode != 0 or not netlist.is_file():
        raise LogicPowerError(f"yosys failed (exit {done.returncode}), see {folder / 'yosys.log'}:\n{done.stderr}")
    return netlist


def bit_name(bit, clock_bit):
    if bit == "0":
        return "0"
    if bit == "1":
        return "vpwr"
    if not isinstance(bit, int):
        raise LogicPowerError(f"unsupported net bit: {bit!r}")
    return "clk" if bit == clock_bit else f"n{bit}"


def one_bit(cell_name, pin, bits):
    if len(bits) != 1:
        raise LogicPowerError(f"{cell_name}: pin {pin} has {len(bits)} bits")
    return bits[0]


def clock_path(netlist_json, top=TOP):
    """Splits the netlist's cells into clock gates, clock drivers, registers and the rest (counted by
    type). A register is a cell with a data pin D and a clock pin; a clock gate has CLK, GATE and
    GCLK; a clock driver is any other cell with an input on the clock path, and must have one input."""
    try:
        module = netlist_json["modules"][top]
        ports = module["ports"]
        cells = module["cells"]
    except (KeyError, TypeError):
        raise LogicPowerError(f"no module {top} with ports and cells in the netlist") from None
    if CLOCK_PORT not in ports:
        raise LogicPowerError(f"module {top} has no port {CLOCK_PORT}")
    clock_bit = one_bit(top, CLOCK_PORT, ports[CLOCK_PORT]["bits"])

    kinds = {}
    for name, cell in cells.items():
        kind = cell.get("type", "")
        pins = cell.get("connections", {})
        directions = cell.get("port_directions")
        if not kind.startswith(PREFIX) or directions is None or set(directions) != set(pins):
            raise LogicPowerError(f"{name}: {kind!r} is not a kit cell with known pin directions")
        if {"CLK", "GATE", "GCLK"} <= set(pins):
            kinds[name] = "gate"
        elif "D" in pins and any(pin in pins for pin in CLOCK_PINS):
            kinds[name] = "register"
        else:
            kinds[name] = "logic"

    # the clock path grows from clk through gates and drivers until it stops growing
    clock_bits = {clock_bit}
    drivers = set()
    growing = True
    while growing:
        growing = False
        for name, cell in cells.items():
            pins, directions = cell["connections"], cell["port_directions"]
            inputs = [pin for pin in pins if directions[pin] == "input"]
            on_path = [pin for pin in inputs if one_bit(name, pin, pins[pin]) in clock_bits]
            if not on_path or kinds[name] == "register":
                continue
            if kinds[name] == "gate":
                if on_path != ["CLK"]:
                    raise LogicPowerError(f"{name}: clock on {on_path}, expected on CLK alone")
                outputs = ["GCLK"]
            else:
                if len(inputs) != 1:
                    raise LogicPowerError(f"{name}: {cell['type']} has the clock and other inputs {inputs}")
                drivers.add(name)
                outputs = [pin for pin in pins if directions[pin] == "output"]
            for pin in outputs:
                bit = one_bit(name, pin, pins[pin])
                if bit not in clock_bits:
                    clock_bits.add(bit)
                    growing = True

    path = ClockPath()
    for name in sorted(cells):
        cell = cells[name]
        kind = cell["type"][len(PREFIX):]
        pins = cell["connections"]
        if kinds[name] == "gate":
            path.gates.append((name, kind, {pin: bit_name(one_bit(name, pin, bits), clock_bit) if pin != "GATE" else "enable"
                                            for pin, bits in pins.items()}))
        elif kinds[name] == "register":
            nets = {}
            for pin, bits in pins.items():
                bit = one_bit(name, pin, bits)
                if pin in CLOCK_PINS:
                    if bit not in clock_bits:
                        raise LogicPowerError(f"{name}: clock pin {pin} is not on the clock path")
                    nets[pin] = bit_name(bit, clock_bit)
                elif pin == "D":
                    nets[pin] = "hold"
                elif pin in INACTIVE_HIGH:
                    nets[pin] = "vpwr"
                elif pin in OUTPUTS:
                    nets[pin] = f"{pin.lower()}_{len(path.registers)}"
                else:
                    raise LogicPowerError(f"{name}: {cell['type']} has a pin {pin} that the deck cannot tie")
            path.registers.append((name, kind, nets))
        elif name in drivers:
            path.drivers.append((name, kind, {pin: bit_name(one_bit(name, pin, bits), clock_bit)
                                              for pin, bits in pins.items()}))
        else:
            path.others[cell["type"]] = path.others.get(cell["type"], 0) + 1
    if not path.registers:
        raise LogicPowerError("no registers in the netlist")
    return path


def subcircuit_pins(text, names):
    """Pin order of each named subcircuit in the kit's SPICE library."""
    wanted = set(names)
    order = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] in wanted:
            pins = fields[2:]
            following = index + 1
            while following < len(lines) and lines[following].startswith("+"):
                pins += lines[following][1:].split()
                following += 1
            order[fields[1]] = pins
    missing = sorted(wanted - set(order))
    if missing:
        raise LogicPowerError(f"no subcircuit in the kit's SPICE library for {', '.join(missing)}")
    return order


def cell_leakage_nw(liberty_text, counts):
    """Sum of cell_leakage_power over the counted cells, in nW (the Liberty's unit must be 1nW)."""
    unit = re.search(r'leakage_power_unit\s*:\s*"([^"]+)"', liberty_text)
    if not unit or unit.group(1) != "1nW":
        raise LogicPowerError(f"Liberty leakage unit {unit.group(1) if unit else 'missing'}, expected 1nW")
    leakage = {}
    current = None
    for line in liberty_text.splitlines():
        cell = re.match(r'\s*cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', line)
        if cell:
            current = cell.group(1)
            continue
        value = re.match(r"\s*cell_leakage_power\s*:\s*([^;]*);", line)
        if value and current is not None:
            leakage[current] = value.group(1)
    total = 0.0
    for kind, count in counts.items():
        if kind not in leakage:
            raise LogicPowerError(f"no cell_leakage_power for {kind} in the Liberty")
        try:
            total += float(leakage[kind]) * count
        except ValueError:
            raise LogicPowerError(f"{kind}: cell_leakage_power is not a number: {leakage[kind]!r}") from None
    return total


def clock_pin_capacitance_ff(liberty_text, kind, pin):
    """Capacitance of one pin of one cell in the Liberty, in fF (the Liberty's unit must be 1 pF)."""
    unit = re.search(r'capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?([A-Za-z]+)"?\s*\)', liberty_text)
    if not unit or float(unit.group(1)) != 1.0 or unit.group(2).lower() != "pf":
        raise LogicPowerError(f"Liberty capacitance unit {unit.group(0) if unit else 'missing'}, expected 1 pF")
    depth, cell_depth, pin_depth = 0, None, None
    for line in liberty_text.splitlines():
        stripped = line.strip()
        if cell_depth is None:
            match = re.match(r'cell\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', stripped)
            if match and match.group(1) == kind:
                cell_depth = depth
        elif pin_depth is None:
            match = re.match(r'pin\s*\(\s*"?([A-Za-z0-9_]+)"?\s*\)', stripped)
            if match and match.group(1) == pin and depth == cell_depth + 1:
                pin_depth = depth
        else:
            match = re.match(r"capacitance\s*:\s*([^;]*);", stripped)
            if match and depth == pin_depth + 1:
                try:
                    return 1000.0 * float(match.group(1))
                except ValueError:
                    raise LogicPowerError(f"{kind} pin {pin}: capacitance is not a number: {match.group(1)!r}") from None
        depth += line.count("{") - line.count("}")
        if cell_depth is not None and depth <= cell_depth and "}" in line:
            break
        if pin_depth is not None and depth <= pin_depth and "}" in line:
            break
    raise LogicPowerError(f"no capacitance for pin {pin} of {kind} in the Liberty")


@dataclass
class Group:
    """Registers of one kind on one clock net, simulated as one that stands for all of them."""
    kind: str
    clock_pin: str
    clock_net: str
    nets: dict
    count: int


def groups(path):
    found = {}
    for name, kind, nets in path.registers:
        clock_pin = next(pin for pin in CLOCK_PINS if pin in nets)
        key = (kind, clock_pin, nets[clock_pin])
        if key in found:
            found[key].count += 1
        else:
            found[key] = Group(kind, clock_pin, nets[clock_pin], dict(nets), 1)
    return [found[key] for key in sorted(found)]


def instance(name, kind, nets, order, supply="vpwr"):
    pins = order[PREFIX + kind]
    connected = []
    for pin in pins:
        if pin in POWER_PINS:
            connected.append(supply if POWER_PINS[pin] == "vpwr" else POWER_PINS[pin])
        elif pin in nets:
            connected.append(nets[pin])
        else:
            raise LogicPowerError(f"{name}: the netlist leaves pin {pin} of {kind} open")
    extra = set(nets) - set(pins)
    if extra:
        raise LogicPowerError(f"{name}: pins {sorted(extra)} are not on {kind}")
    label = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return f"x{label} {' '.join(connected)} {PREFIX}{kind}"


def window():
    start = FIRST_RISE + (LOAD_CYCLES + SETTLE_CYCLES) * PERIOD
    return start, start + MEASURE_CYCLES * PERIOD


def clock_source(name, node, vdd, ohms=SOURCE_OHMS):
    high = PERIOD / 2 - EDGE
    return [f"v{name} {node}s 0 pulse(0 {vdd} {FIRST_RISE - EDGE / 2:.6g} {EDGE:.6g} {EDGE:.6g} {high:.6g} {PERIOD:.6g})",
            f"r{name} {node}s {node} {ohms:.6g}"]


def clock_pins(path):
    """Cell pins on the clk net itself."""
    pins = sum(1 for _, _, nets in path.gates + path.drivers for net in nets.values() if net == "clk")
    return pins + sum(1 for _, _, nets in path.registers if any(nets.get(pin) == "clk" for pin in CLOCK_PINS))


def saves(path, register_groups):
    names = ["v(vpwr)", "i(vdd)", "v(clks)", "i(vclk)"]
    for index, group in enumerate(register_groups):
        names.append(f"i(vdd_r{index})")
        if group.clock_net == "clk":
            names += [f"v(clk_r{index}s)", f"i(vclk_r{index})"]
    return names + [f"v({net})" for net in gated_nets(path)]


def gated_nets(path):
    return sorted({nets["GCLK"] for _, _, nets in path.gates})


def check_gates_closed(data, path, vdd):
    """After done the gates' outputs must not move: a crossing of half the supply in the window is an error."""
    start, stop = window()
    inside = (data["time"] >= start) & (data["time"] <= stop)
    for net in gated_nets(path):
        edges = measure.crossings(data["time"][inside], data[f"v({net})"][inside], vdd / 2, "rise")
        if len(edges):
            raise LogicPowerError(f"gated clock {net} rises {len(edges)} times after the enables fell")


def deck(path, register_groups, order, pin_ff, vdd, hold, header, cell_spice=CELL_SPICE):
    # the enables fall in the low phase of the last load cycle: the rising-edge gate then stops
    # at the next rising edge, the falling-edge gate after one more falling edge, as after done
    close = FIRST_RISE + (LOAD_CYCLES - 1) * PERIOD + 0.75 * PERIOD
    lines = [
        "* calibration logic after done: clock path and one register of each kind on each clock net, on"
        " the kit's cells (generated by kanfold.logic_power from the synthesised netlist)",
        f".include {header}",
        f".include {cell_spice}",
        ".options klu",
        f"vdd vpwr 0 {vdd}",
        "* clock through 50 ohm, as at the converter's clk pin",
        *clock_source("clk", "clk", vdd),
        f"vhold hold 0 {hold * vdd:.6g}",
        f"venable enable 0 pwl(0 {vdd} {close:.6g} {vdd} {close + EDGE:.6g} 0)",
        "* clock path as in the netlist",
    ]
    lines += [instance(name, kind, nets, order) for name, kind, nets in path.gates + path.drivers]
    for index, group in enumerate(register_groups):
        nets = dict(group.nets)
        lines.append(f"* {group.count} x {group.kind} on {group.clock_net}")
        lines.append(f"vdd_r{index} vpwr_r{index} 0 {vdd}")
        if group.clock_net == "clk":
            # its own source, whose resistance is the clock source's times the pins on clk, so that
            # its edges are as slow as on the shared net
            nets[group.clock_pin] = f"clk_r{index}"
            lines += clock_source(f"clk_r{index}", f"clk_r{index}", vdd, SOURCE_OHMS * clock_pins(path))
        elif group.count > 1:
            load = (group.count - 1) * pin_ff[(group.kind, group.clock_pin)]
            lines.append(f"cload_r{index} {group.clock_net} 0 {load:.6g}f")
        lines.append(instance(f"r{index}", group.kind, nets, order, supply=f"vpwr_r{index}"))
    start, stop = window()
    lines += [
        ".control",
        "set wr_singlescale",
        f"tran 5p {stop + PERIOD / 4:.6g} 0 {MAX_STEP}",
        f"wrdata logic_power.data {' '.join(saves(path, register_groups))}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def power_uw(data, register_groups):
    start, stop = window()

    def average(voltage, current):
        return 1000.0 * measure.average_power_mw(data["time"], data[voltage], data[current], start, stop)

    total = average("v(vpwr)", "i(vdd)") + average("v(clks)", "i(vclk)")
    for index, group in enumerate(register_groups):
        own = average("v(vpwr)", f"i(vdd_r{index})")
        if group.clock_net == "clk":
            own += average(f"v(clk_r{index}s)", f"i(vclk_r{index})")
        total += group.count * own
    return total


def worst_hold(powers):
    """The larger power of the holding-0 and holding-1 runs."""
    if set(powers) != {0, 1}:
        raise LogicPowerError(f"need the holding-0 and holding-1 runs: {sorted(powers)}")
    return max(powers.values())


def measure_logic(folder, vdd, header, sources=RTL):
    folder = Path(folder)
    netlist = synthesise(folder, sources)
    path = clock_path(json.loads(netlist.read_text()))
    register_groups = groups(path)
    liberty = LIBERTY.read_text()
    pin_ff = {(group.kind, group.clock_pin): clock_pin_capacitance_ff(liberty, PREFIX + group.kind, group.clock_pin)
              for group in register_groups}
    kinds = {PREFIX + kind for _, kind, _ in path.gates + path.drivers + path.registers}
    order = subcircuit_pins(CELL_SPICE.read_text(), kinds)
    powers, cpu = {}, 0.0
    for hold in (0, 1):
        text = deck(path, register_groups, order, pin_ff, vdd, hold, header)
        data, seconds = foldgroup.run_deck(text, folder, f"logic_hold{hold}", "logic_power.data",
                                           saves(path, register_groups))
        check_gates_closed(data, path, vdd)
        powers[hold] = power_uw(data, register_groups)
        cpu += seconds
    leakage_uw = cell_leakage_nw(liberty, path.others) / 1000.0
    return {
        "logic_gates": len(path.gates),
        "logic_clock_drivers": len(path.drivers),
        "logic_registers": len(path.registers),
        "logic_other_cells": sum(path.others.values()),
        "logic_hold0_uw": powers[0],
        "logic_hold1_uw": powers[1],
        "logic_other_leakage_uw": leakage_uw,
        "power_logic_mw": (worst_hold(powers) + leakage_uw) / 1000.0,
        "logic_deck_cpu_s": cpu,
    }
