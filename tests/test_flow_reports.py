import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)


def paths_text():
    return (CASES / "flow_paths.rpt").read_text()


def reversed_paths(text):
    blocks = [block for block in text.split("\n\n\n") if block.strip()]
    return "\n\n\n".join(reversed(blocks)) + "\n\n\n"


def corner_files(tmp_path, paths=None, units=None, setup_check=""):
    files = {"units": tmp_path / "units.rpt", "setup_check": tmp_path / "setup_check.rpt",
             "paths": tmp_path / "paths.rpt"}
    files["units"].write_text(units if units is not None else (CASES / "flow_units.rpt").read_text())
    files["setup_check"].write_text(setup_check)
    files["paths"].write_text(paths if paths is not None else paths_text())
    log = tmp_path / "timing.log"
    log.write_text("[INFO ORD-0030] Using 1 thread(s).\n")
    return files, log


# worst slack

def test_worst_of_three_paths():
    assert run.worst_slack(paths_text(), "case") == pytest.approx(-0.0450, abs=1e-6)


def test_worst_path_in_both_orders():
    text = paths_text()
    assert text.index("-0.0450") > text.index("5.0470")
    assert run.worst_slack(reversed_paths(text), "case") == pytest.approx(-0.0450, abs=1e-6)


def test_met_paths_only():
    text = paths_text().split("\n\n\n")[0]
    assert run.worst_slack(text, "case") == pytest.approx(5.0470, abs=1e-6)


def test_no_path_fails():
    with pytest.raises(run.FlowError, match="no timed path"):
        run.worst_slack("No paths found.\n", "case")


@pytest.mark.parametrize("garbled", ["-0.04S0", "inf", "nan", "-"])
def test_garbled_slack_fails(garbled):
    with pytest.raises(run.FlowError, match="unparsed slack"):
        run.worst_slack(paths_text().replace("-0.0450   slack", f"{garbled}   slack"), "case")


# corner reports

def test_corner_slack(tmp_path):
    files, log = corner_files(tmp_path)
    assert run.corner_slack(files, log) == pytest.approx(-0.0450, abs=1e-6)


def test_missing_report_fails(tmp_path):
    files, log = corner_files(tmp_path)
    files["paths"].unlink()
    with pytest.raises(run.FlowError, match="paths.rpt"):
        run.corner_slack(files, log)


def test_other_time_unit_fails(tmp_path):
    files, log = corner_files(tmp_path, units=" time 1ps\n capacitance 1pF\n")
    with pytest.raises(run.FlowError, match="1ps"):
        run.corner_slack(files, log)


def test_missing_time_unit_fails(tmp_path):
    files, log = corner_files(tmp_path, units=" capacitance 1pF\n")
    with pytest.raises(run.FlowError, match="no time unit"):
        run.corner_slack(files, log)


def test_unconstrained_endpoint_fails(tmp_path):
    files, log = corner_files(tmp_path, setup_check="Warning: There are 1 unconstrained endpoints.\n  hold\n")
    with pytest.raises(run.FlowError, match="unconstrained"):
        run.corner_slack(files, log)


def test_warning_in_timing_log_fails(tmp_path):
    files, log = corner_files(tmp_path)
    log.write_text("[WARNING STA-1653] spef net not found.\n")
    with pytest.raises(run.FlowError, match="STA-1653"):
        run.corner_slack(files, log)


# router and rule counts

def test_route_log_takes_last_counts():
    text = (CASES / "flow_route.log").read_text()
    assert run.route_violations(text, "case") == 3 + 2


def test_route_counts_in_both_orders():
    rising = "[INFO DRT-0199]   Number of violations = 0.\n[INFO DRT-0199]   Number of violations = 7.\n"
    falling = "[INFO DRT-0199]   Number of violations = 7.\n[INFO DRT-0199]   Number of violations = 0.\n"
    antenna = "[INFO ANT-0002] Found 0 net violations.\n"
    assert run.route_violations(rising + antenna, "case") == 7
    assert run.route_violations(falling + antenna, "case") == 0


def test_route_log_without_antenna_check_fails():
    text = (CASES / "flow_route.log").read_text()
    without = "".join(line for line in text.splitlines(keepends=True) if "ANT-" not in line)
    with pytest.raises(run.FlowError, match="no ANT-0002"):
        run.route_violations(without, "case")


def test_garbled_route_count_fails():
    text = (CASES / "flow_route.log").read_text().replace("violations = 3.", "violations = 3O.")
    with pytest.raises(run.FlowError, match="unparsed count"):
        run.route_violations(text, "case")


def test_drc_items_with_multiplicity():
    assert run.drc_items((CASES / "flow_drc.lyrdb").read_text(), "case") == 1 + 3


def test_clean_drc_report():
    text = (CASES / "flow_drc.lyrdb").read_text()
    clean = text[:text.index(" <items>")] + " <items>\n </items>\n</report-database>\n"
    assert run.drc_items(clean, "case") == 0


@pytest.mark.parametrize("damage", [
    lambda text: text[:len(text) // 2],
    lambda text: text.replace("<items>", "<records>").replace("</items>", "</records>"),
    lambda text: text.replace("<multiplicity>3<", "<multiplicity>x<"),
])
def test_garbled_drc_report_fails(damage):
    with pytest.raises(run.FlowError):
        run.drc_items(damage((CASES / "flow_drc.lyrdb").read_text()), "case")


# script

def test_missing_flow_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert run.main() != 0
    assert capsys.readouterr().out == ""


def test_missing_tool_prints_no_figure(tmp_path, monkeypatch, capsys):
    (tmp_path / "Makefile").write_text("")
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert shutil.which("openroad") is None
    assert run.main() != 0
    assert capsys.readouterr().out == ""
