import sys

from measure.thd import thd_dbc
from measure.waveform import Parser, WaveformError, default_path, read, run

PHASES = (0, 90, 180, 270)


def figures(argv):
    parser = Parser(prog="measure.release")
    parser.add_argument("--f0", type=float, default=100e6)
    parser.add_argument("--periods", type=int, default=8)
    parser.add_argument("--folder")
    options = parser.parse_args(argv)

    def load(name):
        path = default_path(f"release_{name}.txt") if options.folder is None else f"{options.folder}/release_{name}.txt"
        table = read(path, ["time", "out"], min_rows=3)
        try:
            return thd_dbc(table["time"], table["out"], options.f0, options.periods)
        except WaveformError as error:
            raise WaveformError(f"{path}: {error}") from None

    undisturbed = load("none")
    results = [("thd_undisturbed_dbc", undisturbed)]
    for phase in PHASES:
        thd = load(phase)
        results += [("thd_release_dbc", thd), ("thd_change_db", thd - undisturbed)]
    return results


def main(argv=None):
    return run("measure.release", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
