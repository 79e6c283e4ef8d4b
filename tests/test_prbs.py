import re
from itertools import groupby
from pathlib import Path

import numpy
import pytest

from measure.prbs import (
    BIT_PS,
    BITS,
    EDGE_PS,
    HISTORY_BITS,
    JUDGED_FIRST,
    JUDGED_LAST,
    LEAD_IN_PS,
    LOS_FILE,
    OVERLOAD_HISTORY_BITS,
    PERIOD_BITS,
    STIMULI,
    STOP_MARGIN_PS,
    STOP_PS,
    UNIT_FILE,
    UNIT_PERIODS,
    bit_pattern,
    judged_range,
    prbs7,
    source_lines,
    stop_ps,
    voltage_text,
    write,
)
from spice.run import read_toml

ROOT = Path(__file__).resolve().parent.parent


def source_values(lines):
    words = " ".join(line.lstrip("+ ") for line in lines[1:-1]).split()
    return [(float(time.rstrip("p")), value) for time, value in zip(words[::2], words[1::2])]


def unit_values(lines):
    return [(time, float(value)) for time, value in source_values(lines)]


def at_centres(points, bits):
    times = [time for time, _ in points]
    values = [value for _, value in points]
    centres = LEAD_IN_PS + (numpy.arange(len(bits)) + 0.5) * BIT_PS
    return numpy.interp(centres, times, values)


# Judged stimulus

def test_judged_period_follows_its_own_history():
    period = prbs7(PERIOD_BITS)
    for history in (HISTORY_BITS, OVERLOAD_HISTORY_BITS):
        bits = bit_pattern(history)
        first, last = judged_range(history)
        assert len(bits) == history + PERIOD_BITS
        assert (first, last) == (history, history + PERIOD_BITS - 1)
        assert bits[first:last + 1] == period
        assert bits[:first] == period[-history:]
    assert (BITS, JUDGED_FIRST, JUDGED_LAST) == (143, 16, 142)


def test_history_is_longer_than_the_longest_run():
    period = prbs7(PERIOD_BITS)
    assert max(len(list(run)) for _, run in groupby(period + period)) == 7
    assert HISTORY_BITS > 2 * 7


def test_stop_covers_the_last_bit_and_the_latency_search():
    assert STOP_PS == stop_ps(16) == 200.0 + 143 * 100.0 + 250.0
    assert stop_ps(64) == 200.0 + 191 * 100.0 + 250.0


def stimulus(name):
    """Timing constants and (time, value) corners of a committed current stimulus."""
    lines = (ROOT / "benches" / name).read_text().splitlines()
    constants = dict(re.fullmatch(r"\.csparam (\w+) = (\S+)", line).groups() for line in lines if line.startswith(".csparam"))
    body = [line for line in lines if not line.startswith(("*", ".csparam"))]
    assert body[0] == "Ipd 0 pd PWL("
    scale = {"u": 1e-6, "m": 1e-3}
    points = [(time, float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value))
              for time, value in source_values(body)]
    return {key: float(value) for key, value in constants.items()}, points


def test_current_stimulus_at_each_bit_centre():
    assert set(STIMULI) == {"prbs7_20u.inc", "prbs7_1m.inc"}
    for name, (low, high, history) in STIMULI.items():
        _, points = stimulus(name)
        bits = bit_pattern(history)
        assert points[0][0] == 0.0 and points[1][0] == LEAD_IN_PS
        assert points[0][1] == points[1][1] == pytest.approx((low + high) / 2, rel=1e-9)
        expected = numpy.where(numpy.array(bits) == 1, high, low)
        assert numpy.allclose(at_centres(points, bits), expected, rtol=0, atol=high * 1e-6)
        assert points[-1][0] == LEAD_IN_PS + len(bits) * BIT_PS


def test_stimulus_gives_its_decks_the_judged_period_and_the_stop():
    for name, (_, _, history) in STIMULI.items():
        constants, _ = stimulus(name)
        first, _ = judged_range(history)
        assert constants["prbs_judged"] == pytest.approx((LEAD_IN_PS + first * BIT_PS) * 1e-12, rel=1e-9)
        assert constants["prbs_stop"] == pytest.approx((stop_ps(history) + STOP_MARGIN_PS) * 1e-12, rel=1e-9)
    assert stimulus("prbs7_20u.inc")[0] == pytest.approx({"prbs_judged": 1.8e-9, "prbs_stop": 14.8e-9})
    assert stimulus("prbs7_1m.inc")[0] == pytest.approx({"prbs_judged": 6.6e-9, "prbs_stop": 19.6e-9})


def test_judged_stimulus_starts_at_the_mean():
    points = unit_values(source_lines(-1.0, 1.0, head="vprbs prbs 0", value_text=voltage_text))
    assert points[:2] == [(0.0, 0.0), (LEAD_IN_PS, 0.0)]
    # the history opens on the period's bit 111, a zero, so the pattern falls first
    assert bit_pattern()[0] == prbs7(PERIOD_BITS)[111] == 0
    assert points[2] == (LEAD_IN_PS + EDGE_PS / 2, -1.0)


# Unit and los patterns, whole periods from the first bit

def test_unit_pattern_starts_at_the_mean_and_follows_the_bits():
    bits = prbs7(PERIOD_BITS) * UNIT_PERIODS
    lines = source_lines(-1.0, 1.0, head="vprbs prbs 0", value_text=voltage_text, bits=bits)
    assert lines[0] == "vprbs prbs 0 PWL("
    assert lines[-1] == "+ )"
    points = unit_values(lines)
    assert points[0] == (0.0, 0.0)
    assert points[1] == (LEAD_IN_PS, 0.0)
    # the first bit of x^7 + x^6 + 1 from all ones is a one, so the pattern rises first
    assert prbs7(1) == [1]
    assert points[2] == (LEAD_IN_PS + EDGE_PS / 2, 1.0)


def test_unit_pattern_at_each_bit_centre():
    bits = prbs7(PERIOD_BITS) * UNIT_PERIODS
    lines = (ROOT / "benches" / UNIT_FILE).read_text().splitlines()
    points = unit_values([line for line in lines if not line.startswith("*")])
    assert list(at_centres(points, bits)) == [2 * bit - 1 for bit in bits]
    assert points[-1][0] == LEAD_IN_PS + UNIT_PERIODS * PERIOD_BITS * BIT_PS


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
    names = list(STIMULI) + [UNIT_FILE, LOS_FILE]
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(names)
    for name in names:
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text()


# Benches judged by measure.eye

def included_stimulus(deck):
    text = deck.read_text()
    names = re.findall(r"^\.include benches/(prbs7_\w+\.inc)$", text, re.MULTILINE)
    assert len(names) == 1, deck
    return names[0], text


def test_each_judged_bench_names_the_stimulus_of_its_deck():
    config = read_toml(ROOT / "signoff" / "rxfe.toml")
    judged = {bench["name"]: bench for bench in config["bench"] if "measure.eye" in bench.get("post", "")}
    assert set(judged) == {"prbs", "prbs_500u", "overload", "chain", "chain_overload"}
    for name, bench in judged.items():
        stimulus_name, _ = included_stimulus(ROOT / bench["deck"])
        assert bench["post"] == f"python3 -m measure.eye {stimulus_name}", name


def test_judged_decks_run_to_the_stimulus_stop():
    for name in ("prbs.sp", "prbs_500u.sp", "overload.sp", "chain_probe.inc"):
        text = (ROOT / "benches" / name).read_text()
        assert re.findall(r"^tran .*$", text, re.MULTILINE) == ["tran 1p $&prbs_stop 0 2p"], name
        assert not re.search(r"^op$", text, re.MULTILINE), name


def test_chain_figures_cover_the_judged_period():
    text = (ROOT / "benches" / "chain_probe.inc").read_text()
    windows = re.findall(r"^meas tran \S+ \S+ \S+ (from=\S+ to=\S+)$", text, re.MULTILINE)
    assert windows == ["from=$&prbs_judged to=$&prbs_stop"] * 4
