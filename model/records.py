import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from model import tap_model
from model.tap_model import RANGES, ModelError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
REFERENCE = 100e6
LINEARITY_STEPS = 41
BENCH_STEPS = 9
LINEARITY_AMPLITUDE = 0.5
AMPLITUDES = np.round(np.arange(1, 21) * 0.05, 2)

# coherent record of 512 periods of the 100 mhz tone, 128 samples each
SAMPLE_RATE = 12.8e9
SPECTRUM_POINTS = 2 ** 16
SPECTRUM_TOP = 1e9
SPECTRUM_SEED = 20


class RecordError(Exception):
    pass


def read_log(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: {error}") from None

    values, seen = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line)
        if not match:
            continue
        name, field = match.groups()
        if name in seen:
            raise RecordError(f"{path}: line {number}: {name} printed again (first on line {seen[name]})")
        seen[name] = number
        try:
            values[name] = float(field)
        except ValueError:
            values[name] = field
    return values, seen


def parameters(path):
    values, seen = read_log(path)
    needed = [pattern.format(range=name) for name in RANGES for pattern, _, _ in tap_model.PRINTED]
    for name in needed:
        if name not in values:
            raise RecordError(f"{path}: no parameter {name} (did the model bench run to its end?)")
        if isinstance(values[name], str) or not math.isfinite(values[name]):
            raise RecordError(f"{path}: line {seen[name]}: {name} is '{values[name]}', not a number")
    try:
        return tap_model.from_figures({name: values[name] for name in needed})
    except ModelError as error:
        raise RecordError(f"{path}: {error}") from None


def write_table(path, names, rows, source):
    with open(path, "w") as handle:
        handle.write(f"# model record from {source}\n")
        handle.write(",".join(names) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def linearity(ranges, folder, source):
    summary = []
    for name in RANGES:
        model = ranges[name]
        weights = np.linspace(-1, 1, LINEARITY_STEPS)
        deviation, gains, line = model.weight_linearity_pct(weights, LINEARITY_AMPLITUDE, REFERENCE)
        full_scale = max(abs(line[0]), abs(line[-1]))
        write_table(folder / f"linearity_{name}.csv", ["weight", "gain", "line", "deviation_pct"],
                    zip(weights, gains, line, (gains - line) / full_scale * 100), source)
        nine, _, _ = model.weight_linearity_pct(np.linspace(-1, 1, BENCH_STEPS), LINEARITY_AMPLITUDE, REFERENCE)
        summary += [(f"linearity_{name}_pct", deviation), (f"linearity_nine_{name}_pct", nine)]
    return summary


def thd(ranges, folder, source):
    summary = []
    for name in RANGES:
        model = ranges[name]
        rows = [(amplitude, model.hd2_dbc(1.0, amplitude, REFERENCE), model.hd3_dbc(1.0, amplitude, REFERENCE),
                 model.thd_dbc(1.0, amplitude, REFERENCE)) for amplitude in AMPLITUDES]
        write_table(folder / f"thd_{name}.csv", ["amplitude", "hd2_dbc", "hd3_dbc", "thd_dbc"], rows, source)
        summary += [(f"thd_full_scale_{name}_dbc", rows[-1][3]), (f"thd_half_scale_{name}_dbc", rows[9][3])]
    return summary


def spectrum(ranges, folder, source):
    summary = []
    periods = int(round(SPECTRUM_POINTS * REFERENCE / SAMPLE_RATE))
    for name in RANGES:
        model = ranges[name]

        # warm-up of five high-pass time constants, dropped before the transform
        warm_up = int(math.ceil(5 / (2 * math.pi * model.f_lf) * SAMPLE_RATE))
        time = np.arange(warm_up + SPECTRUM_POINTS) / SAMPLE_RATE
        data = np.sin(2 * np.pi * REFERENCE * time)
        out = model.output(time, 1.0, data, rng=np.random.default_rng(SPECTRUM_SEED))[warm_up:]

        window = np.fft.rfft(out) / (SPECTRUM_POINTS / 2)
        frequency = np.arange(window.size) * SAMPLE_RATE / SPECTRUM_POINTS
        fundamental = abs(window[periods])
        harmonic = [abs(window[order * periods]) for order in (2, 3)]
        top = int(SPECTRUM_TOP * SPECTRUM_POINTS / SAMPLE_RATE)
        level = 20 * np.log10(np.maximum(np.abs(window[1:top + 1]), 1e-300) / fundamental)
        write_table(folder / f"spectrum_{name}.csv", ["frequency_mhz", "level_dbc"],
                    zip(frequency[1:top + 1] / 1e6, level), source)

        # noise from the bins that hold no tone, to 1 ghz
        tones = {order * periods for order in (1, 2, 3)}
        others = np.array([index for index in range(1, top + 1) if index not in tones])
        noise = math.sqrt(np.sum(np.abs(window[others]) ** 2) / 2 * (top / others.size))
        spur = max(abs(window[index]) for index in others)
        summary += [(f"spectrum_hd2_{name}_dbc", 20 * math.log10(harmonic[0] / fundamental)),
                    (f"spectrum_hd3_{name}_dbc", 20 * math.log10(harmonic[1] / fundamental)),
                    (f"spectrum_white_noise_{name}_uv", noise * 1e6),
                    (f"white_noise_{name}_uv", model.white_noise_rms() * 1e6),
                    (f"spectrum_largest_other_bin_{name}_dbc", 20 * math.log10(spur / fundamental))]
    return summary


RECORDS = {"linearity": linearity, "thd": thd, "spectrum": spectrum}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.records")
    parser.add_argument("record", choices=sorted(RECORDS) + ["all"])
    parser.add_argument("--log", required=True, help="command log of a model bench run")
    parser.add_argument("--out", required=True, help="folder for the record files")
    options = parser.parse_args(argv)

    try:
        ranges = parameters(options.log)
        folder = Path(options.out)
        folder.mkdir(parents=True, exist_ok=True)
        chosen = sorted(RECORDS) if options.record == "all" else [options.record]
        summary = []
        for record in chosen:
            summary += RECORDS[record](ranges, folder, options.log)
        for name, value in summary:
            if not math.isfinite(value):
                raise RecordError(f"{name} came out as {value}")
    except (RecordError, ModelError, OSError) as error:
        print(f"model.records: {error}", file=sys.stderr)
        return 1

    lines = [f"{name} = {value:.6g}" for name, value in summary]
    (folder / f"{options.record}.txt").write_text(f"# model records from {options.log}\n" + "\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
