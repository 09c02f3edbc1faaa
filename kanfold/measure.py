import math
import re

import numpy as np

HIGH_FRACTION = 0.7
LOW_FRACTION = 0.3


def read_wrdata(path, names, single_scale=False):
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise ValueError(f"names must be distinct, non-empty and not 'time': {names}")
    columns = 1 + len(names) if single_scale else 2 * len(names)

    rows = []
    with open(path) as file:
        for number, line in enumerate(file, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric entry") from None
    if not rows:
        raise ValueError(f"{path}: no data")

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite entry")
    time = data[:, 0]
    if single_scale:
        values = data[:, 1:]
    else:
        if np.any(data[:, 0::2] != time[:, None]):
            raise ValueError(f"{path}: scale columns differ between vectors")
        values = data[:, 1::2]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time is not increasing")

    result = {"time": time}
    for index, name in enumerate(names):
        result[name] = values[:, index]
    return result


def waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError(f"waveform needs equal-length t and v of 2 or more points: {t.shape}, {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite waveform sample")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    return t, v


def crossings(t, v, level, edge):
    t, v = waveform(t, v)
    if not math.isfinite(level):
        raise ValueError(f"non-finite level: {level}")
    high = v >= level
    if edge == "rise":
        index = np.flatnonzero(~high[:-1] & high[1:])
    elif edge == "fall":
        index = np.flatnonzero(high[:-1] & ~high[1:])
    else:
        raise ValueError(f"edge must be 'rise' or 'fall': {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def first_crossing(t, v, level, edge, after, before=None):
    if before is not None and before <= after:
        raise ValueError(f"empty window: after {after}, before {before}")
    times = crossings(t, v, level, edge)
    inside = times[times >= after]
    if before is not None:
        inside = inside[inside <= before]
    if len(inside) == 0:
        raise ValueError(f"no {edge} crossing of {level} between {after} and {before}")
    return float(inside[0])


def logic_level(t, v, at, vdd):
    t, v = waveform(t, v)
    if not vdd > 0:
        raise ValueError(f"vdd must be positive: {vdd}")
    if not t[0] <= at <= t[-1]:
        raise ValueError(f"time {at} outside the data ({t[0]} to {t[-1]})")
    value = np.interp(at, t, v)
    if value > HIGH_FRACTION * vdd:
        return 1
    if value < LOW_FRACTION * vdd:
        return 0
    raise ValueError(f"undefined level {value:.4g} V at {at:.4g} s")


def average_power_mw(t, v, i, t0, t1):
    t, v = waveform(t, v)
    t, i = waveform(t, i)
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0} to {t1} outside the data ({t[0]} to {t[-1]})")

    # current flows into the positive node, so a delivering source has negative i
    power = -v * i
    inside = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inside], [t1]))
    values = np.concatenate(([np.interp(t0, t, power)], power[inside], [np.interp(t1, t, power)]))
    energy = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(energy / (t1 - t0) * 1000.0)


def worst(values, key=abs):
    values = list(values)
    if not values:
        raise ValueError("no values")
    keys = []
    for value in values:
        if not math.isfinite(value):
            raise ValueError(f"non-finite value: {value}")
        keys.append(key(value))
    index = max(range(len(values)), key=keys.__getitem__)
    return index, values[index]


FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=(.*)$")
MEAS_TRAILER = re.compile(r"^(\s+[a-z]+=\s*\S+)+$")


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        fields = rest.split(maxsplit=1)
        try:
            value = float(fields[0])
        except (IndexError, ValueError):
            raise ValueError(f"no number for {name}: {line.strip()!r}") from None

        # ngspice meas may append targ= and trig= (or from= and to=) after the value
        trailer = rest.strip()[len(fields[0]):]
        if trailer and not MEAS_TRAILER.match(trailer):
            raise ValueError(f"unexpected text after {name}: {line.strip()!r}")
        if not math.isfinite(value):
            raise ValueError(f"non-finite value for {name}: {line.strip()!r}")
        if name in figures:
            raise ValueError(f"{name} printed twice")
        figures[name] = value
    return figures
