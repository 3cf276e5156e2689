import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("rtl") / "tap_ctrl.sv"
BENCHES = [("tap_ctrl_tb", "failures"), ("reset_tb", "unknown_outputs")]
FIGURE = re.compile(r"(\w+)\s*=\s*(.*)")
COUNT = re.compile(r"\d+")


class BenchError(Exception):
    pass


def figure(log, name):
    values = []
    for number, line in enumerate(log.splitlines(), 1):
        text = line.strip()
        match = FIGURE.fullmatch(text)
        if match is None:
            if text.startswith(name):
                raise BenchError(f"line {number} is garbled: '{text}'")
            continue
        if match[1] != name:
            raise BenchError(f"line {number} prints '{match[1]}' where only '{name}' is expected")
        if COUNT.fullmatch(match[2]) is None:
            raise BenchError(f"line {number}: '{match[2]}' is not a count")
        values.append(int(match[2]))
    if not values:
        raise BenchError(f"no line '{name} = N'")
    if len(values) > 1:
        raise BenchError(f"'{name}' is printed {len(values)} times")
    return values[0]


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the path")
    return path


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except OSError as error:
        raise BenchError(f"{command[0]} did not start: {error.strerror}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        tail = "\n".join(result.stdout.splitlines()[-5:])
        raise BenchError(f"{Path(command[0]).name} exits with {result.returncode} (log in {log})\n{tail}")
    return result.stdout


def simulate(bench, name, folder, iverilog, vvp):
    program = folder / f"{bench}.vvp"
    run([iverilog, "-g2012", "-o", str(program), str(DESIGN), str(Path("rtl") / "tb" / f"{bench}.sv")],
        folder / f"{bench}.compile.log")
    log = run([vvp, "-n", str(program)], folder / f"{bench}.log")
    if "cycle limit" in log:
        raise BenchError(f"{bench} stopped at its cycle limit")
    try:
        return figure(log, name)
    except BenchError as error:
        raise BenchError(f"{bench}: {error}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        iverilog = tool("iverilog")
        vvp = tool("vvp")
        folder.mkdir(parents=True, exist_ok=True)
        results = [(name, simulate(bench, name, folder.resolve(), iverilog, vvp)) for bench, name in BENCHES]
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"logic: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
