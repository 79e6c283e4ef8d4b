"""Parameters of the behavioural model from the transistors' responses."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, least_squares

REFERENCE_HZ = 100e6
# the fit runs from the reference to this multiple of the -3 dB frequency
SPAN = 1.5
MIN_POINTS = 20

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class FitError(Exception):
    pass


@dataclass
class TwoPole:
    zt: float
    f0: float
    q: float
    rms_db: float

    def poles(self):
        """The two poles in Hz: real ones for q at or below 0.5, else the magnitude of the pair twice."""
        if self.q <= 0.5:
            root = math.sqrt(1 - 4 * self.q * self.q)
            return tuple(sorted((self.f0 / (2 * self.q) * (1 - root), self.f0 / (2 * self.q) * (1 + root))))
        return (self.f0, self.f0)


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise FitError(f"'{text}' is not a SPICE number")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def read_response(path):
    """Frequency and complex response from ngspice's wrdata: a header, then frequency, real, imaginary."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"no response at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[0].split()[0].lower().startswith("freq"):
        raise FitError(f"{path}: no header line with the frequency")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 3:
            raise FitError(f"{path}:{number}: {len(fields)} columns, not frequency, real, imaginary")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FitError(f"{path}:{number}: cannot read '{line.strip()}'") from None
    data = np.array(rows).reshape(-1, 3)
    if len(data) < MIN_POINTS:
        raise FitError(f"{path}: {len(data)} points, too few for a fit")
    if not np.all(np.isfinite(data)):
        raise FitError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise FitError(f"{path}: frequencies do not rise")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def two_pole(freq, f0, q):
    x = np.asarray(freq) / f0
    return 1 / (1 - x * x + 1j * x / q)


def input_network(freq, cpd, rpd, rin):
    """Current into the model's input over the photodiode's current."""
    return 1 / (1 + 2j * math.pi * np.asarray(freq) * cpd * (rpd + rin))


def at(freq, response, target):
    if not freq[0] <= target <= freq[-1]:
        raise FitError(f"{target:.4g} Hz lies outside the response, {freq[0]:.4g} to {freq[-1]:.4g} Hz")
    logf = np.log(freq)
    return np.interp(math.log(target), logf, response.real) + 1j * np.interp(math.log(target), logf, response.imag)


def bandwidth(freq, response, reference=REFERENCE_HZ):
    """First -3 dB crossing above the reference, interpolated in log frequency."""
    level = 20 * np.log10(np.abs(response)) - 20 * math.log10(abs(at(freq, response, reference)))
    above = np.nonzero(freq > reference)[0]
    for index in above:
        if level[index] < -3:
            if index == 0 or freq[index - 1] < reference:
                raise FitError("the response is already 3 dB down at the reference")
            low, high = level[index - 1], level[index]
            share = (-3 - low) / (high - low)
            return math.exp(math.log(freq[index - 1]) + share * (math.log(freq[index]) - math.log(freq[index - 1])))
    raise FitError("the response never falls 3 dB below its reference value")


def fit_two_pole(freq, response, reference=REFERENCE_HZ, span=SPAN):
    """Midband transimpedance (signed, from the reference's real part), natural frequency and q,
    fitted to the magnitude in dB from the reference to span times the -3 dB frequency."""
    freq, response = np.asarray(freq, float), np.asarray(response, complex)
    middle = at(freq, response, reference)
    if abs(middle) == 0:
        raise FitError("the response is zero at the reference")
    zt = math.copysign(abs(middle), middle.real)
    bw = bandwidth(freq, response, reference)
    band = (freq >= reference) & (freq <= span * bw)
    if np.count_nonzero(band) < MIN_POINTS // 2:
        raise FitError(f"{np.count_nonzero(band)} points between {reference:.3g} Hz and {span * bw:.3g} Hz")
    target = 20 * np.log10(np.abs(response[band] / zt))

    def error(x):
        return 20 * np.log10(np.abs(two_pole(freq[band], math.exp(x[0]), math.exp(x[1])))) - target

    result = least_squares(error, [math.log(bw), math.log(0.7)], x_scale=[1.0, 1.0])
    if not result.success:
        raise FitError(f"the two-pole fit did not converge: {result.message}")
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    return TwoPole(zt, math.exp(result.x[0]), math.exp(result.x[1]), rms)


def loop_gain(ocl_gain_db):
    """The offset loop's DC gain T0 from the drop 20 log(1 + T0) of the closed loop at DC."""
    gain = 10 ** (ocl_gain_db / 20) - 1
    if gain <= 0.5:
        raise FitError(f"a loop drop of {ocl_gain_db:.3g} dB is no working offset loop")
    return gain


def limit(zt, step, half_swing):
    """vlim of vlim * tanh(zt * step / vlim), the model's output limiting, from the half swing
    seen for an input step well into overload."""
    linear = abs(zt * step)
    if not 0 < half_swing < linear:
        raise FitError(f"a half swing of {half_swing:.4g} V for a linear {linear:.4g} V shows no limiting")
    return brentq(lambda vlim: vlim * math.tanh(linear / vlim) - half_swing, half_swing, 1e3 * linear)


def noise_density(irn, f0, q, start=7e3, stop=7e9, points=2000):
    """White input noise density that gives the integrated noise irn through the two poles, from
    start to stop, as the noise bench integrates it."""
    if irn <= 0:
        raise FitError(f"an input noise of {irn:.4g} A")
    freq = np.geomspace(start, stop, points)
    power = np.abs(two_pole(freq, f0, q)) ** 2
    return irn / math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq))))
