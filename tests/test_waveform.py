import numpy as np
import pytest

from measure.waveform import WaveformError, read, steady_windows

HEADER = "# written by the test\n time vx out\n"


def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    path = write(tmp_path, HEADER + " 0 1 2\n 1e-9 3 4\n\n 2e-9 5 6\n")
    table = read(path, ["time", "out", "vx"])
    assert table["out"].tolist() == [2, 4, 6]
    assert table["vx"].tolist() == [1, 3, 5]


@pytest.mark.parametrize("text, columns, message", [
    ("", ["time"], "empty file"),
    ("# only a comment\n", ["time"], "empty file"),
    (" 0 1 2\n 1 2 3\n", ["time"], "no header"),
    (HEADER + " 0 1 2\n 1 2 3\n", ["time", "vy"], "no column 'vy'"),
    (HEADER + " 0 1 2\n 1 x2 3\n", ["time"], "'x2' is not a number"),
    (HEADER + " 0 1 2\n 1 2\n", ["time"], "line 4 has 2 fields"),
    (HEADER + " 0 1 2\n", ["time"], "1 data rows"),
    (HEADER + " 0 1 2\n 1 nan 3\n", ["time", "vx"], "vx is nan"),
    (HEADER + " 0 1 2\n 1 2 inf\n", ["time", "out"], "out is inf"),
    (HEADER + " 0 1 2\n 2 2 3\n 1 2 3\n", ["time"], "time does not increase"),
    (HEADER + " 0 1 2\n 0 2 3\n", ["time"], "time does not increase"),
    (" frequency v(out) v(out)\n 1 2 3\n 2 3 4\n", ["frequency", "v(out)"], "more than once"),
])
def test_bad_input_names_file_and_problem(tmp_path, text, columns, message):
    path = write(tmp_path, text)
    with pytest.raises(WaveformError) as caught:
        read(path, columns)
    assert message in str(caught.value)
    assert str(path) in str(caught.value)


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="no such file"):
        read(tmp_path / "absent.txt", ["time"])


def test_too_few_rows_for_the_extractor(tmp_path):
    path = write(tmp_path, HEADER + " 0 1 2\n 1 2 3\n 2 3 4\n")
    with pytest.raises(WaveformError, match="3 data rows, at least 10"):
        read(path, ["time"], min_rows=10)


def test_windows_skip_ramps_and_blocked_spans():
    time = np.arange(1000) * 1e-9
    level = np.where(time < 300e-9, 0.1, np.where(time < 305e-9, 0.1 - (time - 300e-9) * 4e7, -0.1))
    level = level + 1e-3 * np.sin(time * 1e8)
    settle = ((time >= 600e-9) & (time < 650e-9)).astype(float)
    windows = steady_windows(time, level, 19.5e-9, settle=settle)
    assert [(window.start, window.stop) for window in windows] == [(20, 301), (325, 600), (670, 1000)]


def test_windows_split_on_group():
    time = np.arange(100) * 1e-9
    group = (time >= 50e-9).astype(int)
    windows = steady_windows(time, np.zeros(100), 9.5e-9, group=group)
    assert [(window.start, window.stop) for window in windows] == [(10, 50), (60, 100)]


def test_repeated_instant_keeps_its_last_row(tmp_path):
    path = write(tmp_path, HEADER + " 0 1 2\n 1 2 3\n 1 4 5\n 1 6 7\n 2 8 9\n")
    table = read(path, ["time", "vx", "out"], repeats=True)
    assert table["time"].tolist() == [0, 1, 2]
    assert table["vx"].tolist() == [1, 6, 8]
    assert table["out"].tolist() == [2, 7, 9]


def test_repeated_instant_fails_by_default(tmp_path):
    path = write(tmp_path, HEADER + " 0 1 2\n 1 2 3\n 1 4 5\n")
    with pytest.raises(WaveformError, match="line 5: time does not increase"):
        read(path, ["time"])


def test_time_going_back_fails_with_repeats_allowed(tmp_path):
    path = write(tmp_path, HEADER + " 0 1 2\n 2 2 3\n 2 3 4\n 1 4 5\n")
    with pytest.raises(WaveformError, match="line 6: time does not increase"):
        read(path, ["time"], repeats=True)
