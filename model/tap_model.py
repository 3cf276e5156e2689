import math
from dataclasses import dataclass, fields

import numpy as np

WEIGHT_FULL_SCALE = 0.150
DATA_FULL_SCALE = {"low": 0.250, "high": 0.500}
RANGES = ("low", "high")
NOISE_BANDWIDTH = 1e9

# printed name, field, scale from the printed unit to SI
PRINTED = (("k_{range}", "k", 1.0),
           ("x_os_{range}", "x_os", 1.0),
           ("c_xxy_{range}", "c_xxy", 1.0),
           ("c_xyy_{range}", "c_xyy", 1.0),
           ("c_xyyy_{range}", "c_xyyy", 1.0),
           ("c_xxxy_{range}", "c_xxxy", 1.0),
           ("c_xxxyyy_{range}", "c_xxxyyy", 1.0),
           ("f_lf_{range}_mhz", "f_lf", 1e6),
           ("f_pole_{range}_ghz", "f_pole", 1e9),
           ("noise_{range}_nv", "noise_density", 1e-9),
           ("noise_total_{range}_uv", "noise_total", 1e-6))


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class TapRange:
    data_full_scale: float
    k: float
    x_os: float
    c_xxy: float
    c_xyy: float
    c_xyyy: float
    c_xxxy: float
    c_xxxyyy: float
    f_lf: float
    f_pole: float
    noise_density: float
    noise_total: float

    def __post_init__(self):
        for field in fields(self):
            if not math.isfinite(getattr(self, field.name)):
                raise ModelError(f"{field.name} is {getattr(self, field.name)}")
        if self.data_full_scale <= 0 or self.f_lf <= 0 or self.f_pole <= 0:
            raise ModelError("full scale and corners must be positive")
        if self.noise_density < 0 or self.noise_total < 0:
            raise ModelError("noise must not be negative")

    def polynomial(self, x, y):
        return self.k * ((x - self.x_os) * y
                         + self.c_xxy * x ** 2 * y
                         + self.c_xyy * x * y ** 2
                         + self.c_xyyy * x * y ** 3
                         + self.c_xxxy * x ** 3 * y
                         + self.c_xxxyyy * x ** 3 * y ** 3)

    def high_pass(self, frequency):
        s = 1j * np.asarray(frequency, dtype=float) / self.f_lf
        return s / (1 + s)

    def pole(self, frequency):
        return 1 / (1 + 1j * np.asarray(frequency, dtype=float) / self.f_pole)

    def output(self, time, x, y, rng=None):
        time = np.asarray(time, dtype=float)
        step = np.diff(time)
        if time.size < 2 or np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
            raise ModelError("the model's filters need a uniform, increasing time grid")
        dt = step.mean()
        data = high_pass_filter(np.asarray(y, dtype=float), self.f_lf, dt)
        product = self.polynomial(np.broadcast_to(x, data.shape), data)
        if rng is not None:
            product = product + rng.normal(0.0, self.noise_density * math.sqrt(0.5 / dt), data.shape)
        return low_pass_filter(product, self.f_pole, dt)

    def harmonics(self, x, amplitude, frequency):
        # sine of amplitude a: y^2 = a^2/2 (1 - cos 2wt), y^3 = a^3 (3 sin wt - sin 3wt)/4
        a = amplitude * abs(self.high_pass(frequency))
        cubic = self.c_xyyy * x + self.c_xxxyyy * x ** 3
        first = self.k * ((x - self.x_os + self.c_xxy * x ** 2 + self.c_xxxy * x ** 3) * a
                          + 0.75 * cubic * a ** 3)
        second = self.k * self.c_xyy * x * a ** 2 / 2
        third = self.k * cubic * a ** 3 / 4
        shaped = [abs(self.pole(order * frequency)) for order in (1, 2, 3)]
        return first * shaped[0], abs(second) * shaped[1], abs(third) * shaped[2]

    def hd2_dbc(self, x, amplitude, frequency):
        first, second, _ = self.harmonics(x, amplitude, frequency)
        return relative_db(second, first)

    def hd3_dbc(self, x, amplitude, frequency):
        first, _, third = self.harmonics(x, amplitude, frequency)
        return relative_db(third, first)

    def thd_dbc(self, x, amplitude, frequency):
        first, second, third = self.harmonics(x, amplitude, frequency)
        return relative_db(math.hypot(second, third), first)

    def gain(self, x, amplitude, frequency):
        # signed, in volts of output over volts of data
        first, _, _ = self.harmonics(x, amplitude, frequency)
        return first / (amplitude * self.data_full_scale)

    def weight_linearity_pct(self, weights, amplitude, frequency):
        weights = np.asarray(weights, dtype=float)
        gains = np.array([self.gain(x, amplitude, frequency) for x in weights])
        slope, offset = np.polyfit(weights, gains, 1)
        line = offset + slope * weights
        full_scale = max(abs(line[np.argmin(weights)]), abs(line[np.argmax(weights)]))
        return np.max(np.abs(gains - line)) / full_scale * 100, gains, line

    def full_scale_rms(self, frequency):
        return math.sqrt(sum(part ** 2 for part in self.harmonics(1.0, 1.0, frequency)) / 2)

    def white_noise_rms(self, bandwidth=NOISE_BANDWIDTH):
        # the white density behind the output pole, integrated from dc
        return self.noise_density * math.sqrt(self.f_pole * math.atan(bandwidth / self.f_pole))

    def dynamic_range_db(self, frequency):
        # the integrated total keeps the low-frequency noise that the white density leaves out
        if self.noise_total == 0:
            raise ModelError("no output noise to set a dynamic range against")
        return 20 * math.log10(self.full_scale_rms(frequency) / self.noise_total)


def relative_db(part, first):
    if first == 0:
        raise ModelError("no fundamental at this weight and amplitude")
    return 20 * math.log10(part / abs(first)) if part > 0 else -math.inf


def high_pass_filter(signal, corner, dt):
    # bilinear transform of s/(s + w), starting from rest
    b = math.pi * corner * dt
    result = np.empty_like(signal)
    previous_in, previous_out = signal[0], 0.0
    for n, value in enumerate(signal):
        previous_out = ((value - previous_in) + (1 - b) * previous_out) / (1 + b)
        previous_in = value
        result[n] = previous_out
    return result


def low_pass_filter(signal, corner, dt):
    # bilinear transform of w/(s + w), starting settled on the first sample
    a = math.pi * corner * dt
    result = np.empty_like(signal)
    previous_in, previous_out = signal[0], signal[0]
    for n, value in enumerate(signal):
        previous_out = (a * (value + previous_in) + (1 - a) * previous_out) / (1 + a)
        previous_in = value
        result[n] = previous_out
    return result


def fit_surface(x, y, out, group=None):
    x, y, out = (np.asarray(values, dtype=float).ravel() for values in (x, y, out))
    if not x.size == y.size == out.size:
        raise ModelError(f"surface columns differ in length ({x.size}, {y.size}, {out.size})")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y)) and np.all(np.isfinite(out))):
        raise ModelError("the surface holds a value that is not finite")

    # y, x y, x^2 y, x y^2, x y^3, x^3 y, x^3 y^3
    basis = np.column_stack([y, x * y, x ** 2 * y, x * y ** 2, x * y ** 3, x ** 3 * y, x ** 3 * y ** 3])

    # a constant for each group takes up output offsets, which the model leaves out
    if group is not None:
        group = np.asarray(group).ravel()
        if group.size != x.size:
            raise ModelError("the group column differs in length from the surface")
        for label in np.unique(group):
            members = group == label
            basis[members] -= basis[members].mean(axis=0)
            out = np.where(members, out - out[members].mean(), out)

    if x.size < 4 * basis.shape[1]:
        raise ModelError(f"{x.size} surface points are too few for {basis.shape[1]} terms")
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ModelError("the surface does not span the terms (too few weights or data levels?)")
    coefficients, *_ = np.linalg.lstsq(basis, out, rcond=None)
    p_y, k, p_xxy, p_xyy, p_xyyy, p_xxxy, p_xxxyyy = coefficients
    if k == 0:
        raise ModelError("the fitted gain is zero")

    residual = out - basis @ coefficients
    return {"k": k, "x_os": -p_y / k, "c_xxy": p_xxy / k, "c_xyy": p_xyy / k,
            "c_xyyy": p_xyyy / k, "c_xxxy": p_xxxy / k, "c_xxxyyy": p_xxxyyy / k,
            "residual_pct": math.sqrt(np.mean(residual ** 2)) / abs(k) * 100}


def figures(ranges):
    printed = []
    for name in RANGES:
        for pattern, field, scale in PRINTED:
            printed.append((pattern.format(range=name), getattr(ranges[name], field) / scale))
    return printed


def from_figures(values):
    ranges = {}
    for name in RANGES:
        found = {}
        for pattern, field, scale in PRINTED:
            key = pattern.format(range=name)
            if key not in values:
                raise ModelError(f"no parameter {key}")
            found[field] = values[key] * scale
        ranges[name] = TapRange(data_full_scale=DATA_FULL_SCALE[name], **found)
    return ranges
