import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.prbs import (
    BIT_PS,
    BITS,
    JUDGED_FIRST,
    JUDGED_LAST,
    LEAD_IN_PS,
    OVERLOAD_HISTORY_BITS,
    PERIOD_BITS,
    STOP_PS,
    bit_pattern,
    prbs7,
    stop_ps,
)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

SWING = 0.015
RAMP_PS = 30.0
BITS_ARRAY = np.array(bit_pattern())
TRANSITIONS = [index for index in range(1, BITS) if BITS_ARRAY[index] != BITS_ARRAY[index - 1]]
JUDGED = [index for index in TRANSITIONS if JUDGED_FIRST <= index <= JUDGED_LAST]


def waveform(latency=40.0, shifts=None, rising=0.0, falling=0.0, offset=0.0, end=STOP_PS + 100, skip=(), bits=None):
    """Trapezoidal NRZ of +-SWING with linear ramps, crossing 0 V at each boundary plus latency plus a shift."""
    shifts = shifts or {}
    bits = BITS_ARRAY if bits is None else np.asarray(bits)
    steps = np.tile([0.6, 1.7, 0.9], int(end / 3.2) + 2)
    times = np.concatenate([[0.0], np.cumsum(steps)])
    times = times[times <= end]

    volts = np.full_like(times, SWING if bits[0] else -SWING)
    for index in range(1, len(bits)):
        if bits[index] == bits[index - 1] or index in skip:
            continue
        direction = 1 if bits[index] else -1
        centre = LEAD_IN_PS + index * BIT_PS + latency + shifts.get(index, 0.0)
        centre += rising if direction > 0 else falling
        ramp = np.clip((times - centre) / RAMP_PS + 0.5, 0, 1)
        volts += direction * 2 * SWING * ramp
    return times, volts + offset


def write(folder, times, volts):
    lines = [" time            vdiff          "]
    lines += [f" {time * 1e-12:.8e} {volt:.8e} " for time, volt in zip(times, volts)]
    (Path(folder) / "eye.txt").write_text("\n".join(lines) + "\n")


def run_eye(folder, environment=True, arguments=("prbs7_20u.inc",)):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if environment:
        env["SIGNOFF_DIR"] = str(folder)
    command = [sys.executable, "-m", "measure.eye", *arguments]
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    return done


def figures(folder, stimulus="prbs7_20u.inc"):
    done = run_eye(folder, arguments=(stimulus,))
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def eye_of(tmp_path, **options):
    write(tmp_path, *waveform(**options))
    return figures(tmp_path)


# PRBS7 itself

def test_prbs7_recurrence_and_balance():
    bits = prbs7(3 * 127)
    assert bits[:7] == [1] * 7
    assert bits[:127] == bits[127:254] == bits[254:]
    assert sum(bits[:127]) == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))


def test_judged_window_is_one_period_with_transitions_at_both_ends():
    assert JUDGED_LAST - JUDGED_FIRST + 1 == PERIOD_BITS
    assert JUDGED[0] == JUDGED_FIRST
    assert JUDGED[-1] == JUDGED_LAST
    assert len(JUDGED) == 64


# Known answers

def test_clean_nrz_known_latency(tmp_path):
    found = eye_of(tmp_path, latency=73.0)
    assert found["bit_errors"] == 0
    assert found["dj_ps"] < 0.2
    assert found["latency_ps"] == pytest.approx(73.0, abs=1.0)
    assert found["eye_mv"] == pytest.approx(2 * SWING * 1e3, rel=0.02)
    assert found["crossings"] == len(JUDGED)
    assert found["missing_crossings"] == 0


def test_rising_late_falling_early_gives_twice_the_shift(tmp_path):
    found = eye_of(tmp_path, rising=4.0, falling=-4.0)
    assert found["dj_ps"] == pytest.approx(8.0, abs=0.3)
    assert found["bit_errors"] == 0


def test_latency_follows_a_late_record(tmp_path):
    early = eye_of(tmp_path, latency=40.0)
    late = eye_of(tmp_path, latency=140.0)
    assert late["latency_ps"] - early["latency_ps"] == pytest.approx(100.0, abs=1.0)
    assert late["bit_errors"] == 0


def test_two_swapped_bits_give_two_errors(tmp_path):
    bits = BITS_ARRAY.copy()
    index = next(index for index in range(JUDGED_FIRST + 20, JUDGED_LAST) if bits[index] != bits[index + 1])
    bits[index], bits[index + 1] = bits[index + 1], bits[index]
    found = eye_of(tmp_path, bits=bits)
    assert found["bit_errors"] == 2


def test_stimulus_of_three_whole_periods_is_not_this_pattern(tmp_path):
    found = eye_of(tmp_path, bits=prbs7(BITS))
    assert found["bit_errors"] > 20


def test_overload_stimulus_judged_after_its_longer_history(tmp_path):
    bits = bit_pattern(OVERLOAD_HISTORY_BITS)
    write(tmp_path, *waveform(latency=55.0, bits=bits, rising=1.5, falling=-1.5, end=stop_ps(OVERLOAD_HISTORY_BITS) + 50))
    found = figures(tmp_path, "prbs7_1m.inc")
    assert found["bit_errors"] == 0
    assert found["dj_ps"] == pytest.approx(3.0, abs=0.3)
    assert found["latency_ps"] == pytest.approx(55.0, abs=1.0)
    assert found["crossings"] == 64
    assert figures(tmp_path)["bit_errors"] > 20


@pytest.mark.parametrize("first, last", [(6.0, 2.0), (2.0, 6.0)])
def test_worst_crossing_first_or_last(tmp_path, first, last):
    found = eye_of(tmp_path, shifts={JUDGED[0]: first, JUDGED[-1]: last})
    assert found["dj_ps"] == pytest.approx(6.0, rel=0.05)


@pytest.mark.parametrize("early, late", [(-5.0, 3.0), (3.0, -5.0)])
def test_spread_counts_both_signs_in_either_order(tmp_path, early, late):
    found = eye_of(tmp_path, shifts={JUDGED[0]: early, JUDGED[-1]: late})
    assert found["dj_ps"] == pytest.approx(8.0, rel=0.05)


def test_crossing_before_the_judged_window_is_ignored(tmp_path):
    settling = [index for index in TRANSITIONS if index < JUDGED_FIRST]
    found = eye_of(tmp_path, shifts={settling[-1]: 20.0, settling[3]: -20.0})
    assert found["dj_ps"] < 0.2


def test_swapped_sign_gives_errors(tmp_path):
    times, volts = waveform()
    write(tmp_path, times, -volts)
    found = figures(tmp_path)
    assert found["bit_errors"] >= 50
    assert found["eye_mv"] < 0


def test_offset_adds_jitter(tmp_path):
    offset = 0.002
    found = eye_of(tmp_path, offset=offset)
    slope = 2 * SWING / RAMP_PS
    assert found["dj_ps"] == pytest.approx(2 * offset / slope, rel=0.1)
    assert found["bit_errors"] == 0
    assert found["eye_mv"] == pytest.approx(2 * SWING * 1e3, rel=0.02)


def test_offset_beyond_the_swing_gives_errors_not_a_pass(tmp_path):
    found = eye_of(tmp_path, offset=1.2 * SWING)
    assert found["bit_errors"] > 0
    assert found["dj_ps"] >= BIT_PS


def test_missing_crossing_is_reported(tmp_path):
    found = eye_of(tmp_path, skip={JUDGED[40], JUDGED[41]})
    assert found["missing_crossings"] >= 1
    assert found["dj_ps"] >= BIT_PS
    assert found["bit_errors"] > 0


# Inputs that must fail

def failure(done):
    assert done.returncode != 0
    assert done.stdout == ""
    message = done.stderr.strip().splitlines()
    assert len(message) == 1 and message[0].startswith("measure.eye:")
    return message[0]


def test_no_signoff_dir(tmp_path):
    assert "SIGNOFF_DIR" in failure(run_eye(tmp_path, environment=False))


@pytest.mark.parametrize("arguments", [(), ("prbs7_unit.inc",), ("prbs7_20u.inc", "prbs7_1m.inc")])
def test_stimulus_must_be_named(tmp_path, arguments):
    write(tmp_path, *waveform())
    assert "stimulus" in failure(run_eye(tmp_path, arguments=arguments))


def test_overload_record_too_short_for_its_history(tmp_path):
    write(tmp_path, *waveform())
    assert "ends at" in failure(run_eye(tmp_path, arguments=("prbs7_1m.inc",)))


def test_missing_file(tmp_path):
    assert "no waveform" in failure(run_eye(tmp_path))


@pytest.mark.parametrize("case, words", [
    ("eye_empty.txt", "empty"),
    ("eye_header_only.txt", "no waveform"),
    ("eye_garbled.txt", ":4:"),
    ("eye_no_header.txt", "header"),
    ("eye_three_columns.txt", "header"),
    ("eye_extra_word.txt", ":3:"),
])
def test_bad_file(tmp_path, case, words):
    (tmp_path / "eye.txt").write_text((CASES / case).read_text())
    assert words in failure(run_eye(tmp_path))


def test_not_a_number(tmp_path):
    times, volts = waveform()
    volts[5000] = np.nan
    write(tmp_path, times, volts)
    assert "not finite" in failure(run_eye(tmp_path))


def test_time_runs_backwards(tmp_path):
    times, volts = waveform()
    times[100], times[101] = times[101], times[100]
    write(tmp_path, times, volts)
    assert "backwards" in failure(run_eye(tmp_path))


def test_starting_inside_the_judged_window(tmp_path):
    times, volts = waveform()
    late = times > LEAD_IN_PS + (JUDGED_FIRST + 2) * BIT_PS
    write(tmp_path, times[late], volts[late])
    assert "starts at" in failure(run_eye(tmp_path))


def test_too_short_for_the_judged_window(tmp_path):
    write(tmp_path, *waveform(end=STOP_PS - 300))
    assert "ends at" in failure(run_eye(tmp_path))


# End to end through ngspice

def run_rc_deck(folder, gain):
    deck = (CASES / "prbs_rc.sp").read_text()
    deck = deck.replace("PRBS_INC", str(ROOT / "benches" / "prbs7_20u.inc")).replace("GAIN", gain)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]


def test_ngspice_rc_front_end(tmp_path):
    run_rc_deck(tmp_path, "1")
    found = figures(tmp_path)
    assert found["bit_errors"] == 0
    assert 0 < found["dj_ps"] < 12
    assert 10 < found["eye_mv"] < 20
    assert found["crossings"] == len(JUDGED)


def test_ngspice_inverted_front_end_fails(tmp_path):
    run_rc_deck(tmp_path, "-1")
    assert figures(tmp_path)["bit_errors"] >= 50
