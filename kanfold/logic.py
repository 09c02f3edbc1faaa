import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = (
    "rtl/clock_gate.sv",
    "rtl/calibration.sv",
    "benches/logic/converter_behaviour.sv",
    "benches/logic/calibration_tb.sv",
)
TOP = "calibration_tb"
FIGURES = (
    "cycles_to_done",
    "failures",
    "unknown_outputs",
    "stuck_cycles_to_done",
    "stuck_range_flag",
    "code_error_max",
    "noisy_decisions",
    "edges_after_done",
    "restarts_after_done",
)
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*(.*)$")
INTEGER = re.compile(r"^-?[0-9]+$")


class BenchError(Exception):
    pass


def read_figures(text, names=FIGURES):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if name not in names:
            raise BenchError(f"unknown figure: {line.strip()!r}")
        if name in figures:
            raise BenchError(f"{name} printed twice")
        if not INTEGER.match(value.strip()):
            raise BenchError(f"no integer for {name}: {line.strip()!r}")
        figures[name] = int(value)

    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"figures missing from the bench output: {', '.join(missing)}")
    return {name: figures[name] for name in names}


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")
    sources = [ROOT / source for source in SOURCES]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"missing source: {source}")

    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    image.unlink(missing_ok=True)
    compile_log = folder / "iverilog.log"
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", TOP, "-o", str(image)] + [str(source) for source in sources],
        capture_output=True, text=True)
    compile_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise BenchError(f"iverilog failed (exit {result.returncode}), see {compile_log}:\n{result.stderr}")

    # -n makes a $stop end the run instead of waiting for input
    bench_log = folder / "bench.log"
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    bench_log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed (exit {result.returncode}), see {bench_log}:\n{result.stderr}")
    return read_figures(result.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        print("kanfold.logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figures = run(Path(folder).resolve())
    except BenchError as error:
        print(f"kanfold.logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
