import sys

import numpy as np

from measure.settle import last_violation
from measure.waveform import Parser, WaveformError, default_path, read, run

GATE_TOLERANCE = 2e-3
OUTPUT_TOLERANCE = 0.10
HELD_BEFORE = 20e-9


def crossing(time, level, rising):
    """first time the logic level crosses one half in the given direction"""
    high = level > 0.5
    edges = np.flatnonzero(high[1:] & ~high[:-1]) if rising else np.flatnonzero(~high[1:] & high[:-1])
    if edges.size == 0:
        raise WaveformError(f"no {'rising' if rising else 'falling'} edge found")
    index = edges[0]
    fraction = (0.5 - level[index]) / (level[index + 1] - level[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edges(time, enable, settle):
    """enable's rise and the first release of settle after it"""
    enabled = crossing(time, enable, rising=True)
    after = time > enabled
    return enabled, crossing(time[after], settle[after], rising=False)


def envelope(time, signal, period, points=50):
    """peak amplitude of a sine from its rms over the period that ends at each grid point"""
    grid = np.arange(time[0], time[-1], period / points)
    square = np.interp(grid, time, signal) ** 2
    running = np.convolve(square, np.ones(points) / points, mode="valid")
    return grid[points - 1:], np.sqrt(2 * running)


def peak(time, signal, period, points=50):
    """largest magnitude over the period that ends at each grid point"""
    grid = np.arange(time[0], time[-1], period / points)
    magnitude = np.abs(np.interp(grid, time, signal))
    windows = np.lib.stride_tricks.sliding_window_view(magnitude, points)
    return grid[points - 1:], windows.max(axis=1)


def gates(time, enable, settle, gate_p, gate_n, final_span):
    """enable's rise, the release, and the time after which both gates stay within the band about vbg"""
    enabled, release = edges(time, enable, settle)
    if time[-1] - release < 2 * final_span:
        raise WaveformError("the record ends too soon after settle is released")
    # held at vbg up to the release (read 20 ns before it, ahead of the settle edge's coupling), then kicked
    # by the reset switches' charge as they open
    index = np.searchsorted(time, release - HELD_BEFORE) - 1
    after = time > release
    held = [gate_p[index], gate_n[index], max(np.max(np.abs(gate_p[after])), np.max(np.abs(gate_n[after])))]

    # the release itself kicks the gates, so the band is judged to the end of the record
    tail = time >= time[-1] - final_span
    until = enabled
    for name, gate in (("gate_p", gate_p), ("gate_n", gate_n)):
        worst = np.max(np.abs(gate[tail]))
        if worst > GATE_TOLERANCE:
            raise WaveformError(f"{name} is still {worst * 1e3:.4g} mV from vbg in the last {final_span:.4g} s")
        until = max(until, last_violation(time, gate, 0.0, GATE_TOLERANCE))
    return enabled, release, until, held


def output(time, enable, settle, out, reference, period, final_span):
    """enable's rise, the release, and the time after which the output stays within the band about the reference's"""
    enabled, release = edges(time, enable, settle)
    if time[-1] - release < 2 * final_span:
        raise WaveformError("the record ends too soon after settle is released")

    # the reference tap must itself be settled over the last part of the record
    envelope_time, amplitude = envelope(time, reference, period)
    tail = envelope_time >= time[-1] - final_span
    final = np.mean(amplitude[tail])
    if final <= 0:
        raise WaveformError("no output from the reference tap at the end of the record")
    spread = np.max(np.abs(amplitude[tail] - final))
    if spread > 0.01 * final:
        raise WaveformError(f"the reference's amplitude still moves by {spread:.4g} V in the last {final_span:.4g} s")

    # the difference carries any error of gain, offset or phase; its peak over each period must stay in the band
    _, error = peak(time, out - reference, period)
    if np.max(error[tail]) > OUTPUT_TOLERANCE * final:
        raise WaveformError(f"the output still differs from the reference by {np.max(error[tail]):.4g} V "
                            f"in the last {final_span:.4g} s")
    until = last_violation(envelope_time, error, 0.0, OUTPUT_TOLERANCE * final)
    after = (envelope_time > release + period) & (envelope_time < release + 5 * period)
    return enabled, release, until, final, np.max(error[after])


def figures(argv):
    parser = Parser(prog="measure.wake")
    parser.add_argument("record", choices=("gates", "output"))
    parser.add_argument("file", nargs="?")
    parser.add_argument("--period", type=float, default=100e-9)
    parser.add_argument("--final", type=float, default=500e-9)
    options = parser.parse_args(argv)
    if options.period <= 0 or options.final <= 0:
        raise WaveformError("--period and --final must be positive")

    # tap_ctrl's events through d_cosim make ngspice solve some instants twice; the last is kept
    if options.record == "gates":
        path = options.file or default_path("wake_quiet.txt")
        table = read(path, ["time", "enable", "settle", "gate_p", "gate_n"], min_rows=10, repeats=True)
        try:
            enabled, release, until, held = gates(table["time"], table["enable"], table["settle"],
                                                        table["gate_p"], table["gate_n"], options.final)
        except WaveformError as error:
            raise WaveformError(f"{path}: {error}") from None
        return [("wake_us", (max(release, until) - enabled) * 1e6),
                ("release_us", (release - enabled) * 1e6),
                ("gates_us", max(until - enabled, 0.0) * 1e6),
                ("gate_p_held_mv", held[0] * 1e3),
                ("gate_n_held_mv", held[1] * 1e3),
                ("kick_mv", held[2] * 1e3)]

    path = options.file or default_path("wake_data.txt")
    table = read(path, ["time", "enable", "settle", "out", "reference"], min_rows=10, repeats=True)
    try:
        enabled, release, until, amplitude, kick = output(table["time"], table["enable"], table["settle"],
                                                          table["out"], table["reference"], options.period,
                                                          options.final)
    except WaveformError as error:
        raise WaveformError(f"{path}: {error}") from None
    return [("output_us", (max(release, until) - enabled) * 1e6),
            ("output_settled_us", max(until - enabled, 0.0) * 1e6),
            ("output_v", amplitude),
            ("error_after_release_pct", kick / amplitude * 100)]


def main(argv=None):
    return run("measure.wake", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
