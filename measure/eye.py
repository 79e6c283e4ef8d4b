"""Eye of a PRBS bench from $SIGNOFF_DIR/eye.txt: bit errors, jitter and opening at 0 V."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from measure.prbs import BIT_PS, JUDGED_FIRST, JUDGED_LAST, LATENCY_MAX_PS, LEAD_IN_PS, STOP_PS, bit_pattern

FILE_NAME = "eye.txt"
PHASE_STEP_PS = 0.5
TIE_VOLTS = 1e-6


class EyeError(Exception):
    pass


def read_waveform(path):
    """Time in ps and vdiff in V from a wrdata file with its header line."""
    path = Path(path)
    if not path.is_file():
        raise EyeError(f"no waveform {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise EyeError(f"{path} is empty")

    header = lines[0].split()
    if len(header) != 2 or header[0].lower() != "time":
        raise EyeError(f"{path}:1: expected a header 'time vdiff' (set wr_vecnames), got {lines[0].strip()[:60]!r}")

    times, volts = [], []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            time, value = float(words[0]), float(words[1])
        except ValueError:
            raise EyeError(f"{path}:{number}: expected two numbers (time, vdiff), got {line.strip()[:60]!r}") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise EyeError(f"{path}:{number}: value is not finite")
        times.append(time)
        volts.append(value)

    if len(times) < 2:
        raise EyeError(f"{path} holds no waveform after its header")
    times = np.array(times) * 1e12
    volts = np.array(volts)
    if np.any(np.diff(times) < 0):
        step = int(np.argmax(np.diff(times) < 0)) + 3
        raise EyeError(f"{path}:{step}: time runs backwards")
    start = LEAD_IN_PS + (JUDGED_FIRST - 1) * BIT_PS
    if times[0] > start:
        raise EyeError(f"{path} starts at {times[0] / 1000:g} ns; the judged bits need it from {start / 1000:g} ns")
    if times[-1] < STOP_PS:
        raise EyeError(f"{path} ends at {times[-1] / 1000:g} ns; the judged bits need {STOP_PS / 1000:g} ns")
    return times, volts


def crossings(times, volts):
    """Times (ps) and directions (+1 rising, -1 falling) where vdiff passes 0 V."""
    high = volts > 0
    where = np.nonzero(high[1:] != high[:-1])[0]
    before, after = where, where + 1
    fraction = (0 - volts[before]) / (volts[after] - volts[before])
    instants = times[before] + fraction * (times[after] - times[before])
    directions = np.where(high[after], 1, -1)
    return instants, directions


def sample_eye(times, volts, bits, latencies):
    """Errors and opening (V) at each latency, sampling each judged bit at its centre."""
    # Bit 1 is vdiff above 0 V, as the design fixes it; the other sign is never tried.
    judged = np.arange(JUDGED_FIRST, JUDGED_LAST + 1)
    expected = bits[judged].astype(bool)
    centres = LEAD_IN_PS + (judged + 0.5) * BIT_PS
    samples = np.interp(latencies[:, None] + centres[None, :], times, volts)
    decided = samples > 0
    errors = np.count_nonzero(decided != expected[None, :], axis=1)
    opening = samples[:, expected].min(axis=1) - samples[:, ~expected].max(axis=1)
    return errors, opening


def pick_centre(errors, opening):
    """Index of the fewest errors, then the widest eye; the middle of a flat top."""
    # With an open eye the two orders agree; with a closed one we report the fewest errors.
    fewest = errors == errors.min()
    best = opening[fewest].max()
    tied = fewest & (opening >= best - TIE_VOLTS)
    runs, start = [], None
    for index, flag in enumerate(list(tied) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            runs.append((index - start, start, index - 1))
            start = None
    _, first, last = max(runs)
    return (first + last) // 2


def jitter(instants, bits, latency):
    """Peak-to-peak deviation (ps) of the judged crossings, their count, and judged transitions left without one."""
    # Each crossing belongs to its nearest bit boundary. A transition with no crossing there
    # sets dj to a whole bit period, so a closed eye can never pass on jitter.
    nearest = np.rint((instants - LEAD_IN_PS - latency) / BIT_PS).astype(int)
    judged = (nearest >= JUDGED_FIRST) & (nearest <= JUDGED_LAST)
    deviation = instants[judged] - (LEAD_IN_PS + nearest[judged] * BIT_PS + latency)

    transitions = [index for index in range(JUDGED_FIRST, JUDGED_LAST + 1) if bits[index] != bits[index - 1]]
    found = set(nearest[judged].tolist())
    missing = sum(1 for index in transitions if index not in found)

    if missing or deviation.size == 0:
        return BIT_PS, int(deviation.size), max(missing, 1)
    return float(deviation.max() - deviation.min()), int(deviation.size), 0


def measure(path):
    times, volts = read_waveform(path)
    bits = np.array(bit_pattern())

    latencies = np.arange(0.0, LATENCY_MAX_PS + PHASE_STEP_PS / 2, PHASE_STEP_PS)
    errors, opening = sample_eye(times, volts, bits, latencies)
    centre = pick_centre(errors, opening)
    latency = float(latencies[centre])

    instants, _ = crossings(times, volts)
    dj, count, missing = jitter(instants, bits, latency)
    return {
        "bit_errors": int(errors[centre]),
        "dj_ps": dj,
        "eye_mv": float(opening[centre]) * 1e3,
        "latency_ps": latency,
        "crossings": count,
        "missing_crossings": missing,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if not folder:
            raise EyeError("SIGNOFF_DIR is not set; it names the run folder that holds eye.txt")
        figures = measure(Path(folder) / FILE_NAME)
    except EyeError as error:
        print(f"measure.eye: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
