"""Seeded white noise current for a transient run, as a sample file for ngspice's filesource."""

import math
from pathlib import Path

import numpy as np


class NoiseSourceError(Exception):
    pass


def sigma(density, step_ps):
    """Standard deviation of samples step_ps apart, linearly interpolated, whose one-sided density
    below 1 / step is the given one."""
    if not (density >= 0 and math.isfinite(density)):
        raise NoiseSourceError(f"a noise density of {density}")
    if not step_ps > 0:
        raise NoiseSourceError(f"a sample step of {step_ps} ps")
    return density / math.sqrt(2 * step_ps * 1e-12)


def samples(density, step_ps, count, seed):
    return np.random.default_rng(seed).standard_normal(count) * sigma(density, step_ps)


def write(path, density, step_ps, start_ps, stop_ps, seed):
    """Zero until start_ps, then a sample every step_ps to stop_ps; time in s (as integer ps) and current in A."""
    if not 0 <= start_ps < stop_ps:
        raise NoiseSourceError(f"noise from {start_ps} to {stop_ps} ps")
    first = int(math.ceil(start_ps / step_ps))
    last = int(math.ceil(stop_ps / step_ps))
    values = samples(density, step_ps, last - first, seed)
    lines = ["0 0"] if first > 0 else []
    lines.append(f"{first * step_ps:.3f}e-12 0")
    lines += [f"{index * step_ps:.3f}e-12 {value:.6e}" for index, value in zip(range(first + 1, last + 1), values)]
    Path(path).write_text("\n".join(lines) + "\n")
    return len(lines)
