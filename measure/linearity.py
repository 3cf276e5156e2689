import sys

import numpy as np

from measure.waveform import Parser, WaveformError, default_path, read, run, steady_windows

WEIGHT_STEPS = 9
POINTS_PER_PERIOD = 256


def phasor(time, signal, f0, start, periods):
    # fit on a uniform grid of whole periods, so harmonics and ngspice's uneven steps stay out
    grid = start + np.arange(periods * POINTS_PER_PERIOD) / (POINTS_PER_PERIOD * f0)
    phase = 2 * np.pi * f0 * (grid - start)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    (a, b, _), *_ = np.linalg.lstsq(basis, np.interp(grid, time, signal), rcond=None)
    return a - 1j * b


def weight_gains(time, vx, vy, out, f0, skip):
    period = 1 / f0
    levels, gains = [], []
    for window in steady_windows(time, vx, skip):
        start = time[window.start]
        periods = int((time[window.stop - 1] - start) / period)
        if periods < 1:
            continue
        data = phasor(time, vy, f0, start, periods)
        if data == 0:
            raise WaveformError(f"no data tone at {f0:g} Hz in the window at {start:.4g} s")
        levels.append(np.median(vx[window]))
        gains.append(phasor(time, out, f0, start, periods) / data)
    if len(levels) != WEIGHT_STEPS:
        raise WaveformError(f"{len(levels)} weight windows of a whole tone period, "
                            f"exactly {WEIGHT_STEPS} needed")
    levels, gains = np.array(levels), np.array(gains)

    # signed gain along the phase of the largest one, turned into the right half-plane
    # so that the sign is the path's own (true while its lag at f0 stays under 90 degrees)
    largest = gains[np.argmax(np.abs(gains))]
    if largest == 0:
        raise WaveformError("no output tone in any window")
    direction = largest / abs(largest)
    if direction.real < 0:
        direction = -direction
    return levels, np.real(gains * np.conj(direction))


def measure(time, vx, vy, out, f0, skip):
    levels, signed = weight_gains(time, vx, vy, out, f0, skip)
    slope, offset = np.polyfit(levels, signed, 1)
    line = offset + slope * levels
    full_scale = max(abs(offset + slope * levels.min()), abs(offset + slope * levels.max()))
    if full_scale == 0:
        raise WaveformError("the fitted gain line is zero at both weight ends")
    return [("deviation_pct", np.max(np.abs(signed - line)) / full_scale * 100),
            ("gain_min", signed[np.argmin(levels)]),
            ("gain_max", signed[np.argmax(levels)])]


def figures(argv):
    parser = Parser(prog="measure.linearity")
    parser.add_argument("file", nargs="?")
    parser.add_argument("--f0", type=float, default=100e6)
    parser.add_argument("--skip", type=float, default=20e-9)
    options = parser.parse_args(argv)
    if options.f0 <= 0:
        raise WaveformError("--f0 must be positive")

    path = options.file or default_path("linearity.txt")
    table = read(path, ["time", "vx", "vy", "out"], min_rows=10)
    try:
        return measure(table["time"], table["vx"], table["vy"], table["out"], options.f0, options.skip)
    except WaveformError as error:
        raise WaveformError(f"{path}: {error}") from None


def main(argv=None):
    return run("measure.linearity", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
