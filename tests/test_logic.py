import shutil

import pytest

from kanfold import logic

GOOD = """\
draw 1: 2048 cycles to done, 63 noisy decisions
fine[4] stuck at 1: 2048 cycles to done, range_flag 1
cycles_to_done = 2048
failures = 0
unknown_outputs = 3
stuck_cycles_to_done = 2051
stuck_range_flag = 1
code_error_max = 1
noisy_decisions = 248
edges_after_done = 7
restarts_after_done = 1
benches/logic/calibration_tb.sv:255: $finish called at 62074500 (1ps)
"""

PARTIAL_BENCH = """\
module calibration_tb;
  initial begin
    $display("cycles_to_done = 2048");
    $display("failures = 0");
    $finish;
  end
endmodule
"""


def test_read_figures_known_output():
    assert logic.read_figures(GOOD) == {
        "cycles_to_done": 2048,
        "failures": 0,
        "unknown_outputs": 3,
        "stuck_cycles_to_done": 2051,
        "stuck_range_flag": 1,
        "code_error_max": 1,
        "noisy_decisions": 248,
        "edges_after_done": 7,
        "restarts_after_done": 1,
    }


def test_read_figures_keeps_the_order_of_the_names():
    assert list(logic.read_figures(GOOD)) == list(logic.FIGURES)


def test_missing_figure_fails():
    text = GOOD.replace("unknown_outputs = 3\n", "")
    with pytest.raises(logic.BenchError, match="unknown_outputs"):
        logic.read_figures(text)


@pytest.mark.parametrize("value", ["x", "1.5", "", "2048 cycles", "0x10", "nan"])
def test_garbled_value_fails(value):
    text = GOOD.replace("failures = 0", f"failures = {value}")
    with pytest.raises(logic.BenchError, match="failures"):
        logic.read_figures(text)


def test_duplicated_figure_fails():
    text = GOOD + "failures = 0\n"
    with pytest.raises(logic.BenchError, match="twice"):
        logic.read_figures(text)


def test_unknown_figure_fails():
    text = GOOD + "cycles_to_dome = 2048\n"
    with pytest.raises(logic.BenchError, match="unknown figure"):
        logic.read_figures(text)


def test_empty_output_fails():
    with pytest.raises(logic.BenchError, match="missing"):
        logic.read_figures("")


def test_unset_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic.main() != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main() != 0
    assert "iverilog not found" in capsys.readouterr().err


def test_compile_error_fails(monkeypatch, tmp_path, capsys):
    assert shutil.which("iverilog"), "iverilog must be on PATH for this test"
    (tmp_path / "broken.sv").write_text("module calibration_tb;\n  initial begin\nendmodule\n")
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    monkeypatch.setattr(logic, "SOURCES", ("broken.sv",))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    assert "iverilog failed" in capsys.readouterr().err


def test_bench_without_every_figure_fails(monkeypatch, tmp_path, capsys):
    assert shutil.which("iverilog"), "iverilog must be on PATH for this test"
    (tmp_path / "partial.sv").write_text(PARTIAL_BENCH)
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    monkeypatch.setattr(logic, "SOURCES", ("partial.sv",))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    captured = capsys.readouterr()
    assert "unknown_outputs" in captured.err
    assert captured.out == ""


def test_missing_source_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic.main() != 0
    assert "missing source" in capsys.readouterr().err
