import sys

import numpy as np

from measure.waveform import Parser, WaveformError, default_path, read, run, steady_windows

WEIGHT_FULL_SCALE = 0.150
DATA_FULL_SCALE = {0: 0.250, 1: 0.500}
RANGE_NAMES = {0: "low", 1: "high"}
DELAY_STEP = 2e-12
DELAYS = np.arange(0, 501) * DELAY_STEP


def fit(time, product, sample_time, out, tau):
    model = np.interp(sample_time - tau, time, product)
    k = np.dot(out, model) / np.dot(model, model)
    return k, model, np.sum((out - k * model) ** 2)


def fit_range(time, product, sample_time, out):
    residuals = np.array([fit(time, product, sample_time, out, tau)[2] for tau in DELAYS])
    best = int(np.argmin(residuals))
    tau = DELAYS[best]

    # parabola through the grid minimum and its neighbours
    if 0 < best < len(DELAYS) - 1:
        left, middle, right = residuals[best - 1:best + 2]
        curvature = left - 2 * middle + right
        if curvature > 0:
            shifted = tau + 0.5 * (left - right) / curvature * DELAY_STEP
            if fit(time, product, sample_time, out, shifted)[2] < middle:
                tau = shifted

    k, model, _ = fit(time, product, sample_time, out, tau)
    return k, tau, np.max(np.abs(out - k * model)) / abs(k) * 100


def measure(time, vx, vy, out, high, settle, skip):
    x = vx / WEIGHT_FULL_SCALE
    y = vy / np.where(high, DATA_FULL_SCALE[1], DATA_FULL_SCALE[0])
    product = x * y
    windows = steady_windows(time, vx, skip, settle=settle, group=high)

    results = {}
    for selected in (0, 1):
        name = RANGE_NAMES[selected]
        chosen = [window for window in windows if high[window.start] == selected]
        weights = np.array([np.median(x[window]) for window in chosen])
        if not chosen:
            raise WaveformError(f"no settled weight window in the {name} range")
        if len(chosen) < 3:
            raise WaveformError(f"{len(chosen)} weight windows in the {name} range, at least 3 needed")
        if not (weights.min() < -0.05 and np.abs(weights).min() < 0.05 and weights.max() > 0.05):
            raise WaveformError(f"the {name} range lacks a negative, a zero or a positive weight "
                                f"(x = {', '.join(f'{weight:.3f}' for weight in weights)})")

        index = np.concatenate([np.arange(len(time))[window] for window in chosen])
        if not np.any(product[index]):
            raise WaveformError(f"no data signal in the {name} range")
        k, tau, error = fit_range(time, product, time[index], out[index])
        if k == 0:
            raise WaveformError(f"no output in the {name} range")
        results[selected] = (k, tau, error)

    (k_low, tau_low, error_low), (k_high, tau_high, error_high) = results[0], results[1]
    return [("tap_error_pct", max(error_low, error_high)),
            ("k_low", k_low),
            ("k_high", k_high),
            ("k_ratio", k_high / k_low),
            ("delay_ps", max(tau_low, tau_high) * 1e12)]


def figures(argv):
    parser = Parser(prog="measure.tap")
    parser.add_argument("file", nargs="?")
    parser.add_argument("--skip", type=float, default=20e-9)
    options = parser.parse_args(argv)

    path = options.file or default_path("tap.txt")
    # range and settle come from tap_ctrl through d_cosim, whose events make ngspice solve some
    # instants twice; the last solution of each instant is kept
    table = read(path, ["time", "vx", "vy", "out", "range", "settle"], min_rows=10, repeats=True)
    try:
        return measure(table["time"], table["vx"], table["vy"], table["out"],
                       (table["range"] > 0.5).astype(int), table["settle"], options.skip)
    except WaveformError as error:
        raise WaveformError(f"{path}: {error}") from None


def main(argv=None):
    return run("measure.tap", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
