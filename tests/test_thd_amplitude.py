import sys
from pathlib import Path

import numpy as np
import pytest

from measure import thd_amplitude
from printed import printed_figures

CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(CASES))
import make_cases  # noqa: E402


def write_set(folder, level_for):
    for name in ("low", "high"):
        for percent in thd_amplitude.PERCENTS:
            harmonics = ((3, level_for(name, percent)),)
            make_cases.write(folder / f"thd_{name}_{percent}.txt", make_cases.thd_record(harmonics=harmonics))


def test_each_file_keeps_its_range_and_amplitude(capsys, tmp_path):
    # hd3 grows 12 db for each doubling of amplitude, high range 6 db below the low
    def level(name, percent):
        return -60 + 40 * np.log10(percent / 100) - (6 if name == "high" else 0)

    write_set(tmp_path, level)
    result = dict(printed_figures(capsys, thd_amplitude.main, ["--folder", str(tmp_path)]))
    assert len(result) == 8
    for name in ("low", "high"):
        for percent in thd_amplitude.PERCENTS:
            assert result[f"thd_{name}_{percent}_dbc"] == pytest.approx(level(name, percent), abs=0.1)


def test_missing_file_fails(capsys, tmp_path):
    write_set(tmp_path, lambda name, percent: -50)
    (tmp_path / "thd_high_75.txt").unlink()
    assert thd_amplitude.main(["--folder", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "thd_high_75.txt" in captured.err


def test_garbled_file_fails(capsys, tmp_path):
    write_set(tmp_path, lambda name, percent: -50)
    path = tmp_path / "thd_low_25.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[10] = lines[10].replace("e", "x", 1)
    path.write_text("".join(lines))
    assert thd_amplitude.main(["--folder", str(tmp_path)]) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert "is not a number" in captured.err
