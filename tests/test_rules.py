import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV, CONT, PSD, NWELL, IND = (1, 0), (6, 0), (14, 0), (31, 0), (27, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), "TM2": (134, 0)}
NUMBER = r"(-?\d+\.\d+)"
VIOLATION = re.compile(rf"^(\S+) (\S+) \({NUMBER}, {NUMBER}\) to \({NUMBER}, {NUMBER}\) um: (.*)$")


def ptap(left, bottom=0):
    box = (left, bottom, left + 1, bottom + 1)
    return [(ACTIV, box), (PSD, (left - 0.2, bottom - 0.2, left + 1.2, bottom + 1.2)),
            (CONT, (left + 0.4, bottom + 0.4, left + 0.56, bottom + 0.56))]


def draw(tmp_path, shapes, name="case.gds"):
    layout = db.Layout()
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = tmp_path / name
    layout.write(str(path))
    return path


def check(capsys, path, *options):
    code = rules.main([str(path), *options])
    out = capsys.readouterr().out.splitlines()
    violations = [VIOLATION.match(line) for line in out if VIOLATION.match(line)]
    count = int(re.fullmatch(r"rules: (\d+) violations?", out[-1]).group(1))
    assert count == len(violations)
    assert (code == 0) == (count == 0)
    return [(match.group(1), match.group(2), tuple(float(match.group(i)) for i in range(3, 7)))
            for match in violations]


def near(box, expected, tolerance=0.002):
    return all(abs(value - target) <= tolerance for value, target in zip(box, expected))


@pytest.mark.parametrize("right, far", [(20.9, False), (21.1, True)])
def test_latchup_distance(tmp_path, capsys, right, far):
    # N+ strip from x = 2 um
    found = check(capsys, draw(tmp_path, ptap(0) + [(ACTIV, (2, 0, right, 1))]))
    if not far:
        assert found == []
        return
    assert [(rule, layer) for rule, layer, _ in found] == [("LU.b", "Activ")]
    assert near(found[0][2], (21.0, 0.0, 21.1, 1.0))


def test_latchup_ties(tmp_path, capsys):
    # p+ in NWell and an uncontacted ptap are no ties; N+ in NWell needs none
    shapes = [(ACTIV, (0, 0, 1, 1)), (PSD, (0, 0, 1, 1)), (CONT, (0.4, 0.4, 0.56, 0.56)), (NWELL, (-1, -1, 2, 2)),
              (ACTIV, (0, 5, 1, 6)), (PSD, (0, 5, 1, 6)),
              (ACTIV, (10, 0, 11, 1)), (ACTIV, (60, 0, 61, 1)), (NWELL, (59, -1, 62, 2))]
    found = check(capsys, draw(tmp_path, shapes))
    assert [(rule, layer) for rule, layer, _ in found] == [("LU.b", "Activ")]
    assert near(found[0][2], (10, 0, 11, 1))

    assert check(capsys, draw(tmp_path, shapes + ptap(25))) == []


MINIMUM_SPACE = {1: 0.22} | {metal: 0.24 for metal in range(2, 6)}


@pytest.mark.parametrize("metal, width, space, run, rule", [
    (1, 0.5, 0.22, 5, None),
    (1, 0.5, 0.21, 5, "M1.e"),
    (1, 0.3, 0.21, 5, None),
    (1, 0.5, 0.21, 1.0, None),
    (1, 0.5, 0.21, 1.2, "M1.e"),
    (2, 0.39, 0.23, 5, None),
    (2, 0.5, 0.24, 5, None),
    *[(metal, 0.5, 0.23, 5, f"M{metal}.e") for metal in range(2, 6)],
])
def test_wide_metal(tmp_path, capsys, metal, width, space, run, rule):
    # wide line and neighbour
    shapes = [(METAL[metal], (0, 0, width, 5)), (METAL[metal], (width + space, 0, width + space + 0.2, run))]
    found = check(capsys, draw(tmp_path, shapes))
    if rule is None:
        assert found == []
        return
    assert [found_rule for found_rule, _, _ in found] == [rule]
    assert found[0][1] == f"Metal{metal}"

    # the euclidean marker runs on along the wide edge past a shorter neighbour
    limit = MINIMUM_SPACE[metal]
    top = run if run == 5 else run + math.sqrt(limit ** 2 - space ** 2)
    assert near(found[0][2], (width, 0, width + space, top))


@pytest.mark.parametrize("space, height, rules_found", [
    (0.5, 20, ["M1.f"]), (0.6, 20, []), (0.5, 10, []), (0.21, 20, ["M1.e", "M1.f"])])
def test_wide_metal_ten_um(tmp_path, capsys, space, height, rules_found):
    plates = [(METAL[1], (0, 0, 12, height)), (METAL[1], (12 + space, 0, 24 + space, height))]
    found = check(capsys, draw(tmp_path, plates))
    assert sorted(rule for rule, _, _ in found) == rules_found
    for _, layer, box in found:
        assert layer == "Metal1"
        assert near(box, (12, 0, 12 + space, height))


@pytest.mark.parametrize("space, run, inductor, flagged", [
    (4, 60, False, True), (5, 60, False, False), (4, 50, False, False), (4, 60, True, False)])
def test_topmetal2(tmp_path, capsys, space, run, inductor, flagged):
    shapes = [(METAL["TM2"], (0, 0, 6, 60)), (METAL["TM2"], (6 + space, 0, 8 + space, run))]
    if inductor:
        shapes.append((IND, (-1, -1, 7, 61)))
    found = check(capsys, draw(tmp_path, shapes))
    if not flagged:
        assert found == []
        return
    assert [(rule, layer) for rule, layer, _ in found] == [("TM2.bR", "TopMetal2")]
    assert near(found[0][2], (6, 0, 6 + space, run))


def fails(capsys, path, *options, message):
    assert rules.main([str(path), *options]) == 2
    captured = capsys.readouterr()
    assert "violation" not in captured.out
    assert message in captured.err


def test_unusable_input(tmp_path, capsys):
    # unreadable files
    fails(capsys, tmp_path / "missing.gds", message="no such file")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    fails(capsys, garbled, message="not a readable GDS")
    whole = draw(tmp_path, ptap(0), "whole.gds").read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[:len(whole) // 2])
    fails(capsys, truncated, message="not a readable GDS")

    # empty, missing or ambiguous cells
    layout = db.Layout()
    layout.create_cell("EMPTY")
    layout.write(str(tmp_path / "empty.gds"))
    fails(capsys, tmp_path / "empty.gds", message="is empty")
    fails(capsys, draw(tmp_path, ptap(0)), "--cell", "OTHER", message="no cell named OTHER")
    fails(capsys, draw(tmp_path, [((63, 0), (0, 0, 1, 1))]), message="no shape on Activ")

    layout = db.Layout()
    for name in ("LEFT", "RIGHT"):
        layout.create_cell(name).shapes(layout.layer(*METAL[1])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "two.gds"))
    fails(capsys, tmp_path / "two.gds", message="2 top cells")
    assert check(capsys, tmp_path / "two.gds", "--cell", "LEFT") == []


def test_command_line(tmp_path):
    python = os.environ.get("PYTHON_EXE", sys.executable)

    def run(path):
        return subprocess.run([python, str(SCRIPT), str(path)], capture_output=True, text=True)

    # clean, violating, unusable
    clean = run(draw(tmp_path, ptap(0) + [(ACTIV, (2, 0, 10, 1))], "clean.gds"))
    assert clean.returncode == 0 and clean.stdout.endswith("rules: 0 violations\n")
    violating = run(draw(tmp_path, [(METAL[1], (0, 0, 0.5, 5)), (METAL[1], (0.71, 0, 0.91, 5))], "violating.gds"))
    assert violating.returncode == 1 and "M1.e Metal1" in violating.stdout
    missing = run(tmp_path / "missing.gds")
    assert missing.returncode != 0 and "no such file" in missing.stderr
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    unreadable = run(garbled)
    assert unreadable.returncode != 0 and "not a readable GDS" in unreadable.stderr
