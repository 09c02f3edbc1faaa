import re
import subprocess
import tempfile
from pathlib import Path

import pytest

DECK = Path(__file__).resolve().parent.parent / "benches" / "sampler_block.sp"


def dft_lines():
    # the sampler bench's own spectrum lines, taken from the deck so that the test reads the product
    text = DECK.read_text()
    start = text.index("* amplitudes of bins 63")
    end = text.index("let cm_2f_mv", start)
    block = text[start:text.index("\n", end)]
    if "hd3_track_dbc" not in block or "cm_2f_mv" not in block:
        raise ValueError("the spectrum lines of the sampler bench were not found")
    return block


def run(early, late, common):
    script = ["* spectrum lines of the sampler bench", ".control", "let count = 128",
              "let k = vector(count)"]
    script += [f"let early = {early}", f"let late = {late}", f"let late_common = {common}"]
    script += dft_lines().splitlines()
    script += ['echo "hd3_track_dbc = $&hd3_track_dbc"', 'echo "hd3_hold_dbc = $&hd3_hold_dbc"',
               'echo "cm_2f_mv = $&cm_2f_mv"', "quit", ".endc", ".end"]
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "dft.sp"
        path.write_text("\n".join(script) + "\n")
        out = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=60).stdout
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
    return {name: float(value) for name, value in figures.items()}


def tone(bin_, amplitude):
    return f"{amplitude}*sin(2*pi*{bin_}*k/count + 0.3)"


def test_known_third_harmonic_and_common_mode():
    figures = run(f"{tone(63, 0.38)} + {tone(61, 0.0038)}", f"{tone(63, 0.38)} + {tone(61, 0.038)}",
                  f"1.1 + {tone(2, 0.003)}")
    assert figures["hd3_track_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["hd3_hold_dbc"] == pytest.approx(-20.0, abs=0.05)
    assert figures["cm_2f_mv"] == pytest.approx(3.0, abs=0.01)


def test_factor_of_two_in_the_harmonic_is_seen():
    figures = run(f"{tone(63, 0.38)} + {tone(61, 0.0076)}", f"{tone(63, 0.38)} + {tone(61, 0.0038)}",
                  "1.1 + 0*k")
    assert figures["hd3_track_dbc"] == pytest.approx(-33.98, abs=0.05)
    assert figures["hd3_hold_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert figures["cm_2f_mv"] == pytest.approx(0.0, abs=1e-6)


def test_a_spur_beside_the_harmonic_is_not_read_as_it():
    figures = run(f"{tone(63, 0.38)} + {tone(59, 0.038)}", tone(63, 0.38), "1.1 + 0*k")
    assert figures["hd3_track_dbc"] < -100


def test_missing_lines_fail(monkeypatch, tmp_path):
    broken = tmp_path / "deck.sp"
    broken.write_text("no spectrum here\n")
    monkeypatch.setattr(__import__(__name__), "DECK", broken)
    with pytest.raises(ValueError):
        dft_lines()
