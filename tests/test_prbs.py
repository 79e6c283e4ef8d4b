from pathlib import Path

import numpy

from measure.prbs import (
    BIT_PS,
    BITS,
    EDGE_PS,
    LEAD_IN_PS,
    VOLTAGE_LEVELS,
    bit_pattern,
    prbs7,
    source_lines,
    voltage_text,
    write,
)

ROOT = Path(__file__).resolve().parent.parent


def unit_values(lines):
    words = " ".join(line.lstrip("+ ") for line in lines[1:-1]).split()
    return [(float(time.rstrip("p")), float(value)) for time, value in zip(words[::2], words[1::2])]


def test_unit_pattern_starts_at_the_mean_and_follows_the_bits():
    lines = source_lines(-1.0, 1.0, head="vprbs prbs 0", value_text=voltage_text)
    assert lines[0] == "vprbs prbs 0 PWL("
    assert lines[-1] == "+ )"
    points = unit_values(lines)
    assert points[0] == (0.0, 0.0)
    assert points[1] == (LEAD_IN_PS, 0.0)
    # the first bit of x^7 + x^6 + 1 from all ones is a one, so the pattern rises first
    assert prbs7(1) == [1]
    assert points[2] == (LEAD_IN_PS + EDGE_PS / 2, 1.0)


def test_unit_pattern_at_each_bit_centre():
    points = unit_values(source_lines(-1.0, 1.0, head="vprbs prbs 0", value_text=voltage_text))
    times = [time for time, _ in points]
    values = [value for _, value in points]
    bits = bit_pattern()
    for index in (0, 1, 7, 8, 126, 127, 200, BITS - 1):
        centre = LEAD_IN_PS + (index + 0.5) * BIT_PS
        assert numpy.interp(centre, times, values) == 2 * bits[index] - 1


def test_reversed_levels_swap_the_sign():
    rising = unit_values(source_lines(-1.0, 1.0, head="vprbs prbs 0", value_text=voltage_text))
    falling = unit_values(source_lines(1.0, -1.0, head="vprbs prbs 0", value_text=voltage_text))
    assert [value for _, value in falling[2:]] == [-value for _, value in rising[2:]]


def test_voltage_text():
    assert voltage_text(1.0) == "1"
    assert voltage_text(-1.0) == "-1"
    assert voltage_text(0.0) == "0"
    assert voltage_text(0.25) == "0.25"


def test_committed_stimulus_is_current(tmp_path):
    write(tmp_path)
    for name in VOLTAGE_LEVELS:
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()


def test_pattern_length():
    assert BITS == 3 * 127
