import pytest

from measure.prbs import BIT_PS, EDGE_PS, LEAD_IN_PS
from measure.prbs31 import StimulusError, prbs31, pwl_points, source_lines


def test_known_start_from_all_ones():
    bits = prbs31(70)
    # 31 ones, then 28 zeros while the ones pass tap 28, then the first ones fed back
    assert bits[:31] == [1] * 31
    assert bits[31:59] == [0] * 28
    assert bits[59:63] == [1, 1, 1, 0]


def test_recurrence_is_x31_x28():
    bits = prbs31(5000)
    assert all(bits[n] == bits[n - 28] ^ bits[n - 31] for n in range(31, len(bits)))
    # the reciprocal taps, x^31 + x^3 + 1, would break this
    assert not all(bits[n] == bits[n - 3] ^ bits[n - 31] for n in range(31, len(bits)))


def test_balance_and_longest_run_over_two_to_the_fifteen():
    bits = prbs31(2 ** 15)
    assert abs(sum(bits) / len(bits) - 0.5) < 0.01
    longest, run = 1, 1
    for previous, bit in zip(bits, bits[1:]):
        run = run + 1 if bit == previous else 1
        longest = max(longest, run)
    assert longest == 31


def test_other_seed_gives_other_bits():
    assert prbs31(64, register=1) != prbs31(64)
    assert prbs31(64, register=1)[:31] == [0] * 30 + [1]


@pytest.mark.parametrize("register", [0, 1 << 31])
def test_bad_register(register):
    with pytest.raises(StimulusError, match="register"):
        prbs31(10, register=register)


def test_no_bits():
    with pytest.raises(StimulusError, match="0 bits"):
        prbs31(0)


def test_edges_sit_on_the_boundaries():
    points = pwl_points([1, 1, 0, 1], 0.0, 20e-6)
    half = EDGE_PS / 2
    assert points[:3] == [(0.0, 10e-6), (LEAD_IN_PS, 10e-6), (LEAD_IN_PS + half, 20e-6)]
    falling = LEAD_IN_PS + 2 * BIT_PS
    rising = LEAD_IN_PS + 3 * BIT_PS
    assert points[3:7] == [(falling - half, 20e-6), (falling + half, 0.0), (rising - half, 0.0), (rising + half, 20e-6)]
    assert points[-1] == (LEAD_IN_PS + 4 * BIT_PS, 20e-6)
    times = [time for time, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)


def test_swapped_levels_swap_the_current():
    high_first = [amps for _, amps in pwl_points([1, 0], 0.0, 5e-6)]
    low_first = [amps for _, amps in pwl_points([1, 0], 5e-6, 0.0)]
    assert high_first[2:] == [5e-6, 5e-6, 0.0, 0.0]
    assert low_first[2:] == [0.0, 0.0, 5e-6, 5e-6]


def test_source_lines_carry_ac_for_noise_analysis():
    lines = source_lines([1, 0, 1], 0.0, 20e-6)
    assert lines[0] == "ipd 0 pd dc 0 ac 1 PWL("
    assert lines[1].startswith("+ 0p 10u  200p 10u  215.625p 20u")
    assert lines[-1] == "+ )"


@pytest.mark.parametrize("bits", [[], [0, 2, 1], [1, -1]])
def test_bad_bits(bits):
    with pytest.raises(StimulusError, match="0 and 1"):
        pwl_points(bits, 0.0, 1e-6)


def test_edge_longer_than_a_bit():
    with pytest.raises(StimulusError, match="edge"):
        pwl_points([1, 0], 0.0, 1e-6, edge_ps=BIT_PS)
