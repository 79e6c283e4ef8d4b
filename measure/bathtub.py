"""Eye, BER bathtub and sensitivity of a long PRBS record, with Gaussian noise added to a noiseless eye."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.special import erfc, ndtri

from measure.eye import PHASE_STEP_PS, crossings, pick_centre
from measure.prbs import BIT_PS, LATENCY_MAX_PS, LEAD_IN_PS

BATHTUB_STEP_UI = 0.01
BER_TARGET = 1e-12
# log10 of a BER that underflows to zero
LOG_FLOOR = -300.0


class BathtubError(Exception):
    pass


@dataclass
class Pattern:
    """The bits of a record and the range of them that is judged."""
    bits: np.ndarray
    first: int
    last: int
    bit_ps: float = BIT_PS
    lead_in_ps: float = LEAD_IN_PS

    def __post_init__(self):
        self.bits = np.asarray(self.bits, dtype=int)
        if self.bits.ndim != 1 or not np.all((self.bits == 0) | (self.bits == 1)):
            raise BathtubError("the bits must be a list of 0 and 1")
        if not 1 <= self.first < self.last < len(self.bits):
            raise BathtubError(f"judged bits {self.first} to {self.last} do not lie inside {len(self.bits)} bits")
        if not np.any(self.bits[self.first:self.last + 1] != self.bits[self.first - 1:self.last]):
            raise BathtubError("the judged bits hold no transition")

    @property
    def judged(self):
        return np.arange(self.first, self.last + 1)

    def stop_ps(self, latency_max_ps=LATENCY_MAX_PS):
        """End of a record that covers the last judged bit at the largest latency searched."""
        return self.lead_in_ps + (self.last + 1) * self.bit_ps + latency_max_ps


def read_waveform(path, pattern, latency_max_ps=LATENCY_MAX_PS):
    """Time in ps and vdiff in V from a wrdata file with its header line, long enough for the pattern."""
    path = Path(path)
    if not path.is_file():
        raise BathtubError(f"no waveform {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise BathtubError(f"{path} is empty")
    header = lines[0].split()
    if len(header) != 2 or header[0].lower() != "time":
        raise BathtubError(f"{path}:1: expected a header 'time vdiff' (set wr_vecnames), got {lines[0].strip()[:60]!r}")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise BathtubError(f"{path}:{number}: expected two numbers (time, vdiff), got {line.strip()[:60]!r}") from None
        if not (math.isfinite(rows[-1][0]) and math.isfinite(rows[-1][1])):
            raise BathtubError(f"{path}:{number}: value is not finite")
    if len(rows) < 2:
        raise BathtubError(f"{path} holds no waveform after its header")

    data = np.array(rows)
    times, volts = data[:, 0] * 1e12, data[:, 1]
    if np.any(np.diff(times) < 0):
        raise BathtubError(f"{path}:{int(np.argmax(np.diff(times) < 0)) + 3}: time runs backwards")
    start = pattern.lead_in_ps + (pattern.first - 1) * pattern.bit_ps
    if times[0] > start:
        raise BathtubError(f"{path} starts at {times[0] / 1000:g} ns; the judged bits need it from {start / 1000:g} ns")
    if times[-1] < pattern.stop_ps(latency_max_ps):
        raise BathtubError(f"{path} ends at {times[-1] / 1000:g} ns; the judged bits need "
                           f"{pattern.stop_ps(latency_max_ps) / 1000:g} ns")
    return times, volts


# Noiseless eye

def sample_eye(times, volts, pattern, latencies):
    """Errors and opening (V) at each latency, sampling each judged bit at its centre; bit 1 is vdiff above 0 V."""
    judged = pattern.judged
    expected = pattern.bits[judged].astype(bool)
    centres = pattern.lead_in_ps + (judged + 0.5) * pattern.bit_ps
    samples = np.interp(latencies[:, None] + centres[None, :], times, volts)
    errors = np.count_nonzero((samples > 0) != expected[None, :], axis=1)
    opening = samples[:, expected].min(axis=1) - samples[:, ~expected].max(axis=1)
    return errors, opening


def jitter(instants, pattern, latency):
    """Peak-to-peak deviation (ps) of the judged crossings, their mean deviation, their count and the judged
    transitions left without one, which set the jitter to a whole bit."""
    nearest = np.rint((instants - pattern.lead_in_ps - latency) / pattern.bit_ps).astype(int)
    judged = (nearest >= pattern.first) & (nearest <= pattern.last)
    deviation = instants[judged] - (pattern.lead_in_ps + nearest[judged] * pattern.bit_ps + latency)

    index = pattern.judged
    transitions = index[pattern.bits[index] != pattern.bits[index - 1]]
    missing = int(np.count_nonzero(~np.isin(transitions, nearest[judged])))
    if missing or deviation.size == 0:
        return pattern.bit_ps, 0.0, int(deviation.size), max(missing, 1)
    return float(deviation.max() - deviation.min()), float(deviation.mean()), int(deviation.size), 0


def eye(times, volts, pattern, latency_max_ps=LATENCY_MAX_PS):
    """Bit errors, jitter and opening at the best latency, as measure.eye judges a PRBS7 bench."""
    latencies = np.arange(0.0, latency_max_ps + PHASE_STEP_PS / 2, PHASE_STEP_PS)
    errors, opening = sample_eye(times, volts, pattern, latencies)
    centre = pick_centre(errors, opening)
    latency = float(latencies[centre])
    instants, _ = crossings(times, volts)
    dj, mean_deviation, count, missing = jitter(instants, pattern, latency)
    return {
        "bit_errors": int(errors[centre]),
        "dj_ps": dj,
        "eye_mv": float(opening[centre]) * 1e3,
        "latency_ps": latency,
        "crossing_ps": latency + mean_deviation,
        "crossings": count,
        "missing_crossings": missing,
    }


# Gaussian noise on the noiseless eye

def q_function(x):
    """Tail probability of a unit Gaussian beyond x."""
    return 0.5 * erfc(np.asarray(x, dtype=float) / math.sqrt(2))


def q_inverse(probability):
    """x with q_function(x) equal to the probability."""
    probability = np.asarray(probability, dtype=float)
    if np.any((probability <= 0) | (probability >= 1)):
        raise BathtubError("a probability for the inverse Q function must lie strictly between 0 and 1")
    return -ndtri(probability)


def margins(times, volts, pattern, crossing_ps, phases):
    """Signed distance (V) of each judged bit from the 0 V threshold at each phase, in UI after the mean
    crossing; positive when the bit is decided right."""
    judged = pattern.judged
    instants = pattern.lead_in_ps + crossing_ps + (judged[None, :] + np.asarray(phases)[:, None]) * pattern.bit_ps
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise BathtubError(f"the phases need the waveform from {instants.min() / 1000:g} to "
                           f"{instants.max() / 1000:g} ns; it runs from {times[0] / 1000:g} to {times[-1] / 1000:g} ns")
    sign = np.where(pattern.bits[judged] == 1, 1.0, -1.0)
    return np.interp(instants, times, volts) * sign[None, :]


def bathtub(margin, sigma):
    """BER at each phase: the mean over the bits of Q(margin / sigma)."""
    if not (math.isfinite(sigma) and sigma > 0):
        raise BathtubError(f"a noise sigma of {sigma} V")
    margin = np.asarray(margin, dtype=float)
    if margin.ndim != 2 or margin.shape[1] == 0:
        raise BathtubError("margins must be phases by bits")
    return q_function(margin / sigma).mean(axis=1)


def log_ber(ber):
    with np.errstate(divide="ignore"):
        return np.maximum(np.log10(np.asarray(ber, dtype=float)), LOG_FLOOR)


def eye_width(phases, ber, target=BER_TARGET):
    """Width (UI) of the run of phases around the lowest BER where the BER is at most the target, each
    edge interpolated in log BER; zero when even the best phase misses it."""
    phases, ber = np.asarray(phases, dtype=float), np.asarray(ber, dtype=float)
    if phases.shape != ber.shape or phases.size < 2 or np.any(np.diff(phases) <= 0):
        raise BathtubError("phases must rise and pair with the BER values")
    if not np.all(np.isfinite(ber)) or np.any(ber < 0):
        raise BathtubError("a BER value is negative or not finite")
    best = int(np.argmin(ber))
    if ber[best] > target:
        return 0.0
    level, goal = log_ber(ber), math.log10(target)

    def edge(inside, outside):
        share = (goal - level[inside]) / (level[outside] - level[inside])
        return phases[inside] + share * (phases[outside] - phases[inside])

    left = best
    while left > 0 and ber[left - 1] <= target:
        left -= 1
    right = best
    while right < len(ber) - 1 and ber[right + 1] <= target:
        right += 1
    start = edge(left, left - 1) if left > 0 else phases[0]
    stop = edge(right, right + 1) if right < len(ber) - 1 else phases[-1]
    return float(stop - start)


def best_phase(phases, ber):
    """Phase of the lowest BER; the middle of a tie."""
    ber = np.asarray(ber, dtype=float)
    lowest = np.flatnonzero(ber <= ber.min())
    return float(np.asarray(phases)[lowest[len(lowest) // 2]]), float(ber.min())


# Sensitivity

def sensitivity(best_ber, low, high, steps, target=BER_TARGET):
    """Amplitude at which the best phase's BER reaches the target, by a fixed count of bisection steps
    between a low amplitude that misses it and a high one that meets it. best_ber(amplitude) runs the
    record. The estimate interpolates the equivalent Q linearly between the two ends of the last bracket."""
    if not 0 < low < high:
        raise BathtubError(f"a bracket of {low:g} to {high:g} is no bracket")
    if steps < 1:
        raise BathtubError(f"{steps} bisection steps")
    tried = []

    def run(amplitude):
        ber = float(best_ber(amplitude))
        if not math.isfinite(ber) or not 0 <= ber <= 1:
            raise BathtubError(f"a BER of {ber} at {amplitude:g}")
        tried.append((amplitude, ber))
        return ber

    if run(low) <= target:
        raise BathtubError(f"the low end {low:g} already meets a BER of {target:g}; start lower")
    if run(high) > target:
        raise BathtubError(f"the high end {high:g} misses a BER of {target:g}; start higher")
    low_ber, high_ber = tried[0][1], tried[1][1]

    for _ in range(steps):
        middle = (low + high) / 2
        ber = run(middle)
        if ber > target:
            low, low_ber = middle, ber
        else:
            high, high_ber = middle, ber

    goal = float(q_inverse(target))
    low_q = float(q_inverse(min(max(low_ber, 1e-300), 0.5)))
    high_q = float(q_inverse(max(high_ber, 1e-300)))
    if high_q > low_q:
        estimate = low + (goal - low_q) / (high_q - low_q) * (high - low)
    else:
        estimate = high
    return {"estimate": float(min(max(estimate, low), high)), "low": low, "high": high, "tried": tried}
