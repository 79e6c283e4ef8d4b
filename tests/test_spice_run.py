from pathlib import Path

import pytest

from spice.run import SpiceError, absolute_includes, figure_of, read_toml, simulate, start_up
from test_budget_sens import ladder_ghz

CASES = Path(__file__).resolve().parent / "cases"


def test_the_last_printed_value_counts():
    assert figure_of("bw_ghz = 9.5\nnoise\nbw_ghz = 12.25\n", "bw_ghz", "here") == 12.25


@pytest.mark.parametrize("text, words", [
    ("zt_dbohm = 60\n", "printed no 'bw_ghz = number'"),
    ("bw_ghz = 1.2.3\n", "not a number"),
    ("bw_ghz = inf\n", "printed bw_ghz = inf"),
    ("bw_ghz = nan\n", "printed bw_ghz = nan"),
    ("Error: no such vector bw\nbw_ghz = 12\n", "ngspice failed in here"),
    ("meas ac bw when ... failed!\nbw_ghz = 12\n", "a measure failed in here"),
])
def test_a_bad_output_is_refused(text, words):
    with pytest.raises(SpiceError) as raised:
        figure_of(text, "bw_ghz", "here")
    assert words in str(raised.value)


def test_one_thread_whatever_the_start_up_file_says():
    assert start_up("set num_threads=8\noption klu\n") == "set num_threads=1\noption klu\n"


def test_includes_become_absolute():
    text = absolute_includes("title\n.include cells.spice\n.lib 'devices.lib' typ\n", CASES)
    assert f".include {(CASES / 'cells.spice').resolve()}" in text.split("\n")
    assert f".lib {(CASES / 'devices.lib').resolve()} typ" in text.split("\n")


def test_a_missing_configuration_fails(tmp_path):
    with pytest.raises(SpiceError) as raised:
        read_toml(tmp_path / "none.toml")
    assert "cannot read" in str(raised.value)


def test_a_run_of_the_ladder(tmp_path):
    deck = (CASES / "ladder.sp").read_text()
    (tmp_path / ".spiceinit").write_text(start_up(""))
    value = simulate((tmp_path / "run", absolute_includes(deck, CASES), tmp_path, "bw_ghz"))
    assert value == pytest.approx(ladder_ghz(110e-15, 110e-15), rel=1e-3)
    assert (tmp_path / "run" / "run.log").is_file()
