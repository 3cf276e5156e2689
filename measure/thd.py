import sys

import numpy as np

from measure.waveform import Parser, WaveformError, default_path, read, run

POINTS_PER_PERIOD = 256
HARMONICS = range(2, 10)


def thd_dbc(time, out, f0, periods):
    span = periods / f0
    start = time[-1] - span
    if start < time[0]:
        raise WaveformError(f"record of {time[-1] - time[0]:.4g} s is shorter than "
                            f"{periods} periods of {f0:g} Hz")

    count = periods * POINTS_PER_PERIOD
    grid = start + np.arange(count) * (span / count)
    spectrum = np.fft.rfft(np.interp(grid, time, out))
    fundamental = abs(spectrum[periods])
    if fundamental <= 1e-12 * np.max(np.abs(spectrum)):
        raise WaveformError(f"no fundamental at {f0:g} Hz")
    distortion = sum(abs(spectrum[h * periods]) ** 2 for h in HARMONICS)
    return 10 * np.log10(distortion / fundamental ** 2)


def figures(argv):
    parser = Parser(prog="measure.thd")
    parser.add_argument("--low")
    parser.add_argument("--high")
    parser.add_argument("--f0", type=float, default=100e6)
    parser.add_argument("--periods", type=int, default=8)
    options = parser.parse_args(argv)
    if options.f0 <= 0 or options.periods < 1:
        raise WaveformError("--f0 and --periods must be positive")

    results = []
    for name, path in (("low", options.low), ("high", options.high)):
        path = path or default_path(f"thd_{name}.txt")
        table = read(path, ["time", "out"], min_rows=2)
        try:
            results.append((f"thd_{name}_dbc", thd_dbc(table["time"], table["out"],
                                                        options.f0, options.periods)))
        except WaveformError as error:
            raise WaveformError(f"{path}: {error}") from None
    return results


def main(argv=None):
    return run("measure.thd", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
