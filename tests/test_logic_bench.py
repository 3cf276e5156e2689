import importlib.util
import stat
from pathlib import Path

import pytest

SOURCE = Path(__file__).resolve().parent.parent / "rtl" / "bench.py"
SPEC = importlib.util.spec_from_file_location("logic_bench", SOURCE)
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

GOOD = """fail at 2416.0 ns: settle held 2100.0 ns after reset release
fail at 5000.0 ns: gate slow_low is -2.300 mV from vbg when settle falls
failures = 2
rtl/tb/tap_ctrl_tb.sv:263: $finish called at 159587200 (1ps)
"""


def test_good_log():
    assert bench.figure(GOOD, "failures") == 2
    assert bench.figure("range is x at 19.2 ns\nunknown_outputs = 17\n", "unknown_outputs") == 17


def test_zero_is_a_figure():
    assert bench.figure("failures = 0\n", "failures") == 0


@pytest.mark.parametrize("log", ["", "fail at 12.8 ns: hold fell 198.4 ns after settle\n",
                                 "unknown_outputs = 0\n"])
def test_missing_line_fails(log):
    with pytest.raises(bench.BenchError):
        bench.figure(log, "failures")


@pytest.mark.parametrize("line", ["failures = ", "failures = 3x", "failures = -1", "failures = 1.5",
                                  "failures = 0 0", "failures: 0", "failures 0", "faults = 0"])
def test_garbled_line_fails(line):
    with pytest.raises(bench.BenchError):
        bench.figure(f"{line}\n", "failures")


@pytest.mark.parametrize("log", ["failures = 0\nfailures = 0\n", "failures = 3\nfailures = 0\n",
                                 "failures = 0\nfailures = 3\n"])
def test_repeated_line_fails(log):
    with pytest.raises(bench.BenchError):
        bench.figure(log, "failures")


def tools(folder, compile_code, run_output, run_code):
    scripts = {"iverilog": f"exit {compile_code}\n",
               "vvp": f"printf '{run_output}'\nexit {run_code}\n"}
    for name, body in scripts.items():
        path = folder / name
        path.write_text("#!/bin/sh\n" + body)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("compile_code, run_output, run_code", [
    (1, "failures = 0\\nunknown_outputs = 0\\n", 0),
    (0, "failures = 0\\nunknown_outputs = 0\\n", 1),
    (0, "stopped at the cycle limit of 60000 cycles\\nfailures = 0\\nunknown_outputs = 0\\n", 0),
])
def test_failed_step_prints_no_figure(capsys, monkeypatch, tmp_path, compile_code, run_output, run_code):
    tools(tmp_path, compile_code, run_output, run_code)
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bench.main() != 0
    assert " = " not in capsys.readouterr().out


def test_each_figure_comes_from_its_own_bench(capsys, monkeypatch, tmp_path):
    tools(tmp_path, 0, "failures = 3\\n", 0)
    vvp = tmp_path / "vvp"
    vvp.write_text('#!/bin/sh\ncase "$2" in *reset_tb*) echo "unknown_outputs = 5" ;; *) echo "failures = 3" ;; esac\n')
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bench.main() == 0
    assert capsys.readouterr().out == "failures = 3\nunknown_outputs = 5\n"


def test_missing_tool_fails(capsys, monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert bench.main() != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "iverilog is not on the path" in captured.err
