#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from kanfold import spectrum, staircase  # noqa: E402

FLOOR_DB = -80
FULL_SCALE_CODES = 32


def read(path):
    heading, columns, rows = "", None, []
    with open(path) as file:
        for line in file:
            if line.startswith("#"):
                heading = line[1:].strip()
            elif columns is None:
                columns = line.split()
            elif line.strip():
                fields = line.split()
                if len(fields) != len(columns):
                    raise ValueError(f"{path}: a row of {len(fields)} fields under {len(columns)} columns")
                rows.append(dict(zip(columns, fields)))
    if columns is None or "code" not in columns:
        raise ValueError(f"{path}: no code column")
    return heading, rows


def main():
    parser = argparse.ArgumentParser(description="spectrum of the staircase bench's sine codes")
    parser.add_argument("table", help="sine_250.txt from a staircase run folder")
    parser.add_argument("--run", default="", help="the run that made the table, for the title")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / "sine_spectrum.png"))
    args = parser.parse_args()

    heading, rows = read(args.table)
    codes = [int(row["code"]) for row in rows]
    unreadable = sum(1 for row in rows if row["readable"] != "1")
    length, signal = staircase.SINE_LENGTH, staircase.SINE_BIN
    third = spectrum.harmonic_bin(signal, length, 3)
    levels = spectrum.levels_db(codes, length, FULL_SCALE_CODES)
    rate = 1 / staircase.SINE_PERIOD / 1e6
    bins = np.arange(1, length // 2 + 1)
    mhz = bins * rate / length
    shown = np.maximum(levels[1:], FLOOR_DB)

    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.vlines(mhz, FLOOR_DB, shown, color="0.35", linewidth=1.2)
    axes.plot(mhz[signal - 1], shown[signal - 1], "o", color="tab:blue", label=f"signal, bin {signal}")
    axes.plot(mhz[third - 1], shown[third - 1], "s", color="tab:red", label=f"HD3, bin {third}")
    summary = (f"SNDR {spectrum.sndr_db(codes, signal, length):.1f} dB\n"
               f"SFDR {spectrum.sfdr_db(codes, signal, length):.1f} dB\n"
               f"HD3 {spectrum.harmonic_dbc(codes, signal, length):.1f} dBc")
    if unreadable:
        summary += f"\n{unreadable} unreadable"
    axes.text(0.02, 0.96, summary, transform=axes.transAxes, va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.7"})
    axes.set_xlim(0, rate / 2)
    axes.set_ylim(FLOOR_DB, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("level (dBFS)")
    title = f"{length} codes, {heading}"
    axes.set_title(title + (f"\n{args.run}" if args.run else ""), fontsize=8)
    axes.legend(loc="upper center", ncol=2, fontsize=8)
    axes.grid(True, color="0.9")
    figure.tight_layout()
    figure.savefig(args.out, metadata={"Software": "doc/plots/sine_spectrum.py",
                                       "Description": f"{title}; {args.run}".rstrip("; ")})
    return 0


if __name__ == "__main__":
    sys.exit(main())
