import filecmp
import subprocess
import sys
from pathlib import Path

import pytest

from measure import linearity, response, settle, tap, thd

CASES = Path(__file__).parent / "cases"

# main, arguments around one file, its case, a column it needs, the figures it prints
EXTRACTORS = {
    "tap": (tap.main, lambda path: [path], "tap.txt", "settle",
            ["tap_error_pct", "k_low", "k_high", "k_ratio", "delay_ps"]),
    "linearity": (linearity.main, lambda path: [path], "linearity.txt", "vy",
                  ["deviation_pct", "gain_min", "gain_max"]),
    "thd": (thd.main, lambda path: ["--low", path, "--high", str(CASES / "thd_high.txt")],
            "thd_low.txt", "out", ["thd_low_dbc", "thd_high_dbc"]),
    "lf": (response.main, lambda path: ["lf", path], "lf_low.txt", "mag", ["f_low_mhz", "f_low_mhz"]),
    "bw": (response.main, lambda path: ["bw", path], "bw_low.txt", "mag", ["bw_ghz", "bw_ghz"]),
    "settle": (settle.main, lambda path: [path], "startup_zero.txt", "itail", ["settle_us", "vbg_settle_us"]),
}
DEFAULT_ARGUMENTS = {"lf": ["lf"], "bw": ["bw"]}
# the start-up bench writes one record for each start condition of the gates
DEFAULT_FIGURES = {"settle": ["settle_us", "vbg_settle_us"] * 2}


def assert_fails(capsys, name, arguments, message):
    main = EXTRACTORS[name][0]
    assert main(arguments) != 0
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert captured.err.count("\n") == 1
    assert message in captured.err


def broken_copy(tmp_path, name, edit):
    _, arguments, case, *_ = EXTRACTORS[name]
    path = tmp_path / case
    path.write_text(edit((CASES / case).read_text()))
    return arguments(str(path))


def truncate(text):
    middle = text.index("\n", len(text) * 3 // 5) + 1
    return text[:middle + 12]


def truncate_and_close(text):
    return truncate(text) + "\n"


def rename(column):
    def edit(text):
        banner, header, rest = text.split("\n", 2)
        names = ["other" if name == column else name for name in header.split()]
        return "\n".join([banner, " " + " ".join(names), rest])
    return edit


def garble(text):
    lines = text.splitlines(keepends=True)
    fields = lines[len(lines) // 2].split()
    fields[1] = "garbage"
    lines[len(lines) // 2] = " " + "  ".join(fields) + "\n"
    return "".join(lines)


@pytest.mark.parametrize("name", EXTRACTORS)
def test_defaults_from_signoff_dir(capsys, monkeypatch, name):
    main, *_, expected = EXTRACTORS[name]
    monkeypatch.setenv("SIGNOFF_DIR", str(CASES))
    assert main(DEFAULT_ARGUMENTS.get(name, [])) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == DEFAULT_FIGURES.get(name, expected)


@pytest.mark.parametrize("edit", [truncate, truncate_and_close])
@pytest.mark.parametrize("name", EXTRACTORS)
def test_truncated_file_fails(capsys, tmp_path, name, edit):
    assert_fails(capsys, name, broken_copy(tmp_path, name, edit), "truncated file")


@pytest.mark.parametrize("name", EXTRACTORS)
def test_garbled_file_fails(capsys, tmp_path, name):
    assert_fails(capsys, name, broken_copy(tmp_path, name, garble), "'garbage' is not a number")


@pytest.mark.parametrize("name", EXTRACTORS)
def test_missing_column_fails(capsys, tmp_path, name):
    column = EXTRACTORS[name][3]
    arguments = broken_copy(tmp_path, name, rename(column))
    assert_fails(capsys, name, arguments, f"no column '{column}'")


@pytest.mark.parametrize("name", EXTRACTORS)
def test_missing_file_fails(capsys, tmp_path, name):
    assert_fails(capsys, name, EXTRACTORS[name][1](str(tmp_path / "absent.txt")), "no such file")


@pytest.mark.parametrize("name", EXTRACTORS)
def test_no_signoff_dir_fails(capsys, monkeypatch, name):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert_fails(capsys, name, DEFAULT_ARGUMENTS.get(name, []), "SIGNOFF_DIR is not set")


def test_module_exit_status(tmp_path):
    good = subprocess.run([sys.executable, "-m", "measure.tap", str(CASES / "tap.txt")],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert good.stdout.startswith("tap_error_pct = ")
    bad = subprocess.run([sys.executable, "-m", "measure.tap", str(tmp_path / "absent.txt")],
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert bad.stderr.count("\n") == 1


def test_cases_regenerate_identically(tmp_path):
    subprocess.run([sys.executable, str(CASES / "make_cases.py"), str(tmp_path)], check=True)
    committed = sorted(path.name for path in CASES.glob("*.txt"))
    assert committed == sorted(path.name for path in tmp_path.glob("*.txt"))
    match, mismatch, errors = filecmp.cmpfiles(CASES, tmp_path, committed, shallow=False)
    assert mismatch == [] and errors == []
