import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
CONSTRAINTS = ROOT / "flow" / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "tap_ctrl"
CORES = 2
TOOLS = ("make", "yosys", "openroad", "klayout")

LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# tracks on the 0.48 um site and the 0.42 um step of the 3.78 um row
TRACKS = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

TIMING = """\
read_liberty {library}
read_db {database}
read_sdc {constraints}
read_spef {parasitics}
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

sta::redirect_file_begin {units}
report_units
sta::redirect_file_end

sta::redirect_file_begin {setup_check}
check_setup -verbose
sta::redirect_file_end

sta::redirect_file_begin {paths}
report_checks -path_delay {delay} -group_path_count 20 -endpoint_path_count 1 -digits 4
sta::redirect_file_end
"""

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
TIME_UNIT = re.compile(r"^\s*time\s+(\S+)\s*$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.$")


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise FlowError(f"{path}: not text") from None


def worst_slack(text, source):
    slacks = []
    for line in text.splitlines():
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        try:
            slack = float(match.group(1))
        except (AttributeError, ValueError):
            slack = math.nan
        if not math.isfinite(slack):
            raise FlowError(f"{source}: unparsed slack line: {line.strip()}")
        slacks.append(slack)
    if not slacks:
        raise FlowError(f"{source}: no timed path")
    return min(slacks)


def time_unit(text, source):
    for line in text.splitlines():
        match = TIME_UNIT.match(line)
        if match:
            return match.group(1)
    raise FlowError(f"{source}: no time unit")


def last_count(text, source, tag, pattern):
    counts = []
    for line in text.splitlines():
        if tag not in line:
            continue
        match = pattern.search(line.rstrip())
        if not match:
            raise FlowError(f"{source}: unparsed count: {line.strip()}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"{source}: no {tag} count")
    return counts[-1]


def route_violations(text, source):
    return (last_count(text, source, "DRT-0199", ROUTER_COUNT)
            + last_count(text, source, "ANT-0002", ANTENNA_COUNT))


def drc_items(text, source):
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"{source}: {error}") from None
    items = database.find("items")
    if database.tag != "report-database" or items is None:
        raise FlowError(f"{source}: not a KLayout report database")
    count = 0
    for item in items.findall("item"):
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not multiplicity.isdigit():
            raise FlowError(f"{source}: unparsed multiplicity: {multiplicity}")
        count += int(multiplicity)
    return count


def run_logged(command, log, work):
    with open(log, "w") as output:
        result = subprocess.run([str(part) for part in command], cwd=work, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")


def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in TOOLS:
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on the path")
    return Path(home)


def run_flow(home, work):
    # start clean, since make keeps any result that is newer than its inputs
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    (work / "make_tracks.tcl").write_text(TRACKS)
    (work / "fastroute.tcl").write_text(FASTROUTE)

    run_logged(["make", "-f", home / "Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                f"NUM_CORES={CORES}", "finish"], work / "flow.log", work)


def check_rules(home, work, gds):
    # density is judged on the whole chip after fill, so the block is checked without those rules
    report = work / "drc.lyrdb"
    report.unlink(missing_ok=True)
    run_logged(["klayout", "-zz", "-rd", f"in_gds={gds}", "-rd", f"report_file={report}",
                "-rd", "densityRules=false", "-rd", f"threads={CORES}",
                "-r", home / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc"],
               work / "drc.log", work)
    return drc_items(read_text(report), report)


def corner_slack(files, log):
    notices = [line.strip() for line in read_text(log).splitlines() if "[WARNING" in line or "[ERROR" in line]
    if notices:
        raise FlowError(f"{log}: {notices[0]}")
    unit = time_unit(read_text(files["units"]), files["units"])
    if unit != "1ns":
        raise FlowError(f"{files['units']}: time unit is {unit}, not 1ns")
    problems = read_text(files["setup_check"]).strip()
    if problems:
        raise FlowError(f"{files['setup_check']}: {problems.splitlines()[0]}")
    return worst_slack(read_text(files["paths"]), files["paths"])


def time_corner(home, work, results, corner, delay):
    files = {name: work / f"timing_{corner}_{name}.rpt" for name in ("units", "setup_check", "paths")}
    for path in files.values():
        path.unlink(missing_ok=True)
    script = work / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(library=home / "platforms" / PLATFORM / "lib" / LIBRARIES[corner],
                                    database=results / "6_final.odb", constraints=CONSTRAINTS,
                                    parasitics=results / "6_final.spef", delay=delay, **files))
    log = work / f"timing_{corner}.log"
    run_logged(["openroad", "-no_init", "-threads", "1", "-exit", script], log, work)
    return corner_slack(files, log)


def figures(work):
    home = flow_home()
    run_flow(home, work)

    results = work / "results" / PLATFORM / DESIGN / "base"
    route_log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
    violations = route_violations(read_text(route_log), route_log)
    violations += check_rules(home, work, results / "6_final.gds")

    # one corner a session
    setup = time_corner(home, work, results, "slow", "max")
    hold = time_corner(home, work, results, "fast", "min")
    return [("setup_slack_ns", f"{setup:.4f}"), ("hold_slack_ns", f"{hold:.4f}"), ("route_violations", violations)]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        results = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
