import math
from pathlib import Path

import numpy as np
import pytest

from measure import bathtub, eye
from measure.bathtub import BathtubError
from measure.eye import Pattern
from measure.prbs import BIT_PS, LEAD_IN_PS
from measure.prbs31 import prbs31

CASES = Path(__file__).resolve().parent / "cases"
PHASES = np.round(np.arange(0.0, 1.0 + 0.005, 0.01), 6)
Q_AT_TARGET = 7.034484


def waveform(bits, latency=30.0, swing=0.01, ramp=60.0, rising=0.0, falling=0.0, sign=1.0):
    """NRZ of +-swing with linear ramps of the given width, crossing 0 V at each boundary plus latency."""
    end = LEAD_IN_PS + (len(bits) + 4) * BIT_PS
    times = np.arange(0.0, end, 0.5)
    volts = np.full_like(times, swing if bits[0] else -swing)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            direction = 1 if bits[index] else -1
            centre = LEAD_IN_PS + index * BIT_PS + latency + (rising if direction > 0 else falling)
            volts += direction * 2 * swing * np.clip((times - centre) / ramp + 0.5, 0, 1)
    return times, sign * volts


def alternating(count=64):
    return Pattern([index % 2 for index in range(count)], 4, count - 5)


# Alternating bits repeat every 200 ps, so their latency search must stop short of a bit.
SHORT_SEARCH_PS = 60.0


def bathtub_of(pattern, sigma, latency_max_ps=SHORT_SEARCH_PS, **options):
    times, volts = waveform(pattern.bits, **options)
    figures = eye.judge(times, volts, pattern, latency_max_ps)
    margin = bathtub.margins(times, volts, pattern, figures["crossing_ps"], PHASES)
    return figures, bathtub.bathtub(margin, sigma)


# Q function

def test_q_function_known_values():
    assert bathtub.q_function(0.0) == pytest.approx(0.5)
    assert bathtub.q_function(1.0) == pytest.approx(0.158655, rel=1e-5)
    assert bathtub.q_function(Q_AT_TARGET) == pytest.approx(1e-12, rel=1e-4)
    assert bathtub.q_function(-1.0) == pytest.approx(1 - 0.158655, rel=1e-5)


def test_q_inverse_round_trip():
    assert bathtub.q_inverse(1e-12) == pytest.approx(Q_AT_TARGET, rel=1e-6)
    assert bathtub.q_inverse(bathtub.q_function(3.3)) == pytest.approx(3.3)


@pytest.mark.parametrize("probability", [0.0, 1.0, -0.1])
def test_q_inverse_outside_zero_to_one(probability):
    with pytest.raises(BathtubError, match="strictly between"):
        bathtub.q_inverse(probability)


# Bathtub, known answers

def test_alternating_bits_known_width():
    # Each margin rises over half a ramp from the crossing, so BER 1e-12 is met
    # Q_AT_TARGET sigma / swing of half a ramp away from either crossing.
    figures, ber = bathtub_of(alternating(), 1e-3, ramp=60.0, swing=0.01)
    assert figures["crossing_ps"] == pytest.approx(30.0, abs=0.5)
    expected = (BIT_PS - 60.0 * Q_AT_TARGET * 1e-3 / 0.01) / BIT_PS
    assert bathtub.eye_width(PHASES, ber) == pytest.approx(expected, abs=0.005)
    assert ber[50] == pytest.approx(bathtub.q_function(10.0), rel=1e-6)


def test_more_noise_narrows_the_eye():
    _, ber = bathtub_of(alternating(), 1.4e-3, ramp=60.0, swing=0.01)
    expected = (BIT_PS - 60.0 * Q_AT_TARGET * 1.4e-3 / 0.01) / BIT_PS
    assert bathtub.eye_width(PHASES, ber) == pytest.approx(expected, abs=0.005)


def test_twice_the_noise_misses_the_target():
    _, ber = bathtub_of(alternating(), 2e-3, ramp=60.0, swing=0.01)
    assert ber.min() == pytest.approx(bathtub.q_function(5.0), rel=1e-6)
    assert bathtub.eye_width(PHASES, ber) == 0.0


def test_mean_over_bits():
    margin = np.array([[0.004] * 3 + [0.002] * 3, [0.002] * 3 + [0.004] * 3])
    expected = (bathtub.q_function(4.0) + bathtub.q_function(2.0)) / 2
    assert bathtub.bathtub(margin, 1e-3) == pytest.approx([expected, expected])


def test_swapped_sign_closes_the_eye():
    pattern = alternating()
    times, volts = waveform(pattern.bits, sign=-1.0)
    figures = eye.judge(times, volts, pattern, SHORT_SEARCH_PS)
    assert figures["bit_errors"] == len(pattern.judged)
    margin = bathtub.margins(times, volts, pattern, 30.0, PHASES)
    ber = bathtub.bathtub(margin, 1e-3)
    assert ber[50] > 0.99
    assert bathtub.eye_width(PHASES, ber) == 0.0


def test_prbs31_run_keeps_margin_only_at_transitions():
    bits = prbs31(400)
    pattern = Pattern(bits, 8, 399)
    figures, ber = bathtub_of(pattern, 1e-3, eye.LATENCY_MAX_PS, ramp=60.0, swing=0.01)
    transitions = sum(bits[index] != bits[index - 1] for index in pattern.judged)
    # at the crossing itself half of each transition's bits are wrong
    assert ber[0] == pytest.approx(0.5 * transitions / len(pattern.judged), rel=0.05)
    assert figures["dj_ps"] < 0.2 and figures["bit_errors"] == 0


# Eye

def test_eye_latency_and_jitter():
    pattern = Pattern(prbs31(300), 8, 299)
    times, volts = waveform(pattern.bits, latency=47.0, rising=3.0, falling=-3.0)
    figures = eye.judge(times, volts, pattern)
    assert figures["dj_ps"] == pytest.approx(6.0, abs=0.2)
    assert figures["crossing_ps"] == pytest.approx(47.0, abs=1.0)
    assert figures["eye_mv"] == pytest.approx(20.0, rel=0.02)
    assert figures["missing_crossings"] == 0


# Picking the best

@pytest.mark.parametrize("reverse", [False, True])
def test_width_around_the_deepest_dip_in_either_order(reverse):
    ber = [0.5, 1e-14, 1e-14, 0.5, 1e-13, 1e-13, 1e-13, 1e-13, 0.5]
    ber = ber[::-1] if reverse else ber
    phases = np.arange(len(ber)) * 0.1
    edge = (math.log10(1e-12) - (-14)) / (math.log10(0.5) - (-14)) * 0.1
    assert bathtub.eye_width(phases, np.array(ber)) == pytest.approx(0.1 + 2 * edge)


@pytest.mark.parametrize("ber, phase", [([0.1, 1e-5, 1e-6, 0.1], 0.2), ([0.1, 1e-6, 1e-5, 0.1], 0.1)])
def test_best_phase_in_either_order(ber, phase):
    assert bathtub.best_phase(np.arange(4) * 0.1, np.array(ber)) == pytest.approx((phase, 1e-6))


def test_best_phase_middle_of_a_tie():
    assert bathtub.best_phase(np.arange(5) * 0.1, np.array([0.1, 1e-9, 1e-9, 1e-9, 0.1]))[0] == pytest.approx(0.2)


def test_no_width_when_the_best_misses():
    assert bathtub.eye_width(np.arange(3) * 0.1, np.array([0.5, 2e-12, 0.5])) == 0.0


@pytest.mark.parametrize("phases, ber", [([0.0, 0.1], [0.1]), ([0.1, 0.0], [0.1, 0.2]), ([0.0, 0.1], [0.1, np.nan]),
                                         ([0.0, 0.1], [0.1, -1e-3])])
def test_bad_bathtub(phases, ber):
    with pytest.raises(BathtubError):
        bathtub.eye_width(np.array(phases), np.array(ber))


@pytest.mark.parametrize("sigma", [0.0, -1e-3, float("nan")])
def test_bad_sigma(sigma):
    with pytest.raises(BathtubError, match="sigma"):
        bathtub.bathtub(np.ones((2, 3)), sigma)


def test_phases_beyond_the_waveform():
    pattern = alternating()
    times, volts = waveform(pattern.bits)
    with pytest.raises(BathtubError, match="phases need"):
        bathtub.margins(times[:2000], volts[:2000], pattern, 30.0, PHASES)


# Sensitivity

def test_sensitivity_known_answer():
    calls = []

    def best_ber(amplitude):
        calls.append(amplitude)
        return float(bathtub.q_function(amplitude / 5e-6))

    found = bathtub.sensitivity(best_ber, 10e-6, 60e-6, steps=8)
    assert len(calls) == 10
    assert found["low"] < Q_AT_TARGET * 5e-6 <= found["high"]
    assert found["high"] - found["low"] == pytest.approx(50e-6 / 256)
    assert found["estimate"] == pytest.approx(Q_AT_TARGET * 5e-6, rel=1e-4)


@pytest.mark.parametrize("low, high, words", [(40e-6, 60e-6, "low end"), (10e-6, 30e-6, "high end"),
                                              (60e-6, 10e-6, "no bracket")])
def test_sensitivity_bad_bracket(low, high, words):
    with pytest.raises(BathtubError, match=words):
        bathtub.sensitivity(lambda amplitude: float(bathtub.q_function(amplitude / 5e-6)), low, high, steps=4)


def test_sensitivity_refuses_a_nan():
    with pytest.raises(BathtubError, match="BER of nan"):
        bathtub.sensitivity(lambda amplitude: float("nan"), 10e-6, 60e-6, steps=4)


def test_sensitivity_needs_steps():
    with pytest.raises(BathtubError, match="steps"):
        bathtub.sensitivity(lambda amplitude: 0.1, 10e-6, 60e-6, steps=0)


# Inputs that must fail

def write(path, times, volts):
    lines = [" time            vdiff          "] + [f" {t * 1e-12:.8e} {v:.8e} " for t, v in zip(times, volts)]
    path.write_text("\n".join(lines) + "\n")


def test_reads_what_it_wrote(tmp_path):
    pattern = alternating()
    times, volts = waveform(pattern.bits)
    write(tmp_path / "eye.txt", times, volts)
    read_times, read_volts = eye.read_waveform(tmp_path / "eye.txt", pattern, latency_max_ps=100.0)
    assert read_times == pytest.approx(times) and read_volts == pytest.approx(volts)


@pytest.mark.parametrize("case, words", [("model_records_garbled.txt", ":3:"),
                                         ("model_records_no_header.txt", "header")])
def test_bad_file(tmp_path, case, words):
    with pytest.raises(BathtubError, match=words):
        eye.read_waveform(CASES / case, alternating())


def test_missing_and_empty_file(tmp_path):
    with pytest.raises(BathtubError, match="no waveform"):
        eye.read_waveform(tmp_path / "eye.txt", alternating())
    (tmp_path / "eye.txt").write_text("")
    with pytest.raises(BathtubError, match="empty"):
        eye.read_waveform(tmp_path / "eye.txt", alternating())


def test_not_a_number(tmp_path):
    pattern = alternating()
    times, volts = waveform(pattern.bits)
    volts[300] = np.nan
    write(tmp_path / "eye.txt", times, volts)
    with pytest.raises(BathtubError, match="not finite"):
        eye.read_waveform(tmp_path / "eye.txt", pattern, latency_max_ps=100.0)


def test_time_runs_backwards(tmp_path):
    pattern = alternating()
    times, volts = waveform(pattern.bits)
    times[10], times[11] = times[11], times[10]
    write(tmp_path / "eye.txt", times, volts)
    with pytest.raises(BathtubError, match="backwards"):
        eye.read_waveform(tmp_path / "eye.txt", pattern, latency_max_ps=100.0)


def test_too_short(tmp_path):
    pattern = alternating()
    times, volts = waveform(pattern.bits)
    write(tmp_path / "eye.txt", times[:5000], volts[:5000])
    with pytest.raises(BathtubError, match="ends at"):
        eye.read_waveform(tmp_path / "eye.txt", pattern)


@pytest.mark.parametrize("bits, first, last, words", [([0, 1, 0, 1], 0, 3, "inside"), ([0, 1, 0, 1], 1, 4, "inside"),
                                                      ([1, 1, 1, 1], 1, 3, "no transition"),
                                                      ([0, 2, 0, 1], 1, 3, "0 and 1")])
def test_bad_pattern(bits, first, last, words):
    with pytest.raises(BathtubError, match=words):
        Pattern(bits, first, last)
