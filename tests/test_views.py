import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
LEF = ROOT / "build" / "views" / "tubular_tap.lef"
NETLIST = ROOT / "design" / "tubular_tap.spice"
SYMBOL = ROOT / "design" / "tubular_tap.sym"


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"{path}: no .subckt {name}")


def lef_pins(path, macro):
    text = path.read_text()
    body = re.search(rf"^MACRO {macro}\s*$(.*?)^END {macro}\s*$", text, re.M | re.S)
    if body is None:
        raise AssertionError(f"{path}: no MACRO {macro}")
    return re.findall(r"^\s*PIN (\S+)\s*$", body.group(1), re.M)


def pin_faults(pins, ports):
    faults = [f"pin {pin} is no port" for pin in pins if pin not in ports]
    faults += [f"port {port} has no pin" for port in ports if port not in pins]
    faults += [f"pin {pin} appears {pins.count(pin)} times" for pin in set(pins) if pins.count(pin) > 1]
    return faults


def test_lef_pins_are_the_ports():
    assert LEF.is_file(), f"{LEF} is missing: run make views"
    assert pin_faults(lef_pins(LEF, "tubular_tap"), subckt_ports(NETLIST, "tubular_tap")) == []


def test_lef_case_with_every_port_passes():
    assert pin_faults(lef_pins(CASES / "lef_pins_ok.lef", "tubular_tap"), subckt_ports(NETLIST, "tubular_tap")) == []


@pytest.mark.parametrize("case, fault", [("missing", "port iref has no pin"), ("extra", "pin gp is no port"),
                                         ("renamed", "pin settle_b is no port")])
def test_lef_case_with_a_wrong_pin_fails(case, fault):
    faults = pin_faults(lef_pins(CASES / f"lef_pins_{case}.lef", "tubular_tap"), subckt_ports(NETLIST, "tubular_tap"))
    assert fault in faults


def test_missing_lef_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        lef_pins(tmp_path / "tubular_tap.lef", "tubular_tap")


def test_symbol_pins_follow_the_netlist():
    pins = re.findall(r"^B 5 .*\{name=(\S+) dir=(?:in|out|inout)\}", SYMBOL.read_text(), re.M)
    assert pins == subckt_ports(NETLIST, "tubular_tap")


def test_pininfo_names_every_port():
    for path, name in ((NETLIST, "tubular_tap"), (ROOT / "design" / "gilbert_core.spice", "gilbert_core")):
        lines = path.read_text().splitlines()
        info = [line for line in lines if line.startswith("*.PININFO")]
        assert len(info) == 1, f"{path}: one *.PININFO line"
        entries = [entry.split(":") for entry in info[0].split()[1:]]
        assert [port for port, _ in entries] == subckt_ports(path, name)
        assert {direction for _, direction in entries} <= {"I", "O", "B"}
