import math
import os
import re
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy as np

from measure.response import corner
from measure.thd import thd_dbc
from measure.waveform import WaveformError, read, run, steady_windows
from model import tap_model
from model.tap_model import DATA_FULL_SCALE, RANGES, WEIGHT_FULL_SCALE, ModelError, TapRange

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
OSDI_MODELS = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")

# the surface is taken at the thd bench's own tone but at three quarters of full scale, so the full-scale
# thd is a prediction from the fit, and the transistors' rise of third harmonic with frequency and the
# common-mode loop's hold on the second harmonic (crossover 30 to 60 mhz) are the same in both
SURFACE_FREQUENCY = 100e6
SURFACE_FRACTION = 0.75
SURFACE_PERIODS = 2
WEIGHTS = np.linspace(-1, 1, 9)
WARM_UP = 20e-9
HOLD = 45e-9
RAMP = 1e-9
SKIP = 10e-9
POINTS_PER_PERIOD = 256

REFERENCE = 100e6
THD_PERIODS = 8
TROUBLE = re.compile(r"error|abort|too small|transient op started", re.IGNORECASE)


class BenchError(Exception):
    pass


def prologue(title, header, netlist):
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        ".include top.spice",
        f".include {ROOT / 'benches' / 'fixture.spice'}",
        ""])


def staircase(sign):
    points = [(0.0, WEIGHTS[0])]
    for index, (previous, level) in enumerate(zip(WEIGHTS[:-1], WEIGHTS[1:])):
        start = WARM_UP + (index + 1) * HOLD
        points += [(start, previous), (start + RAMP, level)]
    half = WEIGHT_FULL_SCALE / 2
    return " ".join(f"{at * 1e9:.4g}n {sign * half * level:.6g}" for at, level in points)


def surface_deck(name, header, netlist):
    high = RANGES.index(name)
    side = SURFACE_FRACTION * DATA_FULL_SCALE[name] / 2
    stop = WARM_UP + len(WEIGHTS) * HOLD
    return prologue(f"tubular-tap model surface, {name} range, three-quarter-scale data at nine weights",
                    header, netlist) + f"""\
.option method=gear reltol=1e-4

vsupply vdd 0 {{vdd}}
venable enable_drive vdd 0
vrange range_drive 0 {{{high}*vdd}}
vsettle settle_drive 0 0

vyps yps 0 sin({{vdd-0.3}} {side:g} {SURFACE_FREQUENCY:g})
vyns yns 0 sin({{vdd-0.3}} {-side:g} {SURFACE_FREQUENCY:g})

* weight staircase, nine steps
vxcm xcm 0 {{vdd-0.1}}
vxps xps xcm pwl({staircase(1)})
vxns xns xcm pwl({staircase(-1)})

.control
set wr_singlescale
set wr_vecnames
tran 50p {stop * 1e9:.6g}n
let vx = v(vxp) - v(vxn)
let vy = v(vyp) - v(vyn)
let out = v(outp) - v(outn)
wrdata surface_{name}.txt vx vy out
.endc
.end
"""


def response_deck(header, netlist):
    analyses = []
    for high, name in enumerate(RANGES):
        if high:
            analyses += ["", f"alterparam high = {high}", "reset"]
        analyses += [
            "ac dec 20 1k 20g",
            "let mag = mag(v(outp) - v(outn))",
            "let phase = cph(v(outp) - v(outn))",
            f"wrdata ac_{name}.txt mag phase",
            "noise v(outp,outn) vyps dec 20 1k 1g",
            f"setplot noise{2 * high + 1}",
            f"wrdata noise_{name}.txt onoise_spectrum"]
    control = "\n".join(analyses)
    return prologue("tubular-tap model response, data path and output noise at full weight, both ranges",
                    header, netlist) + f"""\

.param high=0
vsupply vdd 0 {{vdd}}
venable enable_drive vdd 0
vrange range_drive 0 {{high*vdd}}
vsettle settle_drive 0 0

vyps yps 0 dc {{vdd-0.3}} ac 0.5
vyns yns 0 dc {{vdd-0.3}} ac 0.5 180
vxps xps 0 {{vdd-0.1+0.075}}
vxns xns 0 {{vdd-0.1-0.075}}

.control
set wr_singlescale
set wr_vecnames
{control}
.endc
.end
"""


def thd_deck(header, netlist):
    side = DATA_FULL_SCALE["high"] / 2
    return prologue("tubular-tap model check, high-range thd at full-scale data and full weight",
                    header, netlist) + f"""\
.option method=gear reltol=1e-4

vsupply vdd 0 {{vdd}}
venable enable_drive vdd 0
vrange range_drive 0 {{vdd}}
vsettle settle_drive 0 0

vyps yps 0 sin({{vdd-0.3}} {side:g} {REFERENCE:g})
vyns yns 0 sin({{vdd-0.3}} {-side:g} {REFERENCE:g})
vxps xps 0 {{vdd-0.1+0.075}}
vxns xns 0 {{vdd-0.1-0.075}}

.control
set wr_singlescale
set wr_vecnames
tran 10p 100n
let out = v(outp) - v(outn)
wrdata thd_high.txt out
.endc
.end
"""


def top_level():
    # the block files' includes would bring back the core's schematic in place of its extraction
    lines = (ROOT / "design" / "tubular_tap.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def simulate(folder, deck, bench_name="model"):
    log = folder / (Path(deck).stem + ".log")
    started = clock.monotonic()
    with open(log, "w") as handle:
        code = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if code != 0:
        raise BenchError(f"ngspice exited with code {code} on {deck} (see {log})")
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    if trouble:
        raise BenchError(f"{deck}: {trouble[0]}")
    print(f"{bench_name}: {deck} ran in {clock.monotonic() - started:.1f} s", file=sys.stderr)


def surface(path, name, lag):
    table = read(path, ["time", "vx", "vy", "out"], min_rows=100)
    time = table["time"]
    period = 1 / SURFACE_FREQUENCY
    span = SURFACE_PERIODS * period
    points = SURFACE_PERIODS * POINTS_PER_PERIOD
    windows = steady_windows(time, table["vx"], SKIP)
    if len(windows) != len(WEIGHTS):
        raise BenchError(f"{path}: {len(windows)} weight windows, exactly {len(WEIGHTS)} needed")

    columns = {"x": [], "y": [], "out": [], "group": []}
    for index, window in enumerate(windows):
        weight = np.median(table["vx"][window]) / WEIGHT_FULL_SCALE
        if abs(weight - WEIGHTS[index]) > 0.01:
            raise BenchError(f"{path}: weight step {index + 1} sits at {weight:.4f} of full scale, "
                             f"not {WEIGHTS[index]:.4f}")
        # the output is read one linear lag later, so the fit sees only its nonlinear part
        end = time[window.stop - 1] - max(lag, 0.0)
        if end - span < time[window.start]:
            raise BenchError(f"{path}: weight step {index + 1} holds less than {SURFACE_PERIODS} data periods")
        grid = end - span + np.arange(points) * (span / points)
        columns["x"].append(np.full(grid.size, weight))
        columns["y"].append(np.interp(grid, time, table["vy"]) / DATA_FULL_SCALE[name])
        columns["out"].append(np.interp(grid + lag, time, table["out"]))
        columns["group"].append(np.full(grid.size, index))
    return {key: np.concatenate(values) for key, values in columns.items()}


def response(path):
    table = read(path, ["frequency", "mag", "phase"], min_rows=10)
    frequency = table["frequency"]
    try:
        f_lf = corner(frequency, table["mag"], REFERENCE, "lf")
        f_pole = corner(frequency, table["mag"], REFERENCE, "bw")
    except WaveformError as error:
        raise BenchError(f"{path}: {error}") from None

    # lag of the fundamental at the surface tone, taken modulo half a turn since k carries the sign
    phase = np.interp(math.log(SURFACE_FREQUENCY), np.log(frequency), table["phase"])
    phase = (phase + math.pi / 2) % math.pi - math.pi / 2
    lag = -phase / (2 * math.pi * SURFACE_FREQUENCY)
    if not 0 <= lag < 0.1 / SURFACE_FREQUENCY:
        raise BenchError(f"{path}: a lag of {lag * 1e12:.4g} ps at {SURFACE_FREQUENCY / 1e6:g} MHz "
                         "is no low-pass path")
    return f_lf, f_pole, lag


def noise(path):
    table = read(path, ["frequency", "onoise_spectrum"], min_rows=10)
    frequency, density = table["frequency"], table["onoise_spectrum"]
    if frequency[0] > 1e3 * 1.001 or frequency[-1] < tap_model.NOISE_BANDWIDTH * 0.999:
        raise BenchError(f"{path}: the sweep does not span 1 kHz to 1 GHz")
    if np.any(density <= 0):
        raise BenchError(f"{path}: a noise density that is not positive")
    at_reference = math.exp(np.interp(math.log(REFERENCE), np.log(frequency), np.log(density)))
    return at_reference, math.sqrt(power_law_integral(frequency, density ** 2))


def power_law_integral(frequency, spectrum):
    # the spectrum taken as a power of frequency between points, as .noise integrates it
    ratio = frequency[1:] / frequency[:-1]
    exponent = np.log(spectrum[1:] / spectrum[:-1]) / np.log(ratio) + 1
    flat = np.abs(exponent) < 1e-9
    safe = np.where(flat, 1.0, exponent)
    pieces = np.where(flat, spectrum[:-1] * frequency[:-1] * np.log(ratio),
                      spectrum[:-1] * frequency[:-1] * (ratio ** safe - 1) / safe)
    return float(np.sum(pieces))


def ahead_of_pole(fitted, f_pole):
    # the surface was read through the output pole, which the model applies once more at each harmonic
    def shaped(order):
        return abs(1 / (1 + 1j * order * SURFACE_FREQUENCY / f_pole))

    result = dict(fitted)
    result["k"] = fitted["k"] / shaped(1)
    result["c_xyy"] = fitted["c_xyy"] * shaped(1) / shaped(2)
    for term in ("c_xyyy", "c_xxxyyy"):
        result[term] = fitted[term] * shaped(1) / shaped(3)
    return result


def figures(folder):
    folder = Path(folder)
    ranges, extra = {}, {}
    for name in RANGES:
        f_lf, f_pole, lag = response(folder / f"ac_{name}.txt")
        points = surface(folder / f"surface_{name}.txt", name, lag)
        fitted = tap_model.fit_surface(points["x"], points["y"], points["out"], points["group"])
        fitted = ahead_of_pole(fitted, f_pole)
        density, total = noise(folder / f"noise_{name}.txt")
        residual = fitted.pop("residual_pct")

        # the model's white density sits ahead of its pole
        ahead = density * math.hypot(1, REFERENCE / f_pole)
        ranges[name] = TapRange(data_full_scale=DATA_FULL_SCALE[name], f_lf=f_lf, f_pole=f_pole,
                                noise_density=ahead, noise_total=total, **fitted)
        extra[name] = [(f"surface_residual_{name}_pct", residual),
                       (f"dr_{name}_db", ranges[name].dynamic_range_db(REFERENCE))]

    record = read(folder / "thd_high.txt", ["time", "out"], min_rows=100)
    transistor = thd_dbc(record["time"], record["out"], REFERENCE, THD_PERIODS)
    predicted = ranges["high"].thd_dbc(1.0, 1.0, REFERENCE)

    results = tap_model.figures(ranges)
    for name in RANGES:
        results += extra[name]
    results += [("thd_model_dbc", predicted),
                ("thd_transistor_dbc", transistor),
                ("thd_error_db", predicted - transistor)]
    return results


def environment():
    values = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value:
            raise BenchError(f"{key} is not set")
        values[key] = Path(value)
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[key].is_file():
            raise BenchError(f"{key} names {values[key]}, which is not a file")
    if not values["SIGNOFF_DIR"].is_dir():
        raise BenchError(f"SIGNOFF_DIR names {values['SIGNOFF_DIR']}, which is not a folder")
    return values["SIGNOFF_DIR"], values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"]


def spiceinit():
    """The bench's own ngspice start-up: one thread, and the kit's compiled device models under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.tech" / "ngspice" / "osdi"
    models = [folder / f"{name}.osdi" for name in OSDI_MODELS]
    for model in models:
        if not model.is_file():
            raise BenchError(f"the kit's device model {model} is not a file")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {model}" for model in models]) + "\n"


def simulated_figures(argv):
    try:
        folder, header, netlist = environment()
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "top.spice").write_text(top_level())
        decks = {f"surface_{name}.sp": surface_deck(name, header, netlist) for name in RANGES}
        decks["response.sp"] = response_deck(header, netlist)
        decks["thd.sp"] = thd_deck(header, netlist)
        for deck, text in decks.items():
            (folder / deck).write_text(text)
            simulate(folder, deck)
        return figures(folder)
    except (BenchError, WaveformError, ModelError, OSError) as error:
        # signoff reads "name = value" from this log too, so a quoted ngspice line must not look like one
        raise WaveformError(str(error).replace(" = ", "=")) from None


def main(argv=None):
    return run("model", simulated_figures, argv)


if __name__ == "__main__":
    sys.exit(main())
