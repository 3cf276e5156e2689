import sys

import numpy as np

from measure.waveform import Parser, WaveformError, default_path, read, run

DEFAULT_FILES = {"lf": ["lf_low.txt", "lf_high.txt"], "bw": ["bw_low.txt", "bw_high.txt"]}


def crossing(first, second, level):
    (f1, m1), (f2, m2) = first, second
    fraction = (np.log(level) - np.log(m1)) / (np.log(m2) - np.log(m1))
    return np.exp(np.log(f1) + fraction * (np.log(f2) - np.log(f1)))


def corner(frequency, mag, ref, side):
    if not frequency[0] <= ref <= frequency[-1]:
        raise WaveformError(f"reference {ref:g} Hz lies outside the sweep "
                            f"({frequency[0]:g} to {frequency[-1]:g} Hz)")
    if frequency[0] <= 0 or np.any(mag <= 0):
        raise WaveformError("frequency and magnitude must be positive on a log scale")
    reference = np.interp(np.log(ref), np.log(frequency), mag)
    level = reference / np.sqrt(2)

    if side == "lf":
        below = frequency < ref
        points = list(zip(frequency[below], mag[below])) + [(ref, reference)]
        fallen = [index for index, (_, value) in enumerate(points) if value <= level]
        if not fallen:
            raise WaveformError(f"magnitude never falls to -3 dB below {ref:g} Hz")
        return crossing(points[fallen[-1]], points[fallen[-1] + 1], level)

    above = frequency > ref
    points = [(ref, reference)] + list(zip(frequency[above], mag[above]))
    fallen = [index for index, (_, value) in enumerate(points) if value <= level]
    if not fallen:
        raise WaveformError(f"magnitude never falls to -3 dB above {ref:g} Hz")
    return crossing(points[fallen[0] - 1], points[fallen[0]], level)


def figures(argv):
    parser = Parser(prog="measure.response")
    parser.add_argument("mode", choices=sorted(DEFAULT_FILES))
    parser.add_argument("files", nargs="*")
    parser.add_argument("--ref", type=float, default=100e6)
    options = parser.parse_args(argv)
    if options.ref <= 0:
        raise WaveformError("--ref must be positive")

    results = []
    for path in options.files or [default_path(name) for name in DEFAULT_FILES[options.mode]]:
        table = read(path, ["frequency", "mag"], min_rows=2)
        try:
            found = corner(table["frequency"], table["mag"], options.ref, options.mode)
        except WaveformError as error:
            raise WaveformError(f"{path}: {error}") from None
        if options.mode == "lf":
            results.append(("f_low_mhz", found / 1e6))
        else:
            results.append(("bw_ghz", found / 1e9))
    return results


def main(argv=None):
    return run("measure.response", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
