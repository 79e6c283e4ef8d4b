"""Eye, BER bathtub and sensitivity of a long PRBS record, with Gaussian noise added to a noiseless eye."""

import math

import numpy as np
from scipy.special import erfc, ndtri

from measure.eye import EyeError

BATHTUB_STEP_UI = 0.01
BER_TARGET = 1e-12
# log10 of a BER that underflows to zero
LOG_FLOOR = -300.0


# The bathtub's errors are the eye's, so a caller of both catches one class
BathtubError = EyeError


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
