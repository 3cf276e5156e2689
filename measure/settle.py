import sys

import numpy as np

from measure.waveform import Parser, WaveformError, default_path, read, run

CM_TOLERANCE = 10e-3
TAIL_TOLERANCE = 0.02


def last_violation(time, signal, final, tolerance):
    deviation = np.abs(signal - final)
    outside = np.flatnonzero(deviation > tolerance)
    if outside.size == 0:
        return -np.inf
    index = outside[-1]
    fraction = (deviation[index] - tolerance) / (deviation[index] - deviation[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_reach(time, signal, level):
    index = int(np.argmax(signal >= level))
    if index == 0:
        return time[0]
    fraction = (level - signal[index - 1]) / (signal[index] - signal[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def measure(time, vdd, outcm, itail, vbg, final_span):
    tail = time >= time[-1] - final_span
    if time[-1] - time[0] < final_span or np.count_nonzero(tail) < 2:
        raise WaveformError(f"record is too short for a final window of {final_span:.4g} s")
    final = {name: np.mean(signal[tail]) for name, signal in
             (("vdd", vdd), ("outcm", outcm), ("itail", itail), ("vbg", vbg))}
    tolerance = {"outcm": CM_TOLERANCE, "itail": TAIL_TOLERANCE * abs(final["itail"]), "vbg": CM_TOLERANCE}

    if final["vdd"] <= 0 or final["itail"] == 0:
        raise WaveformError("vdd or itail ends at zero")

    # the final window itself must meet every limit, or no settled value exists
    for name, signal in (("outcm", outcm), ("itail", itail), ("vbg", vbg)):
        spread = np.max(np.abs(signal[tail] - final[name]))
        if spread > tolerance[name]:
            raise WaveformError(f"{name} is still moving in the last {final_span:.4g} s "
                                f"({spread:.4g} from its mean, {tolerance[name]:.4g} allowed)")

    t90 = first_reach(time, vdd, 0.9 * final["vdd"])
    unsettled_until = max(last_violation(time, outcm, final["outcm"], tolerance["outcm"]),
                  last_violation(time, itail, final["itail"], tolerance["itail"]))
    bias_unsettled_until = last_violation(time, vbg, final["vbg"], tolerance["vbg"])
    return [("settle_us", max(unsettled_until - t90, 0.0) * 1e6),
            ("vbg_settle_us", max(bias_unsettled_until - t90, 0.0) * 1e6)]


def figures(argv):
    parser = Parser(prog="measure.settle")
    parser.add_argument("files", nargs="*")
    parser.add_argument("--final", type=float, default=200e-9)
    options = parser.parse_args(argv)
    if options.final <= 0:
        raise WaveformError("--final must be positive")

    # one record for each start condition of the gates
    paths = options.files or [default_path(name) for name in ("startup_zero.txt", "startup_vdd.txt")]
    results = []
    for path in paths:
        table = read(path, ["time", "vdd", "outcm", "itail", "vbg"], min_rows=3)
        try:
            results += measure(table["time"], table["vdd"], table["outcm"], table["itail"], table["vbg"],
                               options.final)
        except WaveformError as error:
            raise WaveformError(f"{path}: {error}") from None
    return results


def main(argv=None):
    return run("measure.settle", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
