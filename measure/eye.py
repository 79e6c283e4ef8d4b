"""Eye of a PRBS bench from $SIGNOFF_DIR/eye.txt: bit errors, jitter and opening at 0 V.

python3 -m measure.eye STIMULUS, where STIMULUS names the deck's benches/prbs7_*.inc."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.prbs import (
    BIT_PS,
    HISTORY_BITS,
    LATENCY_MAX_PS,
    LEAD_IN_PS,
    STIMULI,
    bit_pattern,
    judged_range,
)

FILE_NAME = "eye.txt"
PHASE_STEP_PS = 0.5
TIE_VOLTS = 1e-6


class EyeError(Exception):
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
            raise EyeError("the bits must be a list of 0 and 1")
        if not 1 <= self.first < self.last < len(self.bits):
            raise EyeError(f"judged bits {self.first} to {self.last} do not lie inside {len(self.bits)} bits")
        if not np.any(self.bits[self.first:self.last + 1] != self.bits[self.first - 1:self.last]):
            raise EyeError("the judged bits hold no transition")

    @property
    def judged(self):
        return np.arange(self.first, self.last + 1)

    def stop_ps(self, latency_max_ps=LATENCY_MAX_PS):
        """End of a record that covers the last judged bit at the largest latency searched."""
        return self.lead_in_ps + (self.last + 1) * self.bit_ps + latency_max_ps


def prbs7_pattern(history=HISTORY_BITS):
    """The PRBS7 benches' bits, one whole period judged after the history bits."""
    return Pattern(bit_pattern(history), *judged_range(history))


def read_waveform(path, pattern=None, latency_max_ps=LATENCY_MAX_PS):
    """Time in ps and vdiff in V from a wrdata file with its header line, long enough for the
    pattern (the PRBS7 benches' by default)."""
    pattern = pattern or prbs7_pattern()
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
    start = pattern.lead_in_ps + (pattern.first - 1) * pattern.bit_ps
    if times[0] > start:
        raise EyeError(f"{path} starts at {times[0] / 1000:g} ns; the judged bits need it from {start / 1000:g} ns")
    stop = pattern.stop_ps(latency_max_ps)
    if times[-1] < stop:
        raise EyeError(f"{path} ends at {times[-1] / 1000:g} ns; the judged bits need {stop / 1000:g} ns")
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


def sample_eye(times, volts, pattern, latencies):
    """Errors and opening (V) at each latency, sampling each judged bit at its centre."""
    # Bit 1 is vdiff above 0 V, as the design fixes it; the other sign is never tried.
    judged = pattern.judged
    expected = pattern.bits[judged].astype(bool)
    centres = pattern.lead_in_ps + (judged + 0.5) * pattern.bit_ps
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


def jitter(instants, pattern, latency):
    """Peak-to-peak deviation (ps) of the judged crossings, their mean deviation, their count, and
    judged transitions left without one."""
    # Each crossing belongs to its nearest bit boundary. A transition with no crossing there
    # sets dj to a whole bit period, so a closed eye can never pass on jitter.
    nearest = np.rint((instants - pattern.lead_in_ps - latency) / pattern.bit_ps).astype(int)
    judged = (nearest >= pattern.first) & (nearest <= pattern.last)
    deviation = instants[judged] - (pattern.lead_in_ps + nearest[judged] * pattern.bit_ps + latency)

    index = pattern.judged
    transitions = index[pattern.bits[index] != pattern.bits[index - 1]]
    missing = int(np.count_nonzero(~np.isin(transitions, nearest[judged])))

    if missing or deviation.size == 0:
        return pattern.bit_ps, 0.0, int(deviation.size), max(missing, 1)
    return float(deviation.max() - deviation.min()), float(deviation.mean()), int(deviation.size), 0


def judge(times, volts, pattern, latency_max_ps=LATENCY_MAX_PS):
    """Bit errors, jitter and opening at the best latency, and the mean crossing's delay."""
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


def measure(path, history=HISTORY_BITS):
    """The figures of a PRBS7 bench's eye.txt."""
    pattern = prbs7_pattern(history)
    figures = judge(*read_waveform(path, pattern), pattern)
    del figures["crossing_ps"]
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR", "")
    try:
        if len(argv) != 1 or argv[0] not in STIMULI:
            raise EyeError(f"name the deck's stimulus, one of {', '.join(STIMULI)}; got {' '.join(argv) or 'nothing'}")
        if not folder:
            raise EyeError("SIGNOFF_DIR is not set; it names the run folder that holds eye.txt")
        _, _, history = STIMULI[argv[0]]
        figures = measure(Path(folder) / FILE_NAME, history)
    except EyeError as error:
        print(f"measure.eye: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
