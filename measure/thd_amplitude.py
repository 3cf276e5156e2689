import sys

from measure.thd import thd_dbc
from measure.waveform import Parser, WaveformError, default_path, read, run

PERCENTS = (25, 50, 75, 100)


def figures(argv):
    parser = Parser(prog="measure.thd_amplitude")
    parser.add_argument("--folder")
    parser.add_argument("--f0", type=float, default=100e6)
    parser.add_argument("--periods", type=int, default=8)
    options = parser.parse_args(argv)

    results = []
    for name in ("low", "high"):
        for percent in PERCENTS:
            file = f"thd_{name}_{percent}.txt"
            path = f"{options.folder}/{file}" if options.folder else default_path(file)
            table = read(path, ["time", "out"], min_rows=2)
            try:
                value = thd_dbc(table["time"], table["out"], options.f0, options.periods)
            except WaveformError as error:
                raise WaveformError(f"{path}: {error}") from None
            results.append((f"thd_{name}_{percent}_dbc", value))
    return results


def main(argv=None):
    return run("measure.thd_amplitude", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
