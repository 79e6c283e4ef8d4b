"""ngspice's AC analysis gives npn13G2's self-heating the opposite sign to its DC and transient
solutions. The limiting amplifier's small-signal benches therefore run with self-heating off,
and this test shows the behaviour they rely on; a simulator that gets it right fails it."""

import os
from pathlib import Path

import pytest

from spice.run import figure_of, run_deck

CASE = Path(__file__).parent / "cases" / "pair_thermal.sp"


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    text = CASE.read_text().replace("PDK_ROOT", kit)
    folder = tmp_path_factory.mktemp("pair")
    (folder / "spinit").write_text("set num_threads=1\n")
    output = run_deck(folder, text, folder)
    where = folder / "run.log"
    return {name: figure_of(output, name, where) for name in ("dc_gain", "ac_low", "ac_high", "step_rise")}


def test_self_heating_raises_the_dc_gain_above_the_gain_at_100_mhz(figures):
    assert figures["dc_gain"] > 1.15 * figures["ac_high"]


def test_the_step_response_rises_as_the_devices_heat(figures):
    assert figures["step_rise"] > 1.15


def test_the_ac_analysis_lowers_the_gain_at_1_khz_instead(figures):
    assert figures["ac_low"] < 0.9 * figures["ac_high"]
    assert figures["ac_low"] < 0.75 * figures["dc_gain"]
