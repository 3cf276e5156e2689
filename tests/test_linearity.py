import sys
from pathlib import Path

import numpy as np
import pytest

from measure import linearity
from printed import printed_figures

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402

LEVELS = np.linspace(-0.15, 0.15, 9)


def figures(capsys, path):
    return dict(printed_figures(capsys, linearity.main, [path]))


def record(tmp_path, **options):
    path = tmp_path / "linearity.txt"
    make_cases.write(path, make_cases.linearity_record(**options))
    return path


def expected_deviation(gains):
    line = np.polyval(np.polyfit(LEVELS, gains, 1), LEVELS)
    return np.max(np.abs(gains - line)) / max(abs(line[0]), abs(line[-1])) * 100


def test_exact_surface(capsys):
    result = figures(capsys, CASES / "linearity.txt")
    assert result["deviation_pct"] < 1e-3
    assert result["gain_min"] == pytest.approx(-1.6, rel=1e-3)
    assert result["gain_max"] == pytest.approx(1.6, rel=1e-3)


def test_cubic_term(capsys):
    x = LEVELS / 0.15
    expected = expected_deviation(1.6 * (x - 0.05 * x ** 3))
    result = figures(capsys, CASES / "linearity_cubic.txt")
    assert result["deviation_pct"] == pytest.approx(expected, rel=0.01)
    assert expected > 1


@pytest.mark.parametrize("bumps", [((1, 0.03), (6, 0.012)), ((1, 0.012), (6, 0.03))])
def test_worst_point(capsys, tmp_path, bumps):
    gains = 1.6 * LEVELS / 0.15
    for index, size in bumps:
        gains[index] += 1.6 * size
    result = figures(capsys, record(tmp_path, bumps=bumps))
    assert result["deviation_pct"] == pytest.approx(expected_deviation(gains), rel=0.01)


def test_swapped_data_keeps_deviation(capsys, tmp_path):
    plain = figures(capsys, CASES / "linearity_cubic.txt")
    swapped = figures(capsys, record(tmp_path, cubic=-0.05, vy_sign=-1))
    assert swapped["deviation_pct"] == pytest.approx(plain["deviation_pct"], rel=1e-6)


def test_swapped_output_flips_gain(capsys, tmp_path):
    swapped = figures(capsys, record(tmp_path, out_sign=-1))
    assert swapped["gain_min"] == pytest.approx(1.6, rel=1e-3)
    assert swapped["gain_max"] == pytest.approx(-1.6, rel=1e-3)


def test_eight_windows_fail(capsys):
    assert linearity.main([str(CASES / "linearity_eight.txt")]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "8 weight windows" in captured.err
