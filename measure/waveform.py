import argparse
import math
import os
import sys

import numpy as np


class WaveformError(Exception):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read(path, columns, min_rows=2, repeats=False):
    """The named columns of an ngspice wrdata file, the first being the scale (time or frequency).

    The scale must increase. With repeats=True a row whose scale equals the row before it is taken as
    the simulator solving the same instant again, as ngspice does where an event-driven (XSPICE)
    output changes at an analog time point, and only the last row of the instant is kept.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise WaveformError(f"{path}: not a text file") from None
    except OSError as error:
        raise WaveformError(f"{path}: {error.strerror}") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip() and not line.lstrip().startswith("#")]
    if not lines:
        raise WaveformError(f"{path}: empty file")
    if not text.endswith("\n"):
        raise WaveformError(f"{path}: line {lines[-1][0]} ends without a newline (truncated file?)")

    # header
    _, names = lines[0]
    if all(_is_number(name) for name in names):
        raise WaveformError(f"{path}: no header line of column names")
    for name in columns:
        if name not in names:
            raise WaveformError(f"{path}: no column '{name}' (the header has {' '.join(names)})")
        if names.count(name) > 1:
            raise WaveformError(f"{path}: column '{name}' appears more than once (a complex vector?)")

    # rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(names):
            raise WaveformError(f"{path}: line {number} has {len(fields)} fields where the header has "
                                f"{len(names)} (truncated file?)")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            junk = next(field for field in fields if not _is_number(field))
            raise WaveformError(f"{path}: line {number}: '{junk}' is not a number") from None
    if len(rows) < min_rows:
        raise WaveformError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    numbers = [number for number, _ in lines[1:]]

    data = np.array(rows)
    table = {}
    for name in columns:
        values = data[:, names.index(name)]
        bad = np.flatnonzero(~np.isfinite(values))
        if bad.size:
            raise WaveformError(f"{path}: line {numbers[bad[0]]}: {name} is {values[bad[0]]}")
        table[name] = values

    scale = table[columns[0]]
    if repeats:
        last_of_instant = np.append(np.diff(scale) != 0, True)
        table = {name: values[last_of_instant] for name, values in table.items()}
        numbers = [number for number, keep in zip(numbers, last_of_instant) if keep]
        scale = table[columns[0]]
    stalls = np.flatnonzero(np.diff(scale) <= 0)
    if stalls.size:
        index = stalls[0]
        raise WaveformError(f"{path}: line {numbers[index + 1]}: {columns[0]} does not increase "
                            f"({scale[index]:.9g} then {scale[index + 1]:.9g})")
    return table


def steady_windows(time, level, skip, settle=None, group=None, tolerance=2e-3):
    count = len(time)
    values = level.tolist()
    usable = [True] * count if settle is None else (settle < 0.5).tolist()
    groups = [0] * count if group is None else group.tolist()

    # split from the end, since a settled level is held until the next step
    spans = []
    stop = count
    while stop > 0:
        if not usable[stop - 1]:
            stop -= 1
            continue
        anchor = values[stop - 1]
        start = stop - 1
        while (start > 0 and usable[start - 1] and groups[start - 1] == groups[stop - 1]
               and abs(values[start - 1] - anchor) <= tolerance):
            start -= 1
        spans.append((start, stop))
        stop = start

    windows = []
    for start, stop in reversed(spans):
        median = np.median(level[start:stop])
        while start < stop and abs(level[start] - median) > tolerance:
            start += 1
        while stop > start and abs(level[stop - 1] - median) > tolerance:
            stop -= 1
        if stop - start < 2:
            continue
        first = start + int(np.searchsorted(time[start:stop], time[start] + skip))
        if stop - first >= 2:
            windows.append(slice(first, stop))
    return windows


def default_path(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError(f"no file given and SIGNOFF_DIR is not set (looking for {name})")
    return os.path.join(folder, name)


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise WaveformError(message)


def run(program, figures, argv):
    try:
        results = figures(sys.argv[1:] if argv is None else argv)
        for name, value in results:
            if not math.isfinite(value):
                raise WaveformError(f"{name} came out as {value}")
    except WaveformError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0
