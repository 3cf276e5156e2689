import sys
from pathlib import Path

import numpy as np
import pytest

from measure import thd
from printed import printed_figures

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402


def figures(capsys, low, high):
    return dict(printed_figures(capsys, thd.main, ["--low", low, "--high", high]))


def record(tmp_path, name, **options):
    path = tmp_path / name
    make_cases.write(path, make_cases.thd_record(**options))
    return path


def test_pure_sine_and_known_harmonics(capsys):
    result = figures(capsys, CASES / "thd_low.txt", CASES / "thd_high.txt")
    assert result["thd_low_dbc"] < -100
    assert result["thd_high_dbc"] == pytest.approx(10 * np.log10(10 ** -4 + 10 ** -4.6), abs=0.1)


def test_files_keep_their_range(capsys):
    result = figures(capsys, CASES / "thd_high.txt", CASES / "thd_low.txt")
    assert result["thd_low_dbc"] == pytest.approx(-39.03, abs=0.1)
    assert result["thd_high_dbc"] < -100


def test_harmonics_up_to_ninth_count(capsys, tmp_path):
    harmonics = ((5, -50), (9, -44), (10, -20))
    path = record(tmp_path, "ninth.txt", harmonics=harmonics)
    result = figures(capsys, path, path)
    assert result["thd_low_dbc"] == pytest.approx(10 * np.log10(10 ** -5 + 10 ** -4.4), abs=0.1)


def test_negated_output_same_figure(capsys, tmp_path):
    harmonics = ((2, -40), (3, -46))
    path = record(tmp_path, "negated.txt", harmonics=harmonics, sign=-1)
    result = figures(capsys, path, CASES / "thd_high.txt")
    assert result["thd_low_dbc"] == pytest.approx(result["thd_high_dbc"], abs=1e-6)


def test_short_record_fails(capsys, tmp_path):
    path = record(tmp_path, "short.txt", periods=7.5)
    assert thd.main(["--low", str(CASES / "thd_low.txt"), "--high", str(path)]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "shorter than 8 periods" in captured.err


def test_no_fundamental_fails(capsys, tmp_path):
    path = record(tmp_path, "flat.txt", amplitude=0.0)
    assert thd.main(["--low", str(path), "--high", str(path)]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "no fundamental" in captured.err


def test_only_the_last_periods_count(capsys, tmp_path):
    columns = make_cases.thd_record()
    start_up = columns["time"] < 2.2e-8
    columns["out"] = columns["out"] + 0.1 * start_up * np.sin(2 * np.pi * 200e6 * columns["time"])
    path = tmp_path / "start_up.txt"
    make_cases.write(path, columns)
    result = figures(capsys, path, CASES / "thd_high.txt")
    assert result["thd_low_dbc"] < -100
