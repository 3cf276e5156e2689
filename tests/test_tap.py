import sys
from pathlib import Path

import pytest

from measure import tap
from printed import printed_figures

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402


def figures(capsys, path):
    return dict(printed_figures(capsys, tap.main, [path]))


def record(tmp_path, **options):
    path = tmp_path / "tap.txt"
    make_cases.write(path, make_cases.tap_record(**options))
    return path


def test_exact_surface(capsys):
    result = figures(capsys, CASES / "tap.txt")
    assert result["tap_error_pct"] < 0.1
    assert result["delay_ps"] == pytest.approx(150, abs=5)
    assert result["k_ratio"] == pytest.approx(1, rel=1e-3)
    assert result["k_low"] == pytest.approx(0.4, rel=1e-3)


def test_gain_halved_in_high_range_at_unequal_data_peaks(capsys, tmp_path):
    result = figures(capsys, record(tmp_path, data_peak=(0.2, 0.2)))
    assert result["tap_error_pct"] < 0.1
    assert result["k_ratio"] == pytest.approx(1, rel=1e-3)


def test_equal_gain_doubles_k_in_high_range(capsys, tmp_path):
    result = figures(capsys, record(tmp_path, gain=(1.6, 1.6)))
    assert result["k_ratio"] == pytest.approx(2, rel=1e-3)
    assert result["tap_error_pct"] < 0.1


@pytest.mark.parametrize("error", [(0.10, 0.0), (0.0, 0.10), (0.10, 0.04), (0.04, 0.10)])
def test_worst_range_error(capsys, tmp_path, error):
    result = figures(capsys, record(tmp_path, error=error))
    assert result["tap_error_pct"] == pytest.approx(10, abs=0.5)


@pytest.mark.parametrize("delay", [(120e-12, 180e-12), (180e-12, 120e-12)])
def test_larger_delay(capsys, tmp_path, delay):
    result = figures(capsys, record(tmp_path, delay=delay))
    assert result["delay_ps"] == pytest.approx(180, abs=5)
    assert result["tap_error_pct"] < 0.1


def test_swapped_weight(capsys, tmp_path):
    result = figures(capsys, record(tmp_path, weight_sign=-1))
    assert result["k_low"] == pytest.approx(-0.4, rel=1e-3)
    assert result["k_high"] == pytest.approx(-0.4, rel=1e-3)
    assert result["tap_error_pct"] < 0.1


@pytest.mark.parametrize("ranges, missing", [((0,), "high"), ((1,), "low")])
def test_missing_range_fails(capsys, tmp_path, ranges, missing):
    assert tap.main([str(record(tmp_path, ranges=ranges))]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert f"{missing} range" in captured.err


def test_instant_solved_twice_gives_the_same_figures(capsys, tmp_path):
    # the d_cosim sequencer makes ngspice write some instants twice; the second solution is kept
    path = record(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    middle = len(lines) // 2
    repeated = tmp_path / "repeated.txt"
    repeated.write_text("".join(lines[:middle + 1] + [lines[middle]] + lines[middle + 1:]))
    assert figures(capsys, repeated) == figures(capsys, path)
