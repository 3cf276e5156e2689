from pathlib import Path

import pytest

from measure import response
from printed import printed_figures

CASES = Path(__file__).parent / "cases"


def figures(capsys, *args):
    return printed_figures(capsys, response.main, args)


@pytest.mark.parametrize("name, corner_hz",
                         [("lf_sub_hz.txt", 0.1), ("lf_high.txt", 1e3), ("lf_low.txt", 0.9e6)])
def test_low_corner(capsys, name, corner_hz):
    [(figure, value)] = figures(capsys, "lf", CASES / name)
    assert figure == "f_low_mhz"
    assert value == pytest.approx(corner_hz / 1e6, rel=0.01)


def test_one_figure_per_file_in_order(capsys):
    result = figures(capsys, "lf", CASES / "lf_low.txt", CASES / "lf_high.txt")
    assert [name for name, _ in result] == ["f_low_mhz", "f_low_mhz"]
    assert result[0][1] == pytest.approx(0.9, rel=0.01)
    assert result[1][1] == pytest.approx(1e-3, rel=0.01)


def test_bandwidth(capsys):
    result = figures(capsys, "bw", CASES / "bw_low.txt", CASES / "bw_high.txt")
    assert [name for name, _ in result] == ["bw_ghz", "bw_ghz"]
    assert result[0][1] == pytest.approx(1.5, rel=0.01)
    assert result[1][1] == pytest.approx(2.2, rel=0.01)


@pytest.mark.parametrize("mode, name", [("lf", "lf_late_start.txt"), ("bw", "bw_early_stop.txt")])
def test_no_crossing_fails(capsys, mode, name):
    assert response.main([mode, str(CASES / "lf_low.txt"), str(CASES / name)]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "never falls to -3 dB" in captured.err


def test_reference_outside_sweep_fails(capsys):
    assert response.main(["bw", str(CASES / "bw_early_stop.txt"), "--ref", "2e9"]) != 0
    assert "outside the sweep" in capsys.readouterr().err


def test_unknown_mode_fails(capsys):
    assert response.main(["corner", str(CASES / "lf_low.txt")]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert captured.err.count("\n") == 1
