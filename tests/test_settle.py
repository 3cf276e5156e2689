import sys
from pathlib import Path

import numpy as np
import pytest

from measure import settle
from printed import printed_figures

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402

T90_US = 0.9


def figures(capsys, path):
    return dict(printed_figures(capsys, settle.main, [path]))


def record(tmp_path, **options):
    path = tmp_path / "startup.txt"
    make_cases.write(path, make_cases.startup_record(**options))
    return path


def test_common_mode_settles_last(capsys):
    result = figures(capsys, CASES / "startup_zero.txt")
    assert result["settle_us"] == pytest.approx(1.0 * np.log(0.6 / 10e-3) - T90_US, rel=0.01)
    assert result["vbg_settle_us"] == pytest.approx(0.6 * np.log(0.2 / 10e-3) - T90_US, rel=0.01)


def test_tail_settles_last(capsys):
    result = figures(capsys, CASES / "startup_tail_slow.txt")
    assert result["settle_us"] == pytest.approx(1.2 * np.log(1 / 0.02) - T90_US, rel=0.01)


def test_settled_before_supply_gives_zero(capsys, tmp_path):
    result = figures(capsys, record(tmp_path, tau_bias=0.2e-6))
    assert result["vbg_settle_us"] == 0


@pytest.mark.parametrize("ringing", [("outcm", 15e-3), ("itail", 5e-6), ("vbg", 15e-3)])
def test_unsettled_end_fails(capsys, tmp_path, ringing):
    path = CASES / "startup_ringing.txt" if ringing[0] == "outcm" else record(tmp_path, ringing=ringing)
    assert settle.main([str(path)]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert f"{ringing[0]} is still moving" in captured.err


@pytest.mark.parametrize("ringing", [("outcm", 9e-3), ("itail", 1.8e-6), ("vbg", 9e-3)])
def test_ringing_inside_tolerance_passes(capsys, tmp_path, ringing):
    result = figures(capsys, record(tmp_path, ringing=ringing))
    assert result["settle_us"] < 18


@pytest.mark.parametrize("ringing", [("outcm", 11e-3), ("itail", 2.2e-6), ("vbg", 11e-3)])
def test_ringing_outside_tolerance_fails(capsys, tmp_path, ringing):
    assert settle.main([str(record(tmp_path, ringing=ringing))]) != 0
    assert " = " not in capsys.readouterr().out


def test_each_record_gives_its_figures(capsys):
    code = settle.main([str(CASES / "startup_zero.txt"), str(CASES / "startup_vdd.txt")])
    printed = capsys.readouterr().out.splitlines()
    assert code == 0
    settle_us = [float(line.split(" = ")[1]) for line in printed if line.startswith("settle_us")]
    assert settle_us[0] == pytest.approx(1.0 * np.log(0.6 / 10e-3) - T90_US, rel=0.01)
    assert settle_us[1] == pytest.approx(1.2 * np.log(1 / 0.02) * 0.75 - T90_US, rel=0.01)
